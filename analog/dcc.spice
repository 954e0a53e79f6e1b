* 5-bit duty corrector on the 1 GHz CMOS clock
.subckt dcc ck code0 code1 code2 code3 code4 half bank0 bank1 bank2 bank3 vtune ibias cko vdd vss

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

* clock path gates
.subckt dcc_driver_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edges into the cells and gates
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet
.ends dcc_driver_inverter

.subckt dcc_clock_nand2 a b y vdd vss
xn0 y a s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xp0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 s0 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dcc_clock_nand2

* ramp cell, a copy of the delay stage's load
* The ramp is held at vdd while the tail runs in the dummy side, then the tail is steered into it,
* so it falls from the same start at every code with a time constant of its units and one Rd copy
* plus the shared top resistor. It crosses the replica level, half the tail drop below the top
* node, after a share of that time constant that only resistor and current ratios set, for any
* swing. The top node puts that crossing at the stage drains' level, so the varactors in the units
* see the bias of those in the line.
.subckt dcc_cell measure ramp mid ibias vdd vss
xt1n t1 measure vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ threshold centred as in clk_cml
xt1p t1 measure vdd vdd sky130_fd_pr__pfet_01v8 w=4.536 l=0.15 ad=1.315 as=1.315 pd=9.652 ps=9.652
xt2n drive_measure t1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt2p drive_measure t1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xt3n drive_switch t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset switch gate
xt3p drive_switch t1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong pull-up opens the switch at the steer
xc1n drive_reset measure vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xc1p drive_reset measure vdd vdd sky130_fd_pr__pfet_01v8 w=4.536 l=0.15 ad=1.315 as=1.315 pd=9.652 ps=9.652
xsm ramp drive_measure tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ full steering from CMOS levels
xsd dummy drive_reset tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12 $ 0.6 mA
xreset vdd drive_switch ramp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ resets code 31 within 250 ps
xrc1 vdd top vss sky130_fd_pr__res_high_po w=2.85 l=4.215 $ three stage loads in parallel
xrc2 vdd top vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrc3 vdd top vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrr top ramp vss sky130_fd_pr__res_high_po w=2.85 l=4.215 $ stage load copy, 624 ohm
xrd top dummy vss sky130_fd_pr__res_high_po w=2.85 l=4.215

* crossing level, a quarter of the tail through two loads
* The replica repeats the tail and the steering device at a quarter of their width, so its current
* keeps the tail's ratio at the same drain voltage.
xmid1 top mid_inner vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xmid2 mid_inner mid vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xsr mid vdd tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtr tail_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3

cw_ramp ramp vss 3f
cw_dummy dummy vss 3f
cw_tail tail vss 2f
.ends dcc_cell

* One unit is the delay stage's tuning capacitance scaled to 5.7 % in area (0.45 of one of its
* varactor fingers with its share of the two MIM parts), switched at the plate that the stage
* drives from its follower.
.subckt dcc_unit out on vtune vss units=1
xcf out plate sky130_fd_pr__cap_mim_m3_1 w=0.853 l=0.853 m={units} mult={units} $ fixed part
xcs plate well sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82 m={units} mult={units} $ series MIM
xcv out well vss sky130_fd_pr__cap_var_lvt w=2.25 l=0.5 vm={units} $ varactor, vm both multiplies and sets the array's mismatch
xrw well vtune vss sky130_fd_pr__res_high_po w=0.35 l=300 m={units} mult={units} $ well bias, 300 kohm
xsw plate on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units} $ a few ps against the unit
.ends dcc_unit

* The half unit has 0.56 of a unit's area, because its switch is as large as a unit's and at half
* the area it gave only 0.37 of a step.
.subckt dcc_half_unit out on vtune vss
xcf out plate sky130_fd_pr__cap_mim_m3_1 w=0.853 l=0.478
xcs plate well sky130_fd_pr__cap_mim_m3_1 w=3.82 l=2.14
xcv out well vss sky130_fd_pr__cap_var_lvt w=1.26 l=0.5
xrw well vtune vss sky130_fd_pr__res_high_po w=0.35 l=300
xsw plate on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dcc_half_unit

* CML to CMOS
* Two resistor-loaded gain stages in front of the comparator keep its threshold error below a
* millivolt at the ramp. A threshold error delays the crossing in proportion to the cell's time
* constant, so it would change the step.
.subckt dcc_converter inp inn out ibias vdd vss
xap pren inp atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xan prep inn atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xatail atail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ 0.2 mA
xrap vdd prep vss sky130_fd_pr__res_high_po w=1 l=6.7 $ 2.5 kohm, gain of 4
xran vdd pren vss sky130_fd_pr__res_high_po w=1 l=6.7
xbp secn prep btail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn secp pren btail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbtail btail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xrbp vdd secp vss sky130_fd_pr__res_high_po w=1 l=6.7
xrbn vdd secn vss sky130_fd_pr__res_high_po w=1 l=6.7
xcp mirror secp ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn amp secn ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctail ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ 0.4 mA
xmd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the input pair in saturation
xmo amp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin ampb amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the comparator
xip ampb amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv ampb out vdd vss dcc_driver_inverter
cw_prep prep vss 1f
cw_pren pren vss 1f
cw_secp secp vss 1f
cw_secn secn vss 1f
cw_amp amp vss 1f
.ends dcc_converter

* bias diode, 100 uA, and a filtered mirror gate for each cell
* Each cell's mirrors sit behind their own filter, so the gate kicks of one cell's tail and
* comparator do not reach the other cell.
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_rf ibias bias_fall vss sky130_fd_pr__res_high_po w=1 l=60.5 $ 20 kohm, carries no current
xbias_cf bias_fall vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xbias_rr ibias bias_rise vss sky130_fd_pr__res_high_po w=1 l=60.5
xbias_cr bias_rise vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* input buffer and measuring windows
* The true and complementary clocks pass two stages each, the complement through an always-on
* transmission gate, so the two cells start from the two edges of ck with the same delay.
xin1 ck ck_in vdd vss dcc_inverter
xin2 ck_in ck_buf vdd vss dcc_driver_inverter
xinc ck ck_comp_in vdd vss dcc_driver_inverter
xpass_n ck_comp_in vdd ck_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay match
xpass_p ck_comp_in vss ck_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Each cell measures from its own edge of ck until about 100 ps after the opposite edge, so a slow
* corner at a high code still fires inside the window and the ramp still has 300 ps to reset.
xlag1 ck_buf lag1 vdd vss dcc_inverter
xlag2 lag1 ck_late vdd vss dcc_inverter
xlagb ck_late ck_late_b vdd vss dcc_inverter
xwin_rise ck_b ck_late_b measure_rise vdd vss dcc_clock_nand2
xwin_fall ck_buf ck_late measure_fall vdd vss dcc_clock_nand2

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

* falling-edge cell, one unit per code step
xfall measure_fall fall_ramp fall_mid bias_fall vdd vss dcc_cell
xunit1 fall_ramp on1 vtune vss dcc_unit
xunit2 fall_ramp on2 vtune vss dcc_unit
xunit3 fall_ramp on3 vtune vss dcc_unit
xunit4 fall_ramp on4 vtune vss dcc_unit
xunit5 fall_ramp on5 vtune vss dcc_unit
xunit6 fall_ramp on6 vtune vss dcc_unit
xunit7 fall_ramp on7 vtune vss dcc_unit
xunit8 fall_ramp row1 vtune vss dcc_unit
xunit9 fall_ramp on9 vtune vss dcc_unit
xunit10 fall_ramp on10 vtune vss dcc_unit
xunit11 fall_ramp on11 vtune vss dcc_unit
xunit12 fall_ramp on12 vtune vss dcc_unit
xunit13 fall_ramp on13 vtune vss dcc_unit
xunit14 fall_ramp on14 vtune vss dcc_unit
xunit15 fall_ramp on15 vtune vss dcc_unit
xunit16 fall_ramp code4 vtune vss dcc_unit
xunit17 fall_ramp on17 vtune vss dcc_unit
xunit18 fall_ramp on18 vtune vss dcc_unit
xunit19 fall_ramp on19 vtune vss dcc_unit
xunit20 fall_ramp on20 vtune vss dcc_unit
xunit21 fall_ramp on21 vtune vss dcc_unit
xunit22 fall_ramp on22 vtune vss dcc_unit
xunit23 fall_ramp on23 vtune vss dcc_unit
xunit24 fall_ramp row3 vtune vss dcc_unit
xunit25 fall_ramp on25 vtune vss dcc_unit
xunit26 fall_ramp on26 vtune vss dcc_unit
xunit27 fall_ramp on27 vtune vss dcc_unit
xunit28 fall_ramp on28 vtune vss dcc_unit
xunit29 fall_ramp on29 vtune vss dcc_unit
xunit30 fall_ramp on30 vtune vss dcc_unit
xunit31 fall_ramp on31 vtune vss dcc_unit
xunit_half fall_ramp half vtune vss dcc_half_unit
* A unit that is off still loads its ramp by most of a unit's delay, because its floating plate
* follows the ramp below ground and opens its switch. The bank puts 54 units and the half unit on
* the rising ramp, so 23 units that are always off sit on the falling ramp beside its 31 and the
* half unit. Both ramps then carry the same units at every corner and the mid code stays near
* the input duty.
xunit_dummy fall_ramp vss vtune vss dcc_unit units=23
xfall_conv fall_mid fall_ramp fall_out bias_fall vdd vss dcc_converter

* rising-edge cell, the falling-edge cell held at an offset-bank code
* The two edges take different gate paths to the output, so bank code 4 (25 units on, the half
* unit off) puts the mid code near the input duty at typical. Each bank code turns on a group of
* the fine code's own units, so a bank step is a fixed number of fine steps at every corner and a
* search after a step lands well inside the fine range. Bank code 0 leaves one unit on, 4 codes
* toward a longer high time, and code 8 turns on 54, 4 codes toward a shorter one. Codes 9 to 15
* hold code 8, which the sequencer's four re-searches never pass.
xrise measure_rise rise_ramp rise_mid bias_rise vdd vss dcc_cell
xheld_on rise_ramp vdd vtune vss dcc_unit units=1 $ bank code 0, 24 units below the reset code

* bank thermometer, group k is on from bank code k
xbank_buffer0 bank0 bank0_b vdd vss dcc_inverter
xbank_on0 bank0_b bank_on0 vdd vss dcc_inverter
xbank_buffer1 bank1 bank1_b vdd vss dcc_inverter
xbank_on1 bank1_b bank_on1 vdd vss dcc_inverter
xbank_buffer2 bank2 bank2_b vdd vss dcc_inverter
xbank_on2 bank2_b bank_on2 vdd vss dcc_inverter
xbank_buffer3 bank3 bank3_b vdd vss dcc_inverter
xbank_on3 bank3_b bank_on3 vdd vss dcc_inverter
xbank_low_none bank_on0 bank_on1 bank_low_none vdd vss dcc_nor2
xbank_high_none bank_on2 bank_on3 bank_high_none vdd vss dcc_nor2
xbank_low_any bank_low_none bank_low_any vdd vss dcc_inverter
xbank_mid_none bank_on1 bank_on2 bank_mid_none vdd vss dcc_nor2
xbank_low_both_b bank_on0 bank_on1 bank_low_both_b vdd vss dcc_nand2
xbank_low_both bank_low_both_b bank_low_both vdd vss dcc_inverter
xgroup1_on bank_low_none bank_high_none group_on1 vdd vss dcc_nand2
xgroup2_on bank_mid_none bank3_b group_on2 vdd vss dcc_nand2
xgroup4_on bank_high_none group_on4 vdd vss dcc_inverter
xgroup3_b bank_on0 bank_on1 group_on4 group3_b vdd vss dcc_aoi21
xgroup3_on group3_b group_on3 vdd vss dcc_inverter
xgroup5_b bank_on2 bank_low_any bank_on3 group5_b vdd vss dcc_aoi21
xgroup5_on group5_b group_on5 vdd vss dcc_inverter
xgroup6_b bank_on2 bank_on1 bank_on3 group6_b vdd vss dcc_aoi21
xgroup6_on group6_b group_on6 vdd vss dcc_inverter
xgroup7_b bank_on2 bank_low_both bank_on3 group7_b vdd vss dcc_aoi21
xgroup7_on group7_b group_on7 vdd vss dcc_inverter

* bank groups
* A unit turned on in a ramp that already carries many units on moves the edge less, so the
* groups above the reset code are larger. With six units in every group the step from code 7 to
* 8 read 4.5 fine steps at ss.
xgroup1 rise_ramp group_on1 vtune vss dcc_unit units=6 $ 5.6 to 6.1 fine steps at every corner
xgroup2 rise_ramp group_on2 vtune vss dcc_unit units=6
xgroup3 rise_ramp group_on3 vtune vss dcc_unit units=6
xgroup4 rise_ramp group_on4 vtune vss dcc_unit units=6 $ 5.1 fine steps at ss, the least
xgroup5 rise_ramp group_on5 vtune vss dcc_unit units=7 $ 5.3 to 6.8 fine steps
xgroup6 rise_ramp group_on6 vtune vss dcc_unit units=7
xgroup7 rise_ramp group_on7 vtune vss dcc_unit units=7
xgroup8 rise_ramp bank_on3 vtune vss dcc_unit units=8 $ 5.8 to 7.4 fine steps, 8 at most
xheld_half rise_ramp vss vtune vss dcc_half_unit
xrise_conv rise_mid rise_ramp rise_out bias_rise vdd vss dcc_converter

* set and reset pulses, one gate type for both edges
xrpulse1 rise_out rpulse1 vdd vss dcc_inverter
xrpulse2 rpulse1 rpulse2 vdd vss dcc_inverter
xrpulse3 rpulse2 rpulse3 vdd vss dcc_inverter
xset rise_out rpulse3 set_b vdd vss dcc_clock_nand2
xfpulse1 fall_out fpulse1 vdd vss dcc_inverter
xfpulse2 fpulse1 fpulse2 vdd vss dcc_inverter
xfpulse3 fpulse2 fpulse3 vdd vss dcc_inverter
xreset fall_out fpulse3 reset_b vdd vss dcc_clock_nand2

* output latch
xlatch_high set_b cko_low cko_high vdd vss dcc_clock_nand2
xlatch_low reset_b cko_high cko_low vdd vss dcc_clock_nand2
xout cko_low cko vdd vss dcc_driver_inverter $ drives the CML clock buffer

* estimated wire loads
cw_fall_ramp fall_ramp vss 17f $ across 54 units and the half unit
cw_rise_ramp rise_ramp vss 17f
cw_vtune vtune vss 10f

.ends dcc
