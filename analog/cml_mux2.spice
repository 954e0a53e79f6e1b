* CML 2:1 mux, d0 sent while ckp is high and d1 while ckp is low
.subckt cml_mux2 d0 d1 ckp ckn outp outn ibias vdd vss

* CMOS inverter
.subckt cml_mux2_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the lane
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet
.ends cml_mux2_inverter

* CML latch, transparent while ck is high
.subckt cml_mux2_latch inp inn ck ckb outp outn ibias vdd vss
xrp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ 800 ohm, 0.4 V swing
xrn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xdp outn inp track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ track pair
xdn outp inn track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhp outn outp hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider than the track pair, see latch h1
xhn outp outn hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xce track ck tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock switch
xch hold ckb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.3 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 0.5 mA tail
.ends cml_mux2_latch

* bias
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 uA diode

* CMOS data to complementary levels
xinv_d0a d0 d0_n vdd vss cml_mux2_inverter
xinv_d0b d0_n d0_p vdd vss cml_mux2_inverter
xinv_d1a d1 d1_n vdd vss cml_mux2_inverter
xinv_d1b d1_n d1_p vdd vss cml_mux2_inverter

* capture of both lanes on the falling edge of ckp
xm0 d0_p d0_n ckp ckn m0p m0n ibias vdd vss cml_mux2_latch
xs0 m0p m0n ckn ckp a0p a0n ibias vdd vss cml_mux2_latch
xm1 d1_p d1_n ckp ckn m1p m1n ibias vdd vss cml_mux2_latch
xs1 m1p m1n ckn ckp s1p s1n ibias vdd vss cml_mux2_latch

* d1 is held half a period more, so it changes only while d0 is selected. This latch
* closes on the edge that opens s1, so every hold pair is wider than its track pair to
* regenerate before s1 moves.
xh1 s1p s1n ckp ckn a1p a1n ibias vdd vss cml_mux2_latch

* selector
xsel_rp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.09 $ 270 ohm, 0.4 V swing at 1.5 mA
xsel_rn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.09
xsel_0p outn a0p sel_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sized for 100 ps edges
xsel_0n outp a0n sel_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsel_1p outn a1p sel_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsel_1n outp a1n sel_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsel_c0 sel_0 ckp sel_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ clock switch
xsel_c1 sel_1 ckn sel_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsel_tail sel_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.3 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 1.5 mA tail

* estimated wire loads
cw_ckp ckp vss 20f $ estimated wire load, clock across the block
cw_ckn ckn vss 20f $ estimated wire load, clock across the block
cw_a0p a0p vss 5f $ estimated wire load
cw_a0n a0n vss 5f $ estimated wire load
cw_a1p a1p vss 5f $ estimated wire load
cw_a1n a1n vss 5f $ estimated wire load

.ends cml_mux2
