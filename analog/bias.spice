* lane bias: reference mirrors, constant-gm line current, stage common-mode replica
.subckt bias iref ib_clk ib_mux ib_core ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult
+ ib_dcc vcm vdd vss

* reference, self-biased cascode
* The 100 uA from the bench drops 0.3 V across xrn, which sets the cascode gates (iref) above the
* mirror gates (ngate) and holds every mirror device at the same drain voltage.
xrn iref ngate vss sky130_fd_pr__res_high_po w=1 l=7.4
xmnc1 ngate iref ndrain1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low overdrive for the 0.3 V drop
xmn1 ndrain1 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for matching

* reference to the pmos side
xmnc2 pcas iref ndrain2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2 ndrain2 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos diode, self-biased cascode
* lvt devices, because the stack of pmos Vsg, the 0.3 V drop and the nmos cascode must fit in
* 1.71 V at ss_100C_1v71.
xmp1 pdrain1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low overdrive under the 0.3 V drop
xmpc1 pgate pcas pdrain1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrp pgate pcas vss sky130_fd_pr__res_high_po w=1 l=7.4

* reference outputs, 100 uA each into a consumer's diode
xmoclk dclk pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcclk ib_clk pcas dclk vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmomux dmux pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcmux ib_mux pcas dmux vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmopre dpre pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcpre ib_pre pcas dpre vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmomain dmain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcmain ib_main pcas dmain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmopost dpost pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcpost ib_post pcas dpost vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmodrv ddrv pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcdrv ib_drv pcas ddrv vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmodac ddac pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcdac ib_dac pcas ddac vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmoref dref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcref ib_ref pcas dref vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmomult dmult pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcmult ib_mult pcas dmult vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmodcc ddcc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcdcc ib_dcc pcas ddcc vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* constant-gm cell, K = 4, 100 uA with 2 kohm at typical
* The line current follows 1/R squared and the mobility, so gm times R of the stages holds over corners.
* The pmos side is a self-biased cascode like the reference, so the outputs copy the cell exactly.
xmg1 gmn gmn vss vss sky130_fd_pr__nfet_01v8 w=3.45 l=1 ad=1.0 as=1.0 pd=7.48 ps=7.48
xmg2 gmk gmn gmrb vss sky130_fd_pr__nfet_01v8 w=3.45 l=1 ad=1.0 as=1.0 pd=7.48 ps=7.48 m=4 mult=4
xrgm gmrb vss vss sky130_fd_pr__res_high_po w=1 l=5.28
xmg3 gdrain3 gmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmgc3 gmp gmk gdrain3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrg gmp gmk vss sky130_fd_pr__res_high_po w=1 l=7.4
xmg4 gdrain4 gmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmgc4 gmn gmk gdrain4 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* start-up, pulls the pmos gates down while the cell carries no current
xmsu1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu2 start gmn vss vss sky130_fd_pr__nfet_01v8 w=3.45 l=1 ad=1.0 as=1.0 pd=7.48 ps=7.48
xmsu3 gmk start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay core output, 100 uA into the one bias chain of the line and the replica
xmocore dcore gmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmccore ib_core gmk dcore vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* common-mode replica, 100 uA through six stage loads in series
* The sink copies the line's tail chain (pmos out, diode, nmos unit), so the drop tracks one
* 0.6 mA tail side through one 624 ohm load. The replica sits 35 to 60 mV below the stage drains
* because its sink runs at a higher Vds than the tails, and the DAC span is centred with that offset.
xmrpl drpl gmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcrpl rdiode gmk drpl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmrdd rdiode rdiode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrsk vraw rdiode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrr1 vdd vr1 vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrr2 vr1 vr2 vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrr3 vr2 vr3 vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrr4 vr3 vr4 vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrr5 vr4 vr5 vss sky130_fd_pr__res_high_po w=2.85 l=4.215
xrr6 vr5 vraw vss sky130_fd_pr__res_high_po w=2.85 l=4.215

* replica buffer, two-stage amplifier in unity gain
* The DAC draws up to 252 uA through vcm, so vcm is buffered rather than taken off the replica's
* 3.7 kohm.
xmbt btail ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmba bmir vcm btail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbb bout vraw btail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl1 bmir bmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbl2 bout bmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbo vcm bout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmbs vcm ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbz bout bz vss sky130_fd_pr__res_high_po w=1 l=3
xcbc bz vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* estimated wire load, bias lines across the lane
cw_ib_clk ib_clk vss 30f
cw_ib_mux ib_mux vss 30f
cw_ib_core ib_core vss 30f
cw_ib_pre ib_pre vss 30f
cw_ib_main ib_main vss 30f
cw_ib_post ib_post vss 30f
cw_ib_drv ib_drv vss 30f
cw_ib_dac ib_dac vss 10f
cw_ib_ref ib_ref vss 30f
cw_ib_mult ib_mult vss 30f
cw_ib_dcc ib_dcc vss 30f
cw_vcm vcm vss 10f
cw_vraw vraw vss 3f

.ends bias
