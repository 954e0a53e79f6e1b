* delay line: 2 Gb/s PRBS7 through the taps
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/ap_stage.spice
.include ../../analog/delay_core.spice
.include ../../analog/tune_dac.spice
.include ../../analog/bias.spice

.param code=43
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)}

* supplies
vline vdd_line 0 {vdd}
vdac vdd_dac 0 {vdd}
vbias vdd_bias 0 {vdd}

* reference, 100 uA into iref
iref vdd_bias iref 100u

* the other bias outputs into diode loads like their consumers
xl1 ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 ib_mux ib_mux 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3 ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
xl4 ib_main ib_main 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
xl5 ib_post ib_post 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
xl6 ib_drv ib_drv 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl8 ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl9 ib_mult ib_mult 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl10 ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* code, static CMOS levels
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
vc5 c5 0 {b5*vdd}
vhalf chalf 0 0

* blocks
xbias iref ib_clk ib_mux ib_core ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult
+ ib_dcc vcm vdd_bias 0 bias
xdac c0 c1 c2 c3 c4 c5 chalf vcm vtune ib_dac vdd_dac 0 tune_dac
xcore inp inn t0p t0n t2p t2n t4p t4n rinp rinn routp routn vtune ib_core vdd_line 0 delay_core

* idle replica, inputs at the reference buffer's level behind its 5 kohm re-bias, the output
* gate-loaded like the multiplier port
vrep_cm rep_cm 0 {vdd-0.2}
rrep_inp rep_cm rinp 5k
rrep_inn rep_cm rinn 5k
xrep_routp_load 0 routp 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrep_routn_load 0 routn 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PRBS7 at 2 Gb/s, 500 mVppd around the CML mux's common mode, 50 ps edges, 50 ohm source
vdp srcp cmp pwl(
+ 0n -0.125 1n -0.125 3.975n -0.125 4.025n 0.125 4.475n 0.125 4.525n -0.125 6.975n -0.125
+ 7.025n 0.125 7.975n 0.125 8.025n -0.125 9.975n -0.125 10.025n 0.125 10.475n 0.125 10.525n -0.125
+ 10.975n -0.125 11.025n 0.125 11.475n 0.125 11.525n -0.125 12.975n -0.125 13.025n 0.125
+ 14.975n 0.125 15.025n -0.125 15.975n -0.125 16.025n 0.125 16.475n 0.125 16.525n -0.125
+ 17.975n -0.125 18.025n 0.125 18.475n 0.125 18.525n -0.125 18.975n -0.125 19.025n 0.125
+ 19.975n 0.125 20.025n -0.125 20.975n -0.125 21.025n 0.125 22.475n 0.125 22.525n -0.125
+ 22.975n -0.125 23.025n 0.125 23.475n 0.125 23.525n -0.125 23.975n -0.125 24.025n 0.125
+ 24.475n 0.125 24.525n -0.125 25.475n -0.125 25.525n 0.125 27.975n 0.125 28.025n -0.125
+ 28.475n -0.125 28.525n 0.125 28.975n 0.125 29.025n -0.125 30.975n -0.125 31.025n 0.125
+ 32.475n 0.125 32.525n -0.125 33.975n -0.125 34.025n 0.125 34.475n 0.125 34.525n -0.125
+ 35.475n -0.125 35.525n 0.125 35.975n 0.125 36.025n -0.125 36.975n -0.125 37.025n 0.125
+ 37.975n 0.125 38.025n -0.125 38.475n -0.125 38.525n 0.125 39.475n 0.125 39.525n -0.125
+ 39.975n -0.125 40.025n 0.125 40.475n 0.125 40.525n -0.125 40.975n -0.125 41.025n 0.125
+ 41.975n 0.125 42.025n -0.125 42.475n -0.125 42.525n 0.125 44.475n 0.125 44.525n -0.125
+ 44.975n -0.125 45.025n 0.125 45.975n 0.125 46.025n -0.125 47.475n -0.125 47.525n 0.125
+ 48.475n 0.125 48.525n -0.125 48.975n -0.125 49.025n 0.125 49.475n 0.125 49.525n -0.125
+ 50.475n -0.125 50.525n 0.125 50.975n 0.125 51.025n -0.125 51.475n -0.125 51.525n 0.125
+ 52.975n 0.125 53.025n -0.125 53.475n -0.125 53.525n 0.125 54.975n 0.125 55.025n -0.125
+ 55.975n -0.125 56.025n 0.125 56.975n 0.125 57.025n -0.125 57.975n -0.125 58.025n 0.125
+ 58.475n 0.125 58.525n -0.125 58.975n -0.125 59.025n 0.125 59.475n 0.125 59.525n -0.125
+ 59.975n -0.125 60.025n 0.125 60.475n 0.125 60.525n -0.125 60.975n -0.125 61.025n 0.125
+ 64.475n 0.125 64.525n -0.125 67.475n -0.125 67.525n 0.125 67.975n 0.125 68.025n -0.125
+ 70.475n -0.125 70.525n 0.125)
vdn srcn cmp pwl(
+ 0n 0.125 1n 0.125 3.975n 0.125 4.025n -0.125 4.475n -0.125 4.525n 0.125 6.975n 0.125 7.025n -0.125
+ 7.975n -0.125 8.025n 0.125 9.975n 0.125 10.025n -0.125 10.475n -0.125 10.525n 0.125 10.975n 0.125
+ 11.025n -0.125 11.475n -0.125 11.525n 0.125 12.975n 0.125 13.025n -0.125 14.975n -0.125
+ 15.025n 0.125 15.975n 0.125 16.025n -0.125 16.475n -0.125 16.525n 0.125 17.975n 0.125
+ 18.025n -0.125 18.475n -0.125 18.525n 0.125 18.975n 0.125 19.025n -0.125 19.975n -0.125
+ 20.025n 0.125 20.975n 0.125 21.025n -0.125 22.475n -0.125 22.525n 0.125 22.975n 0.125
+ 23.025n -0.125 23.475n -0.125 23.525n 0.125 23.975n 0.125 24.025n -0.125 24.475n -0.125
+ 24.525n 0.125 25.475n 0.125 25.525n -0.125 27.975n -0.125 28.025n 0.125 28.475n 0.125
+ 28.525n -0.125 28.975n -0.125 29.025n 0.125 30.975n 0.125 31.025n -0.125 32.475n -0.125
+ 32.525n 0.125 33.975n 0.125 34.025n -0.125 34.475n -0.125 34.525n 0.125 35.475n 0.125
+ 35.525n -0.125 35.975n -0.125 36.025n 0.125 36.975n 0.125 37.025n -0.125 37.975n -0.125
+ 38.025n 0.125 38.475n 0.125 38.525n -0.125 39.475n -0.125 39.525n 0.125 39.975n 0.125
+ 40.025n -0.125 40.475n -0.125 40.525n 0.125 40.975n 0.125 41.025n -0.125 41.975n -0.125
+ 42.025n 0.125 42.475n 0.125 42.525n -0.125 44.475n -0.125 44.525n 0.125 44.975n 0.125
+ 45.025n -0.125 45.975n -0.125 46.025n 0.125 47.475n 0.125 47.525n -0.125 48.475n -0.125
+ 48.525n 0.125 48.975n 0.125 49.025n -0.125 49.475n -0.125 49.525n 0.125 50.475n 0.125
+ 50.525n -0.125 50.975n -0.125 51.025n 0.125 51.475n 0.125 51.525n -0.125 52.975n -0.125
+ 53.025n 0.125 53.475n 0.125 53.525n -0.125 54.975n -0.125 55.025n 0.125 55.975n 0.125
+ 56.025n -0.125 56.975n -0.125 57.025n 0.125 57.975n 0.125 58.025n -0.125 58.475n -0.125
+ 58.525n 0.125 58.975n 0.125 59.025n -0.125 59.475n -0.125 59.525n 0.125 59.975n 0.125
+ 60.025n -0.125 60.475n -0.125 60.525n 0.125 60.975n 0.125 61.025n -0.125 64.475n -0.125
+ 64.525n 0.125 67.475n 0.125 67.525n -0.125 67.975n -0.125 68.025n 0.125 70.475n 0.125
+ 70.525n -0.125)
vcmp cmp 0 {vdd-0.2}
rsp srcp inp 50
rsn srcn inn 50

* pre-driver inputs on the taps, 20 fF a side
cl0p t0p 0 20f
cl0n t0n 0 20f
cl2p t2p 0 20f
cl2n t2n 0 20f
cl4p t4p 0 20f
cl4n t4n 0 20f

.control
set num_threads=1
save v(inp) v(inn) v(t0p) v(t0n) v(t2p) v(t2n) v(t4p) v(t4n) i(vline) i(vdac) i(vbias)
tran 5p 71n
wrdata line_prbs.txt v(inp) v(inn) v(t0p) v(t0n) v(t2p) v(t2n) v(t4p) v(t4n)
meas tran i_core_avg avg i(vline) from=10n to=70n
meas tran i_dac_avg avg i(vdac) from=10n to=70n
meas tran i_bias_avg avg i(vbias) from=10n to=70n
.endc
.end
