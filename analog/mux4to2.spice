* Two CMOS 2:1 latch muxes on clk500
.subckt mux4to2 d0 d1 d2 d3 ck ckb q0 q1 vdd vss

* Both bits of a lane are captured on the falling edge, which should sit in the middle of the
* input bit. The second bit is held for another half period by a retiming latch, so neither
* select input moves while its select is open. The retiming latch opens on the falling edge
* that closes the second select, and its output moves only about 70 ps after that edge at
* ff_n40C_1v89, so it must not be made faster than the select.

* Local subcircuits carry the block name because sign-off moves them to the top level of
* its netlist, where ngspice keeps only the first of two subcircuits with one name.

* static latch, open while en is high
.subckt mux4to2_latch d q en enb vdd vss
* input stage, stacked, so wider than the inverter
xin_pd in_p d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_pc store enb in_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_nc store en in_n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xin_nd in_n d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* storage inverter, light fan-out
xout_p q store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_n q store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked keeper, minimum size
xkeep_pd keep_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pc store en keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_nc store enb keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_nd keep_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mux4to2_latch

* clocked 2:1 select and output inverter
.subckt mux4to2_select first second q ck ckb vdd vss
* first while ck is low, twice the latch stage for the output gate
xfirst_pd first_p first vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst_pc selected ck first_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst_nc selected ckb first_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfirst_nd first_n first vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second while ck is high, same size
xsecond_pd second_p second vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsecond_pc selected ckb second_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsecond_nc selected ck second_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsecond_nd second_n second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverter, 20 fF of CML mux input in about 60 ps
xdrive_p q selected vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive_n q selected vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends mux4to2_select

* lane 0, d0 then d2
xfirst0 d0 first0 ck ckb vdd vss mux4to2_latch
xearly0 d2 early0 ck ckb vdd vss mux4to2_latch
* retiming latch, clocks swapped so it closes on the rising edge
xsecond0 early0 second0 ckb ck vdd vss mux4to2_latch
xselect0 first0 second0 q0 ck ckb vdd vss mux4to2_select

* lane 1, d1 then d3
xfirst1 d1 first1 ck ckb vdd vss mux4to2_latch
xearly1 d3 early1 ck ckb vdd vss mux4to2_latch
xsecond1 early1 second1 ckb ck vdd vss mux4to2_latch
xselect1 first1 second1 q1 ck ckb vdd vss mux4to2_select

* estimated wire load, clock lines across the block
cw_ck ck vss 12f
cw_ckb ckb vss 12f
.ends mux4to2
