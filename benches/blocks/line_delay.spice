* delay line: two-stage delay and four-stage flatness against the tuning code
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/ap_stage.spice
.include ../../analog/delay_line.spice
.include ../../analog/tune_dac.spice
.include ../../analog/bias.spice

.param code=0
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)}

* supplies, one a block for the current figures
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

* code, static CMOS levels
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
vc5 c5 0 {b5*vdd}
vhalf chalf 0 0

* blocks
xbias iref ib_clk ib_mux ib_line ib_pre ib_main ib_post ib_drv ib_dac vcm vdd_bias 0 bias
xdac c0 c1 c2 c3 c4 c5 chalf vcm vtune ib_dac vdd_dac 0 tune_dac
xline inp inn t0p t0n t2p t2n t4p t4n vtune ib_line vdd_line 0 delay_line

* input at the CML mux's common mode, 50 ohm source
vinp srcp 0 dc {vdd-0.2} ac 0.5
vinn srcn 0 dc {vdd-0.2} ac -0.5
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
set width=200
op
echo "vcm = $&v(vcm)"
echo "vtune_code0 = $&v(vtune)"
echo "t0_cm = $&v(t0p)"
echo "t2_cm = $&v(t2p)"
echo "t4_cm = $&v(t4p)"
echo "pair_source = $&v(xline.xs3.srcp)"
let ib_line_ua = 1e6*@m.xbias.xmoline.msky130_fd_pr__pfet_01v8[id]
let i_line_ma = -1e3*i(vline)
let i_dac_ma = -1e3*i(vdac)
let i_bias_ma = -1e3*i(vbias)
echo "ib_line_ua = $&ib_line_ua"
echo "i_line_ma = $&i_line_ma"
echo "i_dac_ma = $&i_dac_ma"
echo "i_bias_ma = $&i_bias_ma"
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $n
  reset
  op
  let vt = v(vtune)
  let vdiff = v(vtune) - v(vcm)
  echo "code $n vtune $&vt vtune_minus_vcm $&vdiff"
  ac lin 20 50e6 1e9
  let g4 = db((v(t4p)-v(t4n))/(v(t0p)-v(t0n)))
  let flat = vecmax(g4) - vecmin(g4)
  let h2 = (v(t2p)-v(t2n))/(v(t0p)-v(t0n))
  let d2 = -cph(h2)/(2*pi*frequency)*1e12
  let dly = d2[9]
  echo "code $n delay_two_stage_ps $&dly flatness_db $&flat"
end
.endc
.end
