* 5-bit duty corrector on the 1 GHz CMOS clock
.subckt dcc ck code0 code1 code2 code3 code4 cko vdd vss

* decode gates
.subckt dcc_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static decode, minimum size
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
.ends dcc_inverter

.subckt dcc_nand2 a b y vdd vss
xn0 y a s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xp0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pulls up, as in the inverter
xn1 s0 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends dcc_nand2

.subckt dcc_nor2 a b y vdd vss
xp0 y a s0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series
xn0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pulls down, minimum size
xp1 s0 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn1 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dcc_nor2

* y = not (a and b, or c)
.subckt dcc_aoi21 a b c y vdd vss
xna y a sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xnb sn b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ alone, minimum size
xpa y a sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series on every path
xpb y b sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpc sp c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends dcc_aoi21

* clock path inverters
.subckt dcc_driver_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge into the ramp
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet
.ends dcc_driver_inverter

.subckt dcc_threshold_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one size on both ramps, so the thresholds match
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet
.ends dcc_threshold_inverter

* ramp cells
.subckt dcc_ramp_driver start ramp vdd vss
xup top start vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ small beside the resistor
xr top ramp vss sky130_fd_pr__res_high_po w=1.41 l=2.4 $ 830 ohm, sets the step with the unit capacitor
xdown ramp start vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fast reset edge
.ends dcc_ramp_driver

* The switch sits on the ramp side, because a floating bottom plate is pumped
* through its junction and keeps loading the ramp.
.subckt dcc_unit ramp on vss
xsw ramp on plate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit switch
xc plate vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ unit step
.ends dcc_unit

* input buffer
xin1n ck_b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the clock input
xin1p ck_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 ck_b ck_buf vdd vss dcc_driver_inverter

* code inverters
xcb0 code0 code0_b vdd vss dcc_inverter
xcb1 code1 code1_b vdd vss dcc_inverter
xcb2 code2 code2_b vdd vss dcc_inverter
xcb3 code3 code3_b vdd vss dcc_inverter
xcb4 code4 code4_b vdd vss dcc_inverter

* row terms from code4 and code3
xrow1 code4_b code3_b row1 vdd vss dcc_nand2
xrow3 code4_b code3_b row3 vdd vss dcc_nor2

* column terms from code2 to code0
xcol1_n0 col1 code2_b col1_s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
xcol1_p0 col1 code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcol1_n1 col1_s0 code1_b col1_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xcol1_p1 col1 code1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcol1_n2 col1_s1 code0_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xcol1_p2 col1 code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcol2 code2_b code1_b col2 vdd vss dcc_nand2
xcol3x code1 code0 col3x vdd vss dcc_nand2
xcol3 code2_b col3x col3 vdd vss dcc_nand2
xcol4a code2_b col4 vdd vss dcc_inverter
xcol5x code1 code0 col5x vdd vss dcc_nor2
xcol5 code2_b col5x col5 vdd vss dcc_nor2
xcol6 code2_b code1_b col6 vdd vss dcc_nor2
xcol7_p0 col7 code2_b col7_s0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ three in series
xcol7_n0 col7 code2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcol7_p1 col7_s0 code1_b col7_s1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xcol7_n1 col7 code1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcol7_p2 col7_s1 code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xcol7_n2 col7 code0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* thermometer, element j = 8a + b is on while row a + 1 is on, or row a and column b
* elements 8, 16 and 24 are row1, code4 and row3 themselves
xt1 row1 col1 on1_b vdd vss dcc_nor2
xt1i on1_b on1 vdd vss dcc_inverter
xt2 row1 col2 on2_b vdd vss dcc_nor2
xt2i on2_b on2 vdd vss dcc_inverter
xt3 row1 col3 on3_b vdd vss dcc_nor2
xt3i on3_b on3 vdd vss dcc_inverter
xt4 row1 col4 on4_b vdd vss dcc_nor2
xt4i on4_b on4 vdd vss dcc_inverter
xt5 row1 col5 on5_b vdd vss dcc_nor2
xt5i on5_b on5 vdd vss dcc_inverter
xt6 row1 col6 on6_b vdd vss dcc_nor2
xt6i on6_b on6 vdd vss dcc_inverter
xt7 row1 col7 on7_b vdd vss dcc_nor2
xt7i on7_b on7 vdd vss dcc_inverter
xt9 row1 col1 code4 on9_b vdd vss dcc_aoi21
xt9i on9_b on9 vdd vss dcc_inverter
xt10 row1 col2 code4 on10_b vdd vss dcc_aoi21
xt10i on10_b on10 vdd vss dcc_inverter
xt11 row1 col3 code4 on11_b vdd vss dcc_aoi21
xt11i on11_b on11 vdd vss dcc_inverter
xt12 row1 col4 code4 on12_b vdd vss dcc_aoi21
xt12i on12_b on12 vdd vss dcc_inverter
xt13 row1 col5 code4 on13_b vdd vss dcc_aoi21
xt13i on13_b on13 vdd vss dcc_inverter
xt14 row1 col6 code4 on14_b vdd vss dcc_aoi21
xt14i on14_b on14 vdd vss dcc_inverter
xt15 row1 col7 code4 on15_b vdd vss dcc_aoi21
xt15i on15_b on15 vdd vss dcc_inverter
xt17 code4 col1 row3 on17_b vdd vss dcc_aoi21
xt17i on17_b on17 vdd vss dcc_inverter
xt18 code4 col2 row3 on18_b vdd vss dcc_aoi21
xt18i on18_b on18 vdd vss dcc_inverter
xt19 code4 col3 row3 on19_b vdd vss dcc_aoi21
xt19i on19_b on19 vdd vss dcc_inverter
xt20 code4 col4 row3 on20_b vdd vss dcc_aoi21
xt20i on20_b on20 vdd vss dcc_inverter
xt21 code4 col5 row3 on21_b vdd vss dcc_aoi21
xt21i on21_b on21 vdd vss dcc_inverter
xt22 code4 col6 row3 on22_b vdd vss dcc_aoi21
xt22i on22_b on22 vdd vss dcc_inverter
xt23 code4 col7 row3 on23_b vdd vss dcc_aoi21
xt23i on23_b on23 vdd vss dcc_inverter
xt25 row3 col1 on25_b vdd vss dcc_nand2
xt25i on25_b on25 vdd vss dcc_inverter
xt26 row3 col2 on26_b vdd vss dcc_nand2
xt26i on26_b on26 vdd vss dcc_inverter
xt27 row3 col3 on27_b vdd vss dcc_nand2
xt27i on27_b on27 vdd vss dcc_inverter
xt28 row3 col4 on28_b vdd vss dcc_nand2
xt28i on28_b on28 vdd vss dcc_inverter
xt29 row3 col5 on29_b vdd vss dcc_nand2
xt29i on29_b on29 vdd vss dcc_inverter
xt30 row3 col6 on30_b vdd vss dcc_nand2
xt30i on30_b on30 vdd vss dcc_inverter
xt31 row3 col7 on31_b vdd vss dcc_nand2
xt31i on31_b on31 vdd vss dcc_inverter

* The falling edge of ck starts the adjustable ramp and the rising edge a fixed
* ramp of the same cell, so the mid code leaves the duty nearly unchanged.
* adjustable ramp, one unit capacitor per code step
xadj ck_buf ramp_adj vdd vss dcc_ramp_driver
xadj1 ramp_adj on1 vss dcc_unit
xadj2 ramp_adj on2 vss dcc_unit
xadj3 ramp_adj on3 vss dcc_unit
xadj4 ramp_adj on4 vss dcc_unit
xadj5 ramp_adj on5 vss dcc_unit
xadj6 ramp_adj on6 vss dcc_unit
xadj7 ramp_adj on7 vss dcc_unit
xadj8 ramp_adj row1 vss dcc_unit
xadj9 ramp_adj on9 vss dcc_unit
xadj10 ramp_adj on10 vss dcc_unit
xadj11 ramp_adj on11 vss dcc_unit
xadj12 ramp_adj on12 vss dcc_unit
xadj13 ramp_adj on13 vss dcc_unit
xadj14 ramp_adj on14 vss dcc_unit
xadj15 ramp_adj on15 vss dcc_unit
xadj16 ramp_adj code4 vss dcc_unit
xadj17 ramp_adj on17 vss dcc_unit
xadj18 ramp_adj on18 vss dcc_unit
xadj19 ramp_adj on19 vss dcc_unit
xadj20 ramp_adj on20 vss dcc_unit
xadj21 ramp_adj on21 vss dcc_unit
xadj22 ramp_adj on22 vss dcc_unit
xadj23 ramp_adj on23 vss dcc_unit
xadj24 ramp_adj row3 vss dcc_unit
xadj25 ramp_adj on25 vss dcc_unit
xadj26 ramp_adj on26 vss dcc_unit
xadj27 ramp_adj on27 vss dcc_unit
xadj28 ramp_adj on28 vss dcc_unit
xadj29 ramp_adj on29 vss dcc_unit
xadj30 ramp_adj on30 vss dcc_unit
xadj31 ramp_adj on31 vss dcc_unit

* The reference ramp is started from a sharp edge, as the adjustable one is, because
* a slow input would delay its reset edge and offset the mid code.
xthr1 ramp_adj adj_sharp vdd vss dcc_threshold_inverter
xthr2 adj_sharp ref_in vdd vss dcc_driver_inverter

* reference ramp, 17 units on
xref ref_in ramp_ref vdd vss dcc_ramp_driver
xref1 ramp_ref vdd vss dcc_unit
xref2 ramp_ref vdd vss dcc_unit
xref3 ramp_ref vdd vss dcc_unit
xref4 ramp_ref vdd vss dcc_unit
xref5 ramp_ref vdd vss dcc_unit
xref6 ramp_ref vdd vss dcc_unit
xref7 ramp_ref vdd vss dcc_unit
xref8 ramp_ref vdd vss dcc_unit
xref9 ramp_ref vdd vss dcc_unit
xref10 ramp_ref vdd vss dcc_unit
xref11 ramp_ref vdd vss dcc_unit
xref12 ramp_ref vdd vss dcc_unit
xref13 ramp_ref vdd vss dcc_unit
xref14 ramp_ref vdd vss dcc_unit
xref15 ramp_ref vdd vss dcc_unit
xref16 ramp_ref vdd vss dcc_unit
xref17 ramp_ref vdd vss dcc_unit
xref18 ramp_ref vss vss dcc_unit
xref19 ramp_ref vss vss dcc_unit
xref20 ramp_ref vss vss dcc_unit
xref21 ramp_ref vss vss dcc_unit
xref22 ramp_ref vss vss dcc_unit
xref23 ramp_ref vss vss dcc_unit
xref24 ramp_ref vss vss dcc_unit
xref25 ramp_ref vss vss dcc_unit
xref26 ramp_ref vss vss dcc_unit
xref27 ramp_ref vss vss dcc_unit
xref28 ramp_ref vss vss dcc_unit
xref29 ramp_ref vss vss dcc_unit
xref30 ramp_ref vss vss dcc_unit
xref31 ramp_ref vss vss dcc_unit

* threshold replica and output buffer
xout1 ramp_ref ck_mid vdd vss dcc_threshold_inverter
xout2 ck_mid cko vdd vss dcc_threshold_inverter $ drives the CML clock buffer

* estimated wire loads
cw_ramp_adj ramp_adj vss 5f $ estimated wire load, across the capacitor bank
cw_ramp_ref ramp_ref vss 5f $ estimated wire load, across the capacitor bank

.ends dcc
