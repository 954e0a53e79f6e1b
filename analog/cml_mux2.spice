* CML 2:1 mux, d0 sent while ckp is high and d1 while ckp is low
.subckt cml_mux2 d0 d1 ckp ckn outp outn ibias vdd vss

* bias
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 uA diode

* CMOS data to complementary levels
xinv_d0an d0_n d0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the lane
xinv_d0ap d0_n d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xinv_d0bn d0_p d0_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_d0bp d0_p d0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xinv_d1an d1_n d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the lane
xinv_d1ap d1_n d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xinv_d1bn d1_p d1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_d1bp d1_p d1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* capture of both lanes on the falling edge of ckp
* latch m0, transparent while ckp is high
xm0_rp vdd m0p vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ 800 ohm, 0.4 V swing
xm0_rn vdd m0n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xm0_dp m0n d0_p m0_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ track pair
xm0_dn m0p d0_n m0_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0_hp m0n m0p m0_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider than the track pair, see below
xm0_hn m0p m0n m0_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm0_ce m0_track ckp m0_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock switch
xm0_ch m0_hold ckn m0_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0_tail m0_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.3 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 0.5 mA tail

* latch s0, transparent while ckn is high
xs0_rp vdd a0p vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ 800 ohm, 0.4 V swing
xs0_rn vdd a0n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xs0_dp a0n m0p s0_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ track pair
xs0_dn a0p m0n s0_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0_hp a0n a0p s0_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider than the track pair, see below
xs0_hn a0p a0n s0_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_ce s0_track ckn s0_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock switch
xs0_ch s0_hold ckp s0_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0_tail s0_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.3 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 0.5 mA tail

* latch m1, transparent while ckp is high
xm1_rp vdd m1p vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ 800 ohm, 0.4 V swing
xm1_rn vdd m1n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xm1_dp m1n d1_p m1_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ track pair
xm1_dn m1p d1_n m1_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_hp m1n m1p m1_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider than the track pair, see below
xm1_hn m1p m1n m1_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1_ce m1_track ckp m1_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock switch
xm1_ch m1_hold ckn m1_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_tail m1_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.3 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 0.5 mA tail

* latch s1, transparent while ckn is high
xs1_rp vdd s1p vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ 800 ohm, 0.4 V swing
xs1_rn vdd s1n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xs1_dp s1n m1p s1_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ track pair
xs1_dn s1p m1n s1_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1_hp s1n s1p s1_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider than the track pair, see below
xs1_hn s1p s1n s1_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_ce s1_track ckn s1_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock switch
xs1_ch s1_hold ckp s1_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1_tail s1_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.3 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 0.5 mA tail

* d1 is held half a period more, so it changes only while d0 is selected. This latch
* closes on the edge that opens s1, so every hold pair is wider than its track pair to
* regenerate before s1 moves.
* latch h1, transparent while ckp is high
xh1_rp vdd a1p vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ 800 ohm, 0.4 V swing
xh1_rn vdd a1n vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xh1_dp a1n s1p h1_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ track pair
xh1_dn a1p s1n h1_track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh1_hp a1n a1p h1_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider than the track pair, see below
xh1_hn a1p a1n h1_hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xh1_ce h1_track ckp h1_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock switch
xh1_ch h1_hold ckn h1_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh1_tail h1_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.3 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 0.5 mA tail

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
