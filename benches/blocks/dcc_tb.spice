Duty corrector, high time of the corrected clock against code
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/dcc.spice
.include ../../analog/clk_cml.spice

.param code=0
.param half=0
* tuning voltage at the delay loop's lock, from the tune_dac at the code where two stages give 500 ps
.param vtune_lock=1.244

* supplies
vvdd_dcc vdd_dcc 0 {vdd}
vvdd_clk vdd_clk 0 {vdd}
vvss vss 0 0

* 1 GHz clock behind 50 ohm, 50 % duty
vclk clk_src vss pulse(0 {vdd} 0 50p 50p 450p 1n)
rclk clk_src clk1g 50

* corrector code, binary CMOS levels
vcode0 code0 vss {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 vss {vdd*(floor(code/16)-2*floor(code/32))}

vhalf half vss {vdd*half}

* tuning voltage behind the DAC's span resistor, and the corrector's bias reference
vvtune vtune_src vss {vtune_lock}
xrvtune vtune_src vtune vss sky130_fd_pr__res_high_po w=1 l=2.12
idcc vdd_dcc ib_dcc 100u

xdcc clk1g code0 code1 code2 code3 code4 half vtune ib_dcc ck1g vdd_dcc vss dcc
cw_ck1g ck1g vss 10f $ estimated wire load

* CML clock buffer and the mux clock load
iclk vdd_clk ib_clk 100u
xclk ck1g ck1gp ck1gn ib_clk vdd_clk vss clk_cml
cload_p ck1gp vss 60f
cload_n ck1gn vss 60f

.control
set num_threads=1
let high = vector(32)
let cml_high = vector(32)
let rise = vector(32)
let current = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  tran 5p 4n
  let vck = v(ck1g) / v(vdd_dcc)
  let vod = v(ck1gp) - v(ck1gn)
  meas tran tr when vck=0.5 rise=3
  meas tran tf when vck=0.5 fall=3
  meas tran cr when vod=0 rise=3
  meas tran cf when vod=0 fall=3
  meas tran idd avg i(vvdd_dcc) from=2n to=4n
  let high[k] = (tf - tr) * 1e12
  let cml_high[k] = (cf - cr) * 1e12
  let rise[k] = (tr - 2n) * 1e12
  let current[k] = -idd * 1000
  let hk = high[k]
  let ck = cml_high[k]
  let rk = rise[k]
  let ik = current[k]
  echo code $&k high_ps $&hk cml_high_ps $&ck rise_delay_ps $&rk dcc_ma $&ik
  let k = k + 1
end

* figures over the 31 steps
let step = high[1,31] - high[0,30]
let dcc_step_max_ps = vecmax(step)
let dcc_step_min_ps = vecmin(step)
let dcc_range_ps = high[31] - high[0]
let dcc_mid_offset_ps = (high[15] + high[16]) / 2 - 500
let dcc_rise_shift_ps = rise[31] - rise[0]
let dcc_ma = current[15]
print dcc_step_max_ps dcc_step_min_ps dcc_range_ps dcc_mid_offset_ps dcc_rise_shift_ps dcc_ma
.endc
.end
