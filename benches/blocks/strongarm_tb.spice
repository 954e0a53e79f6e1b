StrongARM comparator, threshold at every trim code, the trim half step and decision time over the common mode
.include ../../build/corners/tt_025C_1v80.spice
.include ../../build/corners/standard_cells.spice
.include ../../analog/strongarm.spice

.param common=1.0

* supplies
vvdd vdd 0 {vdd}
vvdd_logic vdd_logic 0 {vdd}
vvss vss 0 0

* inputs behind a filter section of 10 kohm and 1 pF
vinp inp_src vss dc {common} pwl(0 {common} 1 {common})
vinn inn_src vss dc {common} pwl(0 {common} 1 {common})
xrp inp_src inp vss sky130_fd_pr__res_high_po w=1 l=30
xrn inn_src inn vss sky130_fd_pr__res_high_po w=1 l=30
xcp inp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn inn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* trim, CMOS levels
vtrim0 trim0 vss 0
vtrim1 trim1 vss 0
vtrim2 trim2 vss 0
vtrim3 trim3 vss 0
vtrim4 trim4 vss 0
vtrim_half trim_half vss 0

* strobe behind 50 ohm, 8 ns high, as often as the logic strobes
vclk clk_src vss pulse(0 {vdd} 2n 50p 50p 7.95n 112n)
rclk clk_src clk 50

xcmp inp inn clk trim0 trim1 trim2 trim3 trim4 trim_half q vdd vss strongarm
cw_q q vss 10f

* synchroniser flop of the logic as the load
xsync vss q vss vss vdd_logic vdd_logic q_sync sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
let vhigh = @vvdd[dc]
let vmid = vhigh / 2
let common = 1.0
let threshold = vector(32)
let threshold_half = vector(3)
let half_codes = vector(3)
let half_codes[0] = 0
let half_codes[1] = 16
let half_codes[2] = 31
let j = 0
let lo = 0
let hi = 0
let mid = 0
let vp = 0
let vn = 0
let n = 0
let k = 0
let code = 0
let bit = 0
let level = 0
let span = 0
let centre = 0
let steps = 0
let b = 0
let rest = 0
let edge = 0
let offset_mv = 0
let levels = vector(6)
let levels[0] = 0.8
let levels[1] = 0.9
let levels[2] = 1.0
let levels[3] = 1.2
let levels[4] = 1.4
let levels[5] = 1.5
let decision_ns_max = 0
let m = 0
let vp_low = 0
let vn_low = 0

* threshold at every trim code, from -16 up
while k < 32
  let code = k - 16
  let b = 0
  let rest = k + 16
  while b < 5
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = bit * vhigh
    alter vtrim$&b dc = $&level
    let b = b + 1
  end
  if k = 0
    let centre = 0
    let span = 12m
    let steps = 13
  else
    let centre = threshold[k - 1] + 0.5m
    let span = 0.5m
    let steps = 8
  end
  let lo = centre - span
  let hi = centre + span
  let n = 0
  while n < steps
    let mid = (lo + hi) / 2
    let vp = common + mid / 2
    let vn = common - mid / 2
    alter vinp pwl = [ 0 $&vp 1 $&vp ]
    alter vinn pwl = [ 0 $&vn 1 $&vn ]
    tran 50p 10.2n
    meas tran qv find v(q) at=10n
    if qv > vmid
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let threshold[k] = (lo + hi) / 2
  let edge = abs(threshold[k] - centre) - span + 2 * span / 2 ^ steps
  if edge > 0
    echo threshold at trim $&code lies at the edge of its search
  end
  let offset_mv = -threshold[k] * 1000
  echo trim $&code offset_mv $&offset_mv
  let k = k + 1
end

* code steps: a higher code lowers the offset, so each step is the threshold's rise
let trim_steps = threshold[1,31] - threshold[0,30]
let trim_step_max_mv = vecmax(trim_steps) * 1000
let trim_step_min_mv = vecmin(trim_steps) * 1000
let trim_step_mean_mv = (threshold[31] - threshold[0]) / 31 * 1000
let trim_low_mv = -threshold[0] * 1000
let trim_high_mv = -threshold[31] * 1000
print trim_step_max_mv trim_step_min_mv trim_step_mean_mv trim_low_mv trim_high_mv

* half step at trims -16, 0 and 15: the threshold's rise when trim_half is set
alter vtrim_half dc = $&vhigh
while j < 3
  let k = half_codes[j]
  let code = k - 16
  let b = 0
  let rest = k + 16
  while b < 5
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = bit * vhigh
    alter vtrim$&b dc = $&level
    let b = b + 1
  end
  let centre = threshold[k] + 0.25m
  let span = 0.25m
  let steps = 7
  let lo = centre - span
  let hi = centre + span
  let n = 0
  while n < steps
    let mid = (lo + hi) / 2
    let vp = common + mid / 2
    let vn = common - mid / 2
    alter vinp pwl = [ 0 $&vp 1 $&vp ]
    alter vinn pwl = [ 0 $&vn 1 $&vn ]
    tran 50p 10.2n
    meas tran qv find v(q) at=10n
    if qv > vmid
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let threshold_half[j] = (lo + hi) / 2
  let edge = abs(threshold_half[j] - centre) - span + 2 * span / 2 ^ steps
  if edge > 0
    echo half-step threshold at trim $&code lies at the edge of its search
  end
  let half_mv = (threshold_half[j] - threshold[k]) * 1000
  echo trim $&code half_step_mv $&half_mv
  let j = j + 1
end
let half_low_mv = (threshold_half[0] - threshold[0]) * 1000
let half_zero_mv = (threshold_half[1] - threshold[16]) * 1000
let half_high_mv = (threshold_half[2] - threshold[31]) * 1000
print half_low_mv half_zero_mv half_high_mv
alter vtrim_half dc = 0

* decision time at trim zero for 1 mV beyond the threshold, q set opposite by the strobe before,
* the input stepped 100 ns ahead of its strobe
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
while m < 6
  let common = levels[m]
  let vp = common + threshold[16] / 2 + 0.5m
  let vn = common - threshold[16] / 2 - 0.5m
  let vp_low = common + threshold[16] / 2 - 0.5m
  let vn_low = common - threshold[16] / 2 + 0.5m
  alter vinp pwl = [ 0 $&vp_low 12n $&vp_low 12.1n $&vp 124n $&vp 124.1n $&vp_low 1 $&vp_low ]
  alter vinn pwl = [ 0 $&vn_low 12n $&vn_low 12.1n $&vn 124n $&vn 124.1n $&vn_low 1 $&vn_low ]
  tran 20p 236n
  meas tran t_clk2 when v(clk)=vmid rise=2
  meas tran t_rise when v(q)=vmid rise=1 from=113n
  meas tran t_clk3 when v(clk)=vmid rise=3
  meas tran t_fall when v(q)=vmid fall=1 from=225n
  meas tran q_held find v(q) at=224n
  meas tran q_after find v(q) at=235n
  meas tran idd avg i(vvdd) from=2n to=226n
  let rise_ns = (t_rise - t_clk2) * 1e9
  let fall_ns = (t_fall - t_clk3) * 1e9
  let current_ua = -idd * 1e6
  echo common $&common rise_ns $&rise_ns fall_ns $&fall_ns q_held $&q_held q_after $&q_after current_ua $&current_ua
  if rise_ns > decision_ns_max
    let decision_ns_max = rise_ns
  end
  if fall_ns > decision_ns_max
    let decision_ns_max = fall_ns
  end
  let m = m + 1
end
print decision_ns_max
.endc
.end
