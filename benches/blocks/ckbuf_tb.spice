clock buffer testbench, each instance loaded by its own mux
.include ../../build/corners/tt_025C_1v80.spice
.include ../../analog/ckbuf.spice
.include ../../analog/mux8to4.spice
.include ../../analog/mux4to2.spice

vsupply vdd 0 {vdd}

* bench clocks behind 50 ohm
vclk250 clk250_source 0 PULSE(0 {vdd} 3.975n 50p 50p 1.95n 4n)
vclk500 clk500_source 0 PULSE(0 {vdd} 3.975n 50p 50p 0.95n 2n)
rclk250 clk250_source clk250 50
rclk500 clk500_source clk500 50

xck250 clk250 ck250p ck250n vdd 0 ckbuf
xck500 clk500 ck500p ck500n vdd 0 ckbuf

* mux loads, data held at alternate levels
xmux8to4 vdd 0 vdd 0 0 vdd 0 vdd ck250p ck250n m0 m1 m2 m3 vdd 0 mux8to4
xmux4to2 m0 m1 m2 m3 ck500p ck500n q0 q1 vdd 0 mux4to2

* estimated wire load between blocks
cw_ck250p ck250p 0 10f
cw_ck250n ck250n 0 10f
cw_ck500p ck500p 0 10f
cw_ck500n ck500n 0 10f
cw_m0 m0 0 10f
cw_m1 m1 0 10f
cw_m2 m2 0 10f
cw_m3 m3 0 10f
cload_q0 q0 0 20f
cload_q1 q1 0 20f

.control
set num_threads=1
tran 2p 16n
let half = vdd / 2
foreach clock 250 500
  meas tran t_src_rise when v(clk{$clock}_source)=half rise=3
  meas tran t_src_fall when v(clk{$clock}_source)=half fall=3
  meas tran t_p_rise when v(ck{$clock}p)=half rise=3
  meas tran t_n_fall when v(ck{$clock}n)=half fall=3
  meas tran t_p_fall when v(ck{$clock}p)=half fall=3
  meas tran t_n_rise when v(ck{$clock}n)=half rise=3
  let delay_p_rise_ps = (t_p_rise - t_src_rise) * 1e12
  let delay_n_fall_ps = (t_n_fall - t_src_rise) * 1e12
  let delay_p_fall_ps = (t_p_fall - t_src_fall) * 1e12
  let delay_n_rise_ps = (t_n_rise - t_src_fall) * 1e12
  let skew_at_rise_ps = delay_p_rise_ps - delay_n_fall_ps
  let skew_at_fall_ps = delay_p_fall_ps - delay_n_rise_ps
  echo "ck$clock"
  print delay_p_rise_ps delay_n_fall_ps delay_p_fall_ps delay_n_rise_ps skew_at_rise_ps skew_at_fall_ps
end
meas tran i_supply avg i(vsupply) from=4n to=12n
.endc
.end
