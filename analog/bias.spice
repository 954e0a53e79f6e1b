* lane bias: reference mirrors, constant-gm line current, stage common-mode replica
.subckt bias iref ib_clk ib_mux ib_line ib_pre ib_main ib_post ib_drv ib_dac vcm vdd vss

* reference diode, 100 uA from the bench
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference to pmos, 5 % wide for its lower Vds against the diode
xmrm pref iref vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.5 ad=2.44 as=2.44 pd=17.38 ps=17.38
xmrd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* reference outputs, 100 uA each into a consumer's diode
xmoclk ib_clk pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmomux ib_mux pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmopre ib_pre pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmomain ib_main pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmopost ib_post pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmodrv ib_drv pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmodac ib_dac pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* constant-gm cell, K = 4, 100 uA with 2 kohm at typical
* The line current follows 1/R squared and the mobility, so gm times R of the stages holds over corners.
xmg1 gmn gmn vss vss sky130_fd_pr__nfet_01v8 w=3.45 l=1 ad=1.0 as=1.0 pd=7.48 ps=7.48
xmg2 gmp gmn gmrb vss sky130_fd_pr__nfet_01v8 w=3.45 l=1 ad=1.0 as=1.0 pd=7.48 ps=7.48 m=4
xrgm gmrb vss vss sky130_fd_pr__res_high_po w=1 l=4.99
xmg3 gmp gmp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmg4 gmn gmp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* start-up, pulls the pmos gate down while the cell carries no current
xmsu1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu2 start gmn vss vss sky130_fd_pr__nfet_01v8 w=3.45 l=1 ad=1.0 as=1.0 pd=7.48 ps=7.48
xmsu3 gmp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* line output, 100 uA
xmoline ib_line gmp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* common-mode replica, 100 uA through six stage loads in series
* The sink copies the line's tail chain (pmos out, diode, nmos unit), so the drop tracks one
* 0.6 mA tail side through one 624 ohm load. The replica sits 35 to 60 mV below the stage drains
* because its sink runs at a higher Vds than the tails, and the DAC span is centred with that offset.
xmrpl rdiode gmp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmrdd rdiode rdiode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrsk vraw rdiode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrr1 vdd vr1 vss sky130_fd_pr__res_high_po w=3 l=4.5
xrr2 vr1 vr2 vss sky130_fd_pr__res_high_po w=3 l=4.5
xrr3 vr2 vr3 vss sky130_fd_pr__res_high_po w=3 l=4.5
xrr4 vr3 vr4 vss sky130_fd_pr__res_high_po w=3 l=4.5
xrr5 vr4 vr5 vss sky130_fd_pr__res_high_po w=3 l=4.5
xrr6 vr5 vraw vss sky130_fd_pr__res_high_po w=3 l=4.5

* replica buffer, two-stage amplifier in unity gain
* The DAC draws up to 252 uA through vcm, so vcm is buffered rather than taken off the replica's
* 3.7 kohm.
xmbt btail iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmba bmir vcm btail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbb bout vraw btail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl1 bmir bmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbl2 bout bmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbo vcm bout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmbs vcm iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbz bout bz vss sky130_fd_pr__res_high_po w=1 l=3
xcbc bz vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* estimated wire load, bias lines across the lane
cw_ib_clk ib_clk vss 30f
cw_ib_mux ib_mux vss 30f
cw_ib_line ib_line vss 30f
cw_ib_pre ib_pre vss 30f
cw_ib_main ib_main vss 30f
cw_ib_post ib_post vss 30f
cw_ib_drv ib_drv vss 30f
cw_ib_dac ib_dac vss 10f
cw_vcm vcm vss 10f
cw_vraw vraw vss 3f

.ends bias
