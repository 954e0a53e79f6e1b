Duty sense, DC output against duty, ripple and settling
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/clk_cml.spice
.include ../../analog/duty_sense.spice

.param high_ps=450

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* 1 GHz clock behind 50 ohm, high time at half supply
vclk clk_src vss pulse(0 {vdd} 0 50p 50p {(high_ps-50)*1e-12} 1n)
rclk clk_src clk1g 50

* CML clock buffer and the mux clock load
iclk vdd ib_clk 100u
xclk clk1g ck1gp ck1gn ib_clk vdd vss clk_cml
cw_ck1gp ck1gp vss 60f
cw_ck1gn ck1gn vss 60f

xsense ck1gp ck1gn outp outn vdd vss duty_sense

* comparator input load, a transmission gate into an input pair gate
xtgp_n outp vdd cmpp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp_p outp vss cmpp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgn_n outn vdd cmpn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgn_p outn vss cmpn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp vss cmpp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn vss cmpn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* step response, 10 mV differential from a 375 ohm source at 10 ns
vstep_p stepp_src vss pwl(0 1.0 10n 1.0 10.05n 1.005)
vstep_n stepn_src vss pwl(0 1.0 10n 1.0 10.05n 0.995)
xrs_p stepp_src stepp vss sky130_fd_pr__res_high_po w=2.85 l=2.03
xrs_n stepn_src stepn vss sky130_fd_pr__res_high_po w=2.85 l=2.03
xsense_step stepp stepn step_outp step_outn vdd vss duty_sense

.control
set num_threads=1
let highs = vector(3)
let highs[0] = 450
let highs[1] = 500
let highs[2] = 550
let dc = vector(3)
let k = 0
while k < 3
  let hk = highs[k]
  alterparam high_ps = $&hk
  reset
  tran 5p 200n 0 5p
  let vout = v(outp) - v(outn)
  let vstep = v(step_outp) - v(step_outn)
  meas tran dc_mv avg vout from=190n to=200n
  meas tran hi_mv max vout from=190n to=200n
  meas tran lo_mv min vout from=190n to=200n
  * strobe 0.4 ns after a rising edge of the bench clock, near the logic flop's clock to output
  meas tran at_strobe find vout at=199.4n
  meas tran cm avg v(outp) from=190n to=200n
  meas tran final find vstep at=200n
  let dc[k] = dc_mv * 1000
  let dck = dc[k]
  let ripple_pp_mv = (hi_mv - lo_mv) * 1000
  let ripple_strobe_mv = (at_strobe - dc_mv) * 1000
  let cm_v = cm
  echo high_ps $&hk dc_mv $&dck ripple_pp_mv $&ripple_pp_mv ripple_strobe_mv $&ripple_strobe_mv cm_v $&cm_v
  if k = 0
    let vnorm = vstep / final
    meas tran settle_1pct when vnorm=0.99 rise=1
    let settle_ns = (settle_1pct - 10n) * 1e9
    let step_final_mv = final * 1000
    echo settle_ns $&settle_ns step_final_mv $&step_final_mv
  end
  let k = k + 1
end

* sensitivity in mV a picosecond of even/odd UI mismatch, which is twice the high-time change
* It is negative, because the output rises when the high time is short.
let sense_mv_per_ps = (dc[2] - dc[0]) / (2 * 100)
print sense_mv_per_ps
.endc
.end
