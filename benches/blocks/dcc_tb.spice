Duty corrector, high time of the corrected clock against code, 45 % input
* Run it beside a .spiceinit with signoff's settings (set ngbehavior=hsa), because the corrector
* reads a different step without them.
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/dcc.spice
.include ../../analog/clk_cml.spice
.include ../../analog/cml_mux2.spice
.include ../../analog/duty_sense.spice
.include ../../analog/tune_dac.spice
.include ../../analog/bias.spice

* delay loop code where two stages give 500 ps, from the line's design bench
.param dll_code=40 dll_half=1
.param code=0 half=0

* supplies and the 100 uA reference
vvdd vdd 0 {vdd}
vvdd_dcc vdd_dcc 0 {vdd}
iref vdd iref 100u
xbias iref ib_clk ib_mux ib_core ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult
+ ib_dcc vcm vdd 0 bias
xload_ib_core ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_pre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_main ib_main ib_main 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_post ib_post ib_post 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_drv ib_drv ib_drv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_ref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ib_mult ib_mult ib_mult 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tuning DAC at the delay loop's code
vdll0 dll0 0 {vdd*(floor(dll_code/1)-2*floor(dll_code/2))}
vdll1 dll1 0 {vdd*(floor(dll_code/2)-2*floor(dll_code/4))}
vdll2 dll2 0 {vdd*(floor(dll_code/4)-2*floor(dll_code/8))}
vdll3 dll3 0 {vdd*(floor(dll_code/8)-2*floor(dll_code/16))}
vdll4 dll4 0 {vdd*(floor(dll_code/16)-2*floor(dll_code/32))}
vdll5 dll5 0 {vdd*(floor(dll_code/32)-2*floor(dll_code/64))}
vdll_half dll_half 0 {vdd*dll_half}
xdac dll0 dll1 dll2 dll3 dll4 dll5 dll_half vcm vtune ib_dac vdd 0 tune_dac

* 1 GHz clock behind 50 ohm, 450 ps between half-supply crossings
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 400p 1n)
rclk clk_src clk1g 50

* corrector code and half step, static from the logic behind 50 ohm
vcode0 code0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
rcode0 code0_src code0 50
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 code1_src code1 50
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rcode2 code2_src code2 50
vcode3 code3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
rcode3 code3_src code3 50
vcode4 code4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode4 code4_src code4 50
vhalf half_src 0 {vdd*half}
rhalf half_src half 50

* offset bank at its reset code 4
xdcc clk1g code0 code1 code2 code3 code4 half 0 0 vdd 0 vtune ib_dcc ck1g vdd_dcc 0 dcc
cw_ck1g ck1g 0 10f

* CML clock buffer, the CML mux and the duty sense as its loads
xclk ck1g ck1gp ck1gn ib_clk vdd 0 clk_cml
rd0 d0 vdd 50
rd1 d1 0 50
xmux2 d0 d1 ck1gp ck1gn serp sern ib_mux vdd 0 cml_mux2
cw_serp serp 0 30f
cw_sern sern 0 30f
xsense ck1gp ck1gn sensep sensen vdd 0 duty_sense

.control
set num_threads=1
option noopiter
option gminsteps=0
let high = vector(33)
let current = vector(33)

* Each code runs from its own operating point. The corrector settles over tens of ns after a code
* change, longer than a short hold allows, so codes are not stepped inside one run.
* Entry 32 is code 15 with the half step.
let k = 0
while k < 33
  if k < 32
    alterparam code = $&k
    alterparam half = 0
  else
    alterparam code = 15
    alterparam half = 1
  end
  reset
  tran 5p 3.2n 0 5p
  let vck = v(ck1g) / v(vdd_dcc)
  meas tran tr when vck=0.5 rise=1 td=1.3n
  meas tran tf when vck=0.5 fall=1 td=$&tr
  meas tran idd avg i(vvdd_dcc) from=2n to=3n
  let high[k] = (tf - tr) * 1e12
  let current[k] = -idd * 1000
  let hv = high[k]
  let iv = current[k]
  echo entry $&k high_ps $&hv dcc_ma $&iv
  let k = k + 1
end

* figures over the 31 steps, and the mid code 15 and a half against the 450 ps input
let step = high[1,31] - high[0,30]
let dcc_step_max_ps = vecmax(step)
let dcc_step_min_ps = vecmin(step)
let dcc_range_ps = high[31] - high[0]
let dcc_mid_offset_ps = high[32] - 450
let dcc_half_share = (high[32] - high[15]) / (high[16] - high[15])
let dcc_ma = current[16]
print dcc_step_max_ps dcc_step_min_ps dcc_range_ps dcc_mid_offset_ps dcc_half_share dcc_ma
.endc
.end
