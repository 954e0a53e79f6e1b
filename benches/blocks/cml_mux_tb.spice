CML 2:1 mux on the corrected 1 GHz clock, PRBS7 at 2 Gb/s
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/dcc.spice
.include ../../analog/clk_cml.spice
.include ../../analog/cml_mux2.spice
.include ../../analog/ap_stage.spice
.include ../../analog/delay_core.spice
.include ../../analog/tune_dac.spice
.include ../../analog/bias.spice

* data transition phase after each clock edge, corrector code, and the delay loop code where two
* stages give 500 ps
* The lanes from mux4to2 change 80 to 190 ps after the bench clock edge in the whole lane, so the
* phase sits there.
.param phase=130p code=15
.param half=0
.param dll_code=40 dll_half=1

* supplies, one for each block
vvdd_dcc vdd_dcc 0 {vdd}
vvdd_clk vdd_clk 0 {vdd}
vvdd_mux vdd_mux 0 {vdd}
vvdd_src vdd_src 0 {vdd}
vvdd_line vdd_line 0 {vdd}
vvdd_bias vdd_bias 0 {vdd}
vvss vss 0 0

* bias block from the 100 uA reference, unused outputs into diode loads
iref vdd_bias iref 100u
xbias iref ib_clk ib_mux ib_core ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult
+ ib_dcc vcm vdd_bias vss bias
xload_ib_pre ib_pre ib_pre vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_main ib_main ib_main vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_post ib_post ib_post vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_drv ib_drv ib_drv vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_ref ib_ref ib_ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_mult ib_mult ib_mult vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tuning DAC at the delay loop's code, for the line and the corrector
vdll0 dll0 vss {vdd*(floor(dll_code/1)-2*floor(dll_code/2))}
vdll1 dll1 vss {vdd*(floor(dll_code/2)-2*floor(dll_code/4))}
vdll2 dll2 vss {vdd*(floor(dll_code/4)-2*floor(dll_code/8))}
vdll3 dll3 vss {vdd*(floor(dll_code/8)-2*floor(dll_code/16))}
vdll4 dll4 vss {vdd*(floor(dll_code/16)-2*floor(dll_code/32))}
vdll5 dll5 vss {vdd*(floor(dll_code/32)-2*floor(dll_code/64))}
vdll_half dll_half vss {vdd*dll_half}
xdac dll0 dll1 dll2 dll3 dll4 dll5 dll_half vcm vtune ib_dac vdd_bias vss tune_dac

* 1 GHz clock behind 50 ohm
vclk clk_src vss pulse(0 {vdd} 0 50p 50p 450p 1n)
rclk clk_src clk1g 50

* corrector code, binary CMOS levels
vcode0 code0 vss {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 vss {vdd*(floor(code/16)-2*floor(code/32))}
vhalf half vss {vdd*half}
xdcc clk1g code0 code1 code2 code3 code4 half vss vss vdd_dcc vss vtune ib_dcc ck1g vdd_dcc vss dcc $ bank code 4
cw_ck1g ck1g vss 10f $ estimated wire load

xclk ck1g ck1gp ck1gn ib_clk vdd_clk vss clk_cml
xmux lane0 lane1 ck1gp ck1gn outp outn ib_mux vdd_mux vss cml_mux2

* PRBS7 lanes from inverters, d0 carries the even bits
vd0 src0 vss pwl(
+ 0 0 3.97n 0 4.03n {vdd} 9.97n {vdd} 10.03n 0 10.97n 0 11.03n {vdd} 15.97n {vdd} 16.03n 0
+ 17.97n 0 18.03n {vdd} 21.97n {vdd} 22.03n 0 22.97n 0 23.03n {vdd} 23.97n {vdd} 24.03n 0
+ 24.97n 0 25.03n {vdd} 27.97n {vdd} 28.03n 0 31.97n 0 32.03n {vdd} 33.97n {vdd} 34.03n 0
+ 34.97n 0 35.03n {vdd} 37.97n {vdd} 38.03n 0 38.97n 0 39.03n {vdd} 39.97n {vdd} 40.03n 0
+ 41.97n 0 42.03n {vdd} 43.97n {vdd} 44.03n 0 46.97n 0 47.03n {vdd} 47.97n {vdd} 48.03n 0
+ 48.97n 0 49.03n {vdd} 49.97n {vdd} 50.03n 0 50.97n 0 51.03n {vdd} 52.97n {vdd} 53.03n 0
+ 57.97n 0 58.03n {vdd} 58.97n {vdd} 59.03n 0 59.97n 0 60.03n {vdd} 63.97n {vdd} 64.03n 0
+ 66.97n 0 67.03n {vdd}) td={phase}
xsrc0n lane0 src0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc0p lane0 src0 vdd_src vdd_src sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_lane0 lane0 vss 10f $ estimated wire load
vd1 src1 vss pwl(
+ 0 0 2.97n 0 3.03n {vdd} 5.97n {vdd} 6.03n 0 6.97n 0 7.03n {vdd} 8.97n {vdd} 9.03n 0
+ 9.97n 0 10.03n {vdd} 11.97n {vdd} 12.03n 0 13.97n 0 14.03n {vdd} 14.97n {vdd} 15.03n 0
+ 16.97n 0 17.03n {vdd} 17.97n {vdd} 18.03n 0 18.97n 0 19.03n {vdd} 19.97n {vdd} 20.03n 0
+ 21.97n 0 22.03n {vdd} 22.97n {vdd} 23.03n 0 26.97n 0 27.03n {vdd} 27.97n {vdd} 28.03n 0
+ 29.97n 0 30.03n {vdd} 32.97n {vdd} 33.03n 0 34.97n 0 35.03n {vdd} 35.97n {vdd} 36.03n 0
+ 36.97n 0 37.03n {vdd} 38.97n {vdd} 39.03n 0 39.97n 0 40.03n {vdd} 40.97n {vdd} 41.03n 0
+ 43.97n 0 44.03n {vdd} 44.97n {vdd} 45.03n 0 47.97n 0 48.03n {vdd} 49.97n {vdd} 50.03n 0
+ 51.97n 0 52.03n {vdd} 53.97n {vdd} 54.03n 0 54.97n 0 55.03n {vdd} 55.97n {vdd} 56.03n 0
+ 56.97n 0 57.03n {vdd} 57.97n {vdd} 58.03n 0 58.97n 0 59.03n {vdd} 59.97n {vdd} 60.03n 0
+ 66.97n 0 67.03n {vdd}) td={phase}
xsrc1n lane1 src1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc1p lane1 src1 vdd_src vdd_src sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_lane1 lane1 vss 10f $ estimated wire load

* delay core as the load, the line at the delay loop's code and the replica idle
* The replica's inputs sit at the reference buffer's level behind its 5 kohm re-bias, and its
* output carries the multiplier port's input pair as gate loads.
vrep_cm rep_cm vss {vdd-0.2}
rrep_inp rep_cm rinp 5k
rrep_inn rep_cm rinn 5k
xrep_routp_load vss routp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrep_routn_load vss routn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcore outp outn t0p t0n t2p t2n t4p t4n rinp rinn routp routn vtune ib_core vdd_line vss delay_core
cw_outp outp vss 10f $ estimated wire load, mux to line
cw_outn outn vss 10f $ estimated wire load, mux to line

* source-stepped operating point
* The line's varactor overflows cosh in the direct and gmin-stepped iterations.
.option noopiter
.option gminsteps=0

.control
set num_threads=1
tran 2p 70n
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
meas tran out_cm_v avg vcm from=8n to=68n
meas tran out_max_v max vod from=8n to=68n
meas tran out_min_v min vod from=8n to=68n
let out_swing_mvppd = (out_max_v - out_min_v) * 1000
print out_swing_mvppd
meas tran dcc_current avg i(vvdd_dcc) from=8n to=68n
let dcc_ma = -dcc_current * 1000
print dcc_ma
meas tran clk_cml_current avg i(vvdd_clk) from=8n to=68n
let clk_cml_ma = -clk_cml_current * 1000
print clk_cml_ma
meas tran cml_mux2_current avg i(vvdd_mux) from=8n to=68n
let cml_mux2_ma = -cml_mux2_current * 1000
print cml_mux2_ma
linearize v(outp) v(outn) v(ck1gp) v(ck1gn) v(ck1g) v(clk1g) v(lane0) v(lane1)
wrdata mux_wave.txt v(outp) v(outn) v(ck1gp) v(ck1gn) v(ck1g) v(clk1g) v(lane0) v(lane1)
.endc
.end
