serializer testbench, logic register to two 1 Gb/s lanes
.include ../../build/corners/tt_025C_1v80.spice
.include ../../build/corners/standard_cells.spice
.include ../../analog/ckbuf.spice
.include ../../analog/mux8to4.spice
.include ../../analog/mux4to2.spice

* clk500 and logic clock delays, for margin sweeps
.param skew500=0 skewlogic=0

* supplies, one meter a block
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vmeter_ck250 vdd vdd_ck250 0
vmeter_ck500 vdd vdd_ck500 0
vmeter_mux8to4 vdd vdd_mux8to4 0
vmeter_mux4to2 vdd vdd_mux4to2 0

* bench clocks behind 50 ohm, 50 % points on whole nanoseconds; the logic register has its own
vclk250 clk250_source 0 PULSE(0 {vdd} 3.975n 50p 50p 1.95n 4n)
vclk500 clk500_source 0 PULSE(0 {vdd} {3.975n+skew500} 50p 50p 0.95n 2n)
vclklogic clklogic_source 0 PULSE(0 {vdd} {3.975n+skewlogic} 50p 50p 1.95n 4n)
rclk250 clk250_source clk250 50
rclk500 clk500_source clk500 50
rclklogic clklogic_source clklogic 50

* ser_data[7:0] behind 50 ohm, words 0x1F35, 0xE0CA, 0x207F, 0x8A18, 0x9A27, 0x5F2B, 0x9238, 0xBDAD
* (0x1F35, its complement, then PRBS7 from all ones), bits 0..7 then 8..15
vdata0 data0_source 0 PWL(
+ 0 0 1.975n 0 2.025n {vdd} 9.975n {vdd} 10.025n 0 17.975n 0
+ 18.025n {vdd} 21.975n {vdd} 22.025n 0 33.975n 0 34.025n {vdd} 37.975n {vdd}
+ 38.025n 0 41.975n 0 42.025n {vdd} 49.975n {vdd} 50.025n 0 57.975n 0
+ 58.025n {vdd})
vdata1 data1_source 0 PWL(
+ 0 0 5.975n 0 6.025n {vdd} 13.975n {vdd} 14.025n 0 17.975n 0
+ 18.025n {vdd} 21.975n {vdd} 22.025n 0 29.975n 0 30.025n {vdd} 49.975n {vdd}
+ 50.025n 0 53.975n 0 54.025n {vdd} 57.975n {vdd} 58.025n 0)
vdata2 data2_source 0 PWL(
+ 0 0 1.975n 0 2.025n {vdd} 9.975n {vdd} 10.025n 0 17.975n 0
+ 18.025n {vdd} 21.975n {vdd} 22.025n 0 33.975n 0 34.025n {vdd} 37.975n {vdd}
+ 38.025n 0 45.975n 0 46.025n {vdd} 49.975n {vdd} 50.025n 0 57.975n 0
+ 58.025n {vdd})
vdata3 data3_source 0 PWL(
+ 0 0 5.975n 0 6.025n {vdd} 13.975n {vdd} 14.025n 0 17.975n 0
+ 18.025n {vdd} 21.975n {vdd} 22.025n 0 25.975n 0 26.025n {vdd} 33.975n {vdd}
+ 34.025n 0 37.975n 0 38.025n {vdd} 53.975n {vdd} 54.025n 0 57.975n 0
+ 58.025n {vdd})
vdata4 data4_source 0 PWL(
+ 0 0 1.975n 0 2.025n {vdd} 9.975n {vdd} 10.025n 0 17.975n 0
+ 18.025n {vdd} 21.975n {vdd} 22.025n 0 25.975n 0 26.025n {vdd} 29.975n {vdd}
+ 30.025n 0 37.975n 0 38.025n {vdd} 41.975n {vdd} 42.025n 0 45.975n 0
+ 46.025n {vdd} 57.975n {vdd} 58.025n 0 61.975n 0 62.025n {vdd})
vdata5 data5_source 0 PWL(
+ 0 0 1.975n 0 2.025n {vdd} 5.975n {vdd} 6.025n 0 13.975n 0
+ 14.025n {vdd} 25.975n {vdd} 26.025n 0 33.975n 0 34.025n {vdd} 37.975n {vdd}
+ 38.025n 0 41.975n 0 42.025n {vdd} 45.975n {vdd} 46.025n 0 49.975n 0
+ 50.025n {vdd} 53.975n {vdd} 54.025n 0 57.975n 0 58.025n {vdd})
vdata6 data6_source 0 PWL(
+ 0 0 9.975n 0 10.025n {vdd} 21.975n {vdd} 22.025n 0 45.975n 0
+ 46.025n {vdd} 49.975n {vdd} 50.025n 0)
vdata7 data7_source 0 PWL(
+ 0 0 9.975n 0 10.025n {vdd} 17.975n {vdd} 18.025n 0 29.975n 0
+ 30.025n {vdd} 33.975n {vdd} 34.025n 0 37.975n 0 38.025n {vdd} 41.975n {vdd}
+ 42.025n 0 53.975n 0 54.025n {vdd})
rdata0 data0_source data0 50
rdata1 data1_source data1 50
rdata2 data2_source data2 50
rdata3 data3_source data3 50
rdata4 data4_source data4 50
rdata5 data5_source data5 50
rdata6 data6_source data6 50
rdata7 data7_source data7 50

* logic output register
xregister0 clklogic data0 0 0 vdd_logic vdd_logic ser0 sky130_fd_sc_hd__dfxtp_1
xregister1 clklogic data1 0 0 vdd_logic vdd_logic ser1 sky130_fd_sc_hd__dfxtp_1
xregister2 clklogic data2 0 0 vdd_logic vdd_logic ser2 sky130_fd_sc_hd__dfxtp_1
xregister3 clklogic data3 0 0 vdd_logic vdd_logic ser3 sky130_fd_sc_hd__dfxtp_1
xregister4 clklogic data4 0 0 vdd_logic vdd_logic ser4 sky130_fd_sc_hd__dfxtp_1
xregister5 clklogic data5 0 0 vdd_logic vdd_logic ser5 sky130_fd_sc_hd__dfxtp_1
xregister6 clklogic data6 0 0 vdd_logic vdd_logic ser6 sky130_fd_sc_hd__dfxtp_1
xregister7 clklogic data7 0 0 vdd_logic vdd_logic ser7 sky130_fd_sc_hd__dfxtp_1

* clock buffers
xck250 clk250 ck250p ck250n vdd_ck250 0 ckbuf
xck500 clk500 ck500p ck500n vdd_ck500 0 ckbuf

* serializer
xmux8to4 ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ck250p ck250n m0 m1 m2 m3 vdd_mux8to4 0 mux8to4
xmux4to2 m0 m1 m2 m3 ck500p ck500n q0 q1 vdd_mux4to2 0 mux4to2

* estimated wire load between blocks
cw_ser0 ser0 0 20f
cw_ser1 ser1 0 20f
cw_ser2 ser2 0 20f
cw_ser3 ser3 0 20f
cw_ser4 ser4 0 20f
cw_ser5 ser5 0 20f
cw_ser6 ser6 0 20f
cw_ser7 ser7 0 20f
cw_ck250p ck250p 0 10f
cw_ck250n ck250n 0 10f
cw_ck500p ck500p 0 10f
cw_ck500n ck500n 0 10f
cw_m0 m0 0 10f
cw_m1 m1 0 10f
cw_m2 m2 0 10f
cw_m3 m3 0 10f

* CML mux input, wire included
cload_q0 q0 0 20f
cload_q1 q1 0 20f

.control
set num_threads=1
tran 5p 74n
meas tran i_ck250 avg i(vmeter_ck250) from=20n to=68n
meas tran i_ck500 avg i(vmeter_ck500) from=20n to=68n
meas tran i_mux8to4 avg i(vmeter_mux8to4) from=20n to=68n
meas tran i_mux4to2 avg i(vmeter_mux4to2) from=20n to=68n
let i_total_ma = (i_ck250 + i_ck500 + i_mux8to4 + i_mux4to2) * 1000
print i_total_ma
set wr_singlescale
set wr_vecnames
wrdata serializer_tb.txt v(clk250_source) v(clk500_source) v(clk250) v(clk500) v(clklogic) v(ck250p) v(ck250n) v(ck500p) v(ck500n) v(data0_source) v(data1_source) v(data2_source) v(data3_source) v(data4_source) v(data5_source) v(data6_source) v(data7_source) v(ser0) v(ser1) v(ser2) v(ser3) v(ser4) v(ser5) v(ser6) v(ser7) v(m0) v(m1) v(m2) v(m3) v(q0) v(q1) v(xmux8to4.first0) v(xmux8to4.early0) v(xmux8to4.second0) v(xmux8to4.first1) v(xmux8to4.early1) v(xmux8to4.second1) v(xmux8to4.first2) v(xmux8to4.early2) v(xmux8to4.second2) v(xmux8to4.first3) v(xmux8to4.early3) v(xmux8to4.second3) v(xmux4to2.first0) v(xmux4to2.early0) v(xmux4to2.second0) v(xmux4to2.first1) v(xmux4to2.early1) v(xmux4to2.second1)
.endc
.end
