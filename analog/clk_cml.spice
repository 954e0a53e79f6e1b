* CMOS to CML clock buffer for the 1 GHz mux clock
.subckt clk_cml ck ckp ckn ibias vdd vss

* bias
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 uA diode
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1.6 mA tail

* complementary CMOS drive
* The first inverters have 2.7 times the NMOS width in the PMOS to centre their
* threshold, because an offset there reads as duty error.
xinv_true1n true1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on ck
xinv_true1p true1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.268 l=0.15 ad=0.658 as=0.658 pd=5.116 ps=5.116
xinv_true2n split_true true1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the keepers and one gate driver
xinv_true2p split_true true1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.536 l=0.15 ad=1.315 as=1.315 pd=9.652 ps=9.652 $ 2.7 times the nfet, so the split crossing keeps the input's high time
xinv_comp1n comp1 ck vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ light load on ck
xinv_comp1p comp1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.536 l=0.15 ad=1.315 as=1.315 pd=9.652 ps=9.652
xpass_n comp1 vdd split_comp vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ delay match
xpass_p comp1 vss split_comp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* split alignment
* The two split paths are not mirror images, and a skew between the pair gates turns into
* unequal edges of the CML clock, whose mean the duty sense then reads as duty. Cross-coupled
* keepers pull the split nodes through the middle together. They are long, so their loop gain
* stays below one and the buffer has no hysteresis: at 0.15 um they latched the split nodes,
* which left the CML output fully steered right up to a 10 mV wide trip band.
xkeep_tn split_comp split_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, below the latch point
xkeep_tp split_comp split_true vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkeep_cn split_true split_comp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeep_cp split_true split_comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pair gate drivers
* Both drivers are the same size, so each edge of the CML clock is set by one pull-up and one
* pull-down of the same pair of devices and the two edges mirror each other.
xdrv_tn ck_true split_comp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the pair gate
xdrv_tp ck_true split_comp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xdrv_cn ck_comp split_true vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdrv_cp ck_comp split_true vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* estimated wire loads
cw_split_true split_true vss 2f
cw_split_comp split_comp vss 2f
cw_ck_true ck_true vss 3f
cw_ck_comp ck_comp vss 3f

* current-steering pair
xpair_p ckn ck_true tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ full steering from CMOS levels
xpair_n ckp ck_comp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* loads
* The shared resistor drops the common mode to about 1 V, which keeps the mux
* clock pairs out of the data pairs' headroom. At ss its 310 ohm first value left the mux
* latches' clock switches weak across the crossing, so it is 277 ohm, 53 mV higher.
xload_common vdd load vss sky130_fd_pr__res_high_po w=2.85 l=1.2 $ 277 ohm level shift
xload_p load ckp vss sky130_fd_pr__res_high_po w=2.85 l=2.03 $ 375 ohm, 0.6 V swing
xload_n load ckn vss sky130_fd_pr__res_high_po w=2.85 l=2.03

.ends clk_cml
