* two-pole RC sense of the CML mux clock
.subckt duty_sense ckp ckn outp outn vdd vss

* first section, 12 ns
* outp follows ckn, so outp - outn rises when the high time is short. That is the sign the duty
* loop's convention asks of the pair in chop phase 0, where a decision of 1 asks for a higher code.
* The low resistance and large capacitor keep the second section from loading the first, so the
* slow pole stays near 20 ns and a decision settles within 100 ns.
xr1p ckn midp vss sky130_fd_pr__res_high_po w=1 l=17.4 $ 6 kohm, 6 % load on the 375 ohm clock outputs
xr1n ckp midn vss sky130_fd_pr__res_high_po w=1 l=17.4
xc1p midp vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF
xc1n midn vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* second section, 12 ns with the pull-up in parallel
xr2p midp outp vss sky130_fd_pr__res_high_po w=1 l=60.5 $ 20 kohm
xr2n midn outn vss sky130_fd_pr__res_high_po w=1 l=60.5
xc2p outp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, also takes the comparator kickback
xc2n outn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* common-mode lift
* The first clock buffer's common mode was 0.89 V at ss_100C_1v71, below the comparator's input
* range, and the present one crosses near 0.96 V there. A weak pull-up to vdd lifts the output by
* 8 % of the headroom and costs 8 % of the signal. Its mismatch is not removed by the chop, so the
* resistors are long and wide.
xrup_p vdd outp vss sky130_fd_pr__res_high_po w=0.5 l=341 $ 230 kohm
xrup_n vdd outn vss sky130_fd_pr__res_high_po w=0.5 l=341

* estimated wire loads
cw_midp midp vss 5f
cw_midn midn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f

.ends duty_sense
