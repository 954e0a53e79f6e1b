* 500 MHz near-sine reference for the delay loop
.subckt ref_buf ck refp refn ibias vdd vss

* bias diode, 100 uA
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of every mirror below

* complementary CMOS drive
* The first inverters have 2.7 times the NMOS width in the PMOS to put their threshold at half the
* supply, and the complement goes through an always-on transmission gate so that both pair gates
* switch together. A skew between them shows up as even harmonics in the reference.
xtrue1n true1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the bench clock
xtrue1p true1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.268 l=0.15 ad=0.658 as=0.658 pd=5.116 ps=5.116
xtrue2n ck_true true1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives a pair gate
xtrue2p ck_true true1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xcomp1n comp1 ck vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the pass gate and a pair gate
xcomp1p comp1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.536 l=0.15 ad=1.315 as=1.315 pd=9.652 ps=9.652
xpassn comp1 vdd ck_comp vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ delay of the second true inverter
xpassp comp1 vss ck_comp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* limiting pair
xpairp limn ck_true tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fully steered by CMOS levels
xpairn limp ck_comp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10 $ 1 mA

* loads
xrlp vdd limp vss sky130_fd_pr__res_high_po w=1.41 l=3.14 $ 1 kohm, 1 V of swing a side
xrln vdd limn vss sky130_fd_pr__res_high_po w=1.41 l=3.14

* three-pole low-pass
* Two poles left the third harmonic only 23 dB down at the fast corner, where the RC products are
* lowest, so a third section is added. The poles sit near 400 MHz at typical.
xc1p limp vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 370 fF on the 1 kohm load
xc1n limn vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xr2p limp midp vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm
xr2n limn midn vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xc2p midp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF
xc2n midn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xr3p midp endp vss sky130_fd_pr__res_high_po w=1.41 l=7.49 $ 2 kohm
xr3n midn endn vss sky130_fd_pr__res_high_po w=1.41 l=7.49
xc3p refp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 170 fF besides the replica and multiplier
xc3n refn vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* output coupling
* The limiter's 1 V swing puts its common mode near 1.3 V, so the output is coupled and re-biased
* to the CML mux's level at vdd - 0.2 V, where the replica runs like the line. Note that from a
* static clock the coupling starts half a swing away from its running average.
xccp endp refp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, five times the output node
xccn endn refn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrbp refp vcm vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm, 6 ns to restore the level
xrbn refn vcm vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* output common mode
xmcm vcm ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 uA
xrcm vdd vcm vss sky130_fd_pr__res_high_po w=1.41 l=7.49 $ 2 kohm, 0.2 V below vdd
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 500 fF against the coupled ripple

* estimated wire load, local
cw_true1 true1 vss 1f
cw_comp1 comp1 vss 1f
cw_ck_true ck_true vss 2f
cw_ck_comp ck_comp vss 2f
cw_tail tail vss 2f
cw_limp limp vss 3f
cw_limn limn vss 3f
cw_midp midp vss 2f
cw_midn midn vss 2f
cw_endp endp vss 2f
cw_endn endn vss 2f
cw_vcm vcm vss 2f

.ends ref_buf
