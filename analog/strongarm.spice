* StrongARM comparator with SR output latch, 5-bit offset trim and a trim half step
.subckt strongarm inp inn clk trim0 trim1 trim2 trim3 trim4 trim_half q vdd vss

* logic gates
.subckt strongarm_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the latch nodes
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet
.ends strongarm_inverter

.subckt strongarm_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strobe, output and trim lines
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet
.ends strongarm_driver

.subckt strongarm_nor2 a b y vdd vss
xp0 y a s0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series
xp1 s0 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pulls down, minimum size
xn1 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends strongarm_nor2

* Trim capacitor on an integration node. Its channel is tied to the bit line, so
* it is inverted (full gate capacitance) when the line is low and off when it is high.
.subckt strongarm_trim1 node line vss
xc line node line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a quarter trim step
.ends strongarm_trim1

* Every weight is built from the same unit, so the code steps and the half step match.
.subckt strongarm_trim2 node line vss
x0 node line vss strongarm_trim1
x1 node line vss strongarm_trim1
.ends strongarm_trim2

.subckt strongarm_trim4 node line vss
x0 node line vss strongarm_trim2
x1 node line vss strongarm_trim2
.ends strongarm_trim4

.subckt strongarm_trim8 node line vss
x0 node line vss strongarm_trim4
x1 node line vss strongarm_trim4
.ends strongarm_trim8

.subckt strongarm_trim16 node line vss
x0 node line vss strongarm_trim8
x1 node line vss strongarm_trim8
.ends strongarm_trim16

.subckt strongarm_trim32 node line vss
x0 node line vss strongarm_trim16
x1 node line vss strongarm_trim16
.ends strongarm_trim32

* strobe buffer
xclk1 clk clk_b vdd vss strongarm_inverter
xclk2 clk_b strobe vdd vss strongarm_driver

* preamplifier bias, about 10 uA
xbias_r vdd bias vss sky130_fd_pr__res_high_po w=1 l=380 $ 120 kohm
xbias_d bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for a stiff mirror
xpre_tail pre_tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA whatever the input common mode

* preamplifier
* The latch's input pair draws its channel charge from its gates at every strobe.
* A static preamplifier keeps that kick off the mux gates and the loop filters,
* where its mismatch read as an offset that changed with the selected path.
xpre_p amp_n inp pre_tail vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 96 um2 for 0.5 mV of pair mismatch
xpre_n amp_p inn pre_tail vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_p vdd amp_p vss sky130_fd_pr__res_high_po w=1 l=125 $ 40 kohm, gain of 6 to 9
xload_n vdd amp_n vss sky130_fd_pr__res_high_po w=1 l=125
xkick_p amp_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF takes the latch kick, 5 ns with the load
xkick_n amp_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* tail and latch input pair
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ decision within 2.1 ns at ss
xin_p drain_p amp_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mismatch divided by the preamplifier gain
xin_n drain_n amp_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* regenerative latch
xlatch_np latch_n latch_p drain_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mismatch divided by both gains ahead of it
xlatch_nn latch_p latch_n drain_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_pp latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ acts after the decision is set, small share of offset
xlatch_pn latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
xpre_lp latch_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full precharge well inside 8 ns
xpre_ln latch_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_dp drain_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integration nodes, no memory
xpre_dn drain_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration capacitors
xcint_p drain_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ sets the step of one trim unit and the integration gain
xcint_n drain_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* trim lines, active low on the capacitors
* The half step is the lowest bit of one six-bit ladder, so every bit, the half step
* included, switches its units between the two nodes. 63 units are then always on,
* the nodes' mean capacitance does not move with the code, and a half step moves one
* unit where a code step moves two. The sign bit's sense is turned, so drain_p holds
* 2 trim + half + 32 units (offset binary) and drain_n the other 31 minus that.
xline_half trim_half line_half vdd vss strongarm_driver
xline0 trim0 line0 vdd vss strongarm_driver
xline1 trim1 line1 vdd vss strongarm_driver
xline2 trim2 line2 vdd vss strongarm_driver
xline3 trim3 line3 vdd vss strongarm_driver
xline4_b trim4 line4_b vdd vss strongarm_driver
xline_half_b line_half line_half_b vdd vss strongarm_driver
xline0_b line0 line0_b vdd vss strongarm_driver
xline1_b line1 line1_b vdd vss strongarm_driver
xline2_b line2 line2_b vdd vss strongarm_driver
xline3_b line3 line3_b vdd vss strongarm_driver
xline4 line4_b line4 vdd vss strongarm_driver

* trim capacitors
xtrim_half_p drain_p line_half vss strongarm_trim1
xtrim0_p drain_p line0 vss strongarm_trim2
xtrim1_p drain_p line1 vss strongarm_trim4
xtrim2_p drain_p line2 vss strongarm_trim8
xtrim3_p drain_p line3 vss strongarm_trim16
xtrim4_p drain_p line4 vss strongarm_trim32
xtrim_half_n drain_n line_half_b vss strongarm_trim1
xtrim0_n drain_n line0_b vss strongarm_trim2
xtrim1_n drain_n line1_b vss strongarm_trim4
xtrim2_n drain_n line2_b vss strongarm_trim8
xtrim3_n drain_n line3_b vss strongarm_trim16
xtrim4_n drain_n line4_b vss strongarm_trim32

* A trim of zero leaves one unit more on at drain_p and one more off at drain_n,
* because an off unit still loads its node through its overlap. A unit held on at
* drain_n and one held off at drain_p balance both counts.
xtrim_on_n drain_n vss vss strongarm_trim1
xtrim_off_p drain_p vdd vss strongarm_trim1

* SR latch
xset latch_n set vdd vss strongarm_inverter
xreset latch_p reset vdd vss strongarm_inverter
xnor_q reset held_b held vdd vss strongarm_nor2
xnor_b set held held_b vdd vss strongarm_nor2

* output
xout held_b q vdd vss strongarm_driver

* wire loads
cw_drain_p drain_p vss 2f
cw_drain_n drain_n vss 2f
cw_latch_p latch_p vss 1f
cw_latch_n latch_n vss 1f
cw_strobe strobe vss 3f

.ends strongarm
