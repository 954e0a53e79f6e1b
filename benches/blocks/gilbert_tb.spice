Gilbert multiplier: zero against quadrature, slope, chop and filter settling
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/gilbert.spice
.include ../../analog/cmp_mux.spice
.include ../../analog/strongarm.spice

.param lag=90

* supply and multiplier bias
vvdd vdd 0 {vdd}
ibias vdd ib_mult 100u

* reference and replica output as the loop sees them, 500 MHz behind 50 ohm
* Amplitudes and common modes are those at the replica's input and ahead of its tap follower in the
* loop at typical.
vap sap 0 sin(1.59 0.0625 500meg 0 0 0)
van san 0 sin(1.59 -0.0625 500meg 0 0 0)
vbp sbp 0 sin(1.45 0.04 500meg 0 0 {-lag})
vbn sbn 0 sin(1.45 -0.04 500meg 0 0 {-lag})
rap sap ap 50
ran san an 50
rbp sbp rin_p 50
rbn sbn rin_n 50

* replica's tap follower in front of port b, as in the loop
xfbp vdd rin_p bp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbn vdd rin_n bn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsfp bp follower_bias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3
xsfn bn follower_bias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3
xdf follower_bias follower_bias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
ifollower vdd follower_bias 100u
cw_bp bp 0 25f
cw_bn bn 0 25f

* chop from the logic, phase 1 from 80 ns
vchop chop_src 0 pwl(0 0 80n 0 80.05n {vdd})
rchop chop_src chop 50

xmult ap an bp bn chop dllp dlln ib_mult vdd 0 gilbert

* the select and comparator as the loop loads the multiplier, strobe held low
xselect dllp dlln dccp dccn 0 0 0 cmpp cmpn vdd 0 cmp_mux
rdccp dccp vcm_dcc 1k
rdccn dccn vcm_dcc 1k
vdcc vcm_dcc 0 1.0
xcmp cmpp cmpn 0 0 0 0 0 0 q vdd 0 strongarm
cw_dllp dllp 0 20f
cw_dlln dlln 0 20f

.control
set num_threads=1
op
let output_cm = v(dllp)
echo output_cm = $&output_cm

* chopped signal and path offset at 80, 90 and 100 degrees
foreach lag 80 90 100
  alterparam lag = $lag
  reset
  tran 50p 160n
  let vin = v(cmpp) - v(cmpn)
  meas tran v0 avg vin from=72n to=78n
  meas tran v1 avg vin from=152n to=158n
  meas tran y30 avg vin from=109n to=111n
  let chopped = (v0 - v1) / 2
  let path = (v0 + v1) / 2
  let share = (y30 - v1) / (v0 - v1)
  set s$lag = $&chopped
  set p$lag = $&path
  set r$lag = $&share
end

* zero, slope and the chop settling at 80 degrees
let slope_mv_per_deg = ($s80 - $s100) / 20 * 1000
let zero_deg = 80 + 20 * $s80 / ($s80 - $s100)
let zero_error_ps = (zero_deg - 90) * 2000 / 360
let path_offset_mv = $p90 * 1000
let settle_ns = 30 / ln(1 / $r80)
echo slope_mv_per_deg = $&slope_mv_per_deg
echo zero_deg = $&zero_deg
echo zero_error_ps = $&zero_error_ps
echo path_offset_mv = $&path_offset_mv
echo settle_ns = $&settle_ns
.endc
.end
