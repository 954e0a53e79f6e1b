* CML 2:1 mux, d0 sent while ckp is low and d1 while ckp is high
.subckt cml_mux2 d0 d1 ckp ckn outp outn ibias vdd vss

* CMOS inverter
.subckt cml_mux2_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the lane
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet
.ends cml_mux2_inverter

* CML latch, transparent while ck is high, 0.25 mA a unit
.subckt cml_mux2_latch inp inn ck ckb outp outn ibias vdd vss units=2
xrp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=5.75 m={units} mult={units} $ 1.6 kohm a unit, 0.4 V swing at any size
xrn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=5.75 m={units} mult={units}
xdp outn inp track vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={units} mult={units} $ track pair, low current density for headroom at ss
xdn outp inn track vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={units} mult={units}
xhp outn outp hold vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 m={units} mult={units} $ wider than the track pair, see latch h1
xhn outp outn hold vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 m={units} mult={units}
xce track ck tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units} $ clock switch, kept small for the clock buffer's load
xch hold ckb tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={10*units} mult={10*units} $ tail, units of the bias diode
.ends cml_mux2_latch

* bias
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ 100 uA diode, four 25 uA units

* CMOS data to complementary levels
xinv_d0a d0 d0_n vdd vss cml_mux2_inverter
xinv_d0b d0_n d0_p vdd vss cml_mux2_inverter
xinv_d1a d1 d1_n vdd vss cml_mux2_inverter
xinv_d1b d1_n d1_p vdd vss cml_mux2_inverter

* capture of both lanes on the rising edge of ckp
* The lanes reach the latches 150 to 250 ps after each clk500 edge, close to the falling edge
* of ckp at every corner, so the rising edge is taken. It lies near the middle of their eye.
xm0 d0_p d0_n ckn ckp m0p m0n ibias vdd vss cml_mux2_latch
* s0 closes on the falling edge of ckp just as the selector takes a0, where the clock crosses
* lower than on the rising edge, and at ss a0 then loses about half its swing. s0 runs four
* units on 400 ohm, as h1 does, so the two latches that the selector takes drive it alike.
xs0 m0p m0n ckp ckn a0p a0n ibias vdd vss cml_mux2_latch units=4 $ drives the selector, as h1
xm1 d1_p d1_n ckn ckp m1p m1n ibias vdd vss cml_mux2_latch
xs1 m1p m1n ckp ckn s1p s1n ibias vdd vss cml_mux2_latch units=1 $ slow on purpose, see below

* d1 is held half a period more, so it changes only while d0 is selected. This latch
* closes on the edge that opens s1 and selects a1, so every hold pair is wider than its
* track pair, s1 is a single slow unit and h1 runs four units on a low load to regenerate
* before s1 moves. At ss the CML clock crosses near 0.95 V on this edge, both clock
* switches are weak for a moment and a1 loses part of its swing just as it is selected.
xh1 s1p s1n ckn ckp a1p a1n ibias vdd vss cml_mux2_latch units=4

* selector
xsel_rp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=0.67 $ 220 ohm, 0.4 V swing at 1.8 mA
xsel_rn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=0.67
xsel_0p outn a0p sel_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ wide, so 0.3 V of latch swing steers fully
xsel_0n outp a0n sel_0 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsel_1p outn a1p sel_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsel_1n outp a1n sel_1 vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsel_c0 sel_0 ckn sel_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ clock switch, wider than the latches' for tail headroom
xsel_c1 sel_1 ckp sel_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsel_tail sel_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=72 mult=72 $ 1.8 mA tail

* estimated wire loads
cw_ckp ckp vss 20f $ estimated wire load, clock across the block
cw_ckn ckn vss 20f $ estimated wire load, clock across the block
cw_a0p a0p vss 5f $ estimated wire load
cw_a0n a0n vss 5f $ estimated wire load
cw_a1p a1p vss 5f $ estimated wire load
cw_a1n a1n vss 5f $ estimated wire load

.ends cml_mux2
