current_design dewtap_ctrl

# clocks
create_clock -name clk250 -period 4.0 [get_ports clk250]

# The word clock is the divider flop's own Q in the 16:8 stage. This OpenROAD builds the word
# clock's tree from that pin without trouble, so no gate is put after the divider.
create_generated_clock -name word_clk -source [get_ports clk250] -divide_by 2 \
  [get_pins {serializer.word_clk$_DFF_PN0_/Q}]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set data_inputs [get_ports {tx_data[*] reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {rst_n cmp_q}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# port budgets
# After the tree, the budgets count from the mean arrival of each clock at its registers, which
# is where the ASIC's copy of word_clk and the kit's output flops sit in time.
source /opt/signoff/sdc.tcl
set word_edge [at_mean_arrival word_clk]
set serial_edge [at_mean_arrival clk250]

set_input_delay {*}$word_edge -max 2.0 $data_inputs
set_input_delay {*}$word_edge -min 0.5 $data_inputs

set word_outputs [get_ports {reg_rdata[*] ready idle flags[*] cmp_clk cmp_sel cmp_zero chop
  cmp_trim[*] cmp_trim_half dll_code[*] dll_half dcc_code[*] dcc_half dcc_bank[*]
  seg_pre[*] seg_main[*] seg_post[*]}]
set_output_delay {*}$word_edge -max 2.0 $word_outputs
set_output_delay {*}$word_edge -min 0.0 $word_outputs

# word_clk itself leaves as the ASIC's clock and has no output delay.
set_output_delay {*}$serial_edge -max 1.0 [get_ports {ser_data[*]}]
set_output_delay {*}$serial_edge -min 0.0 [get_ports {ser_data[*]}]

# asynchronous inputs
# The comparator's decision has no phase relation to word_clk, and the reset is asserted at any
# time. Each enters a two-flop synchroniser, so only a bound on the wire to its first stage is
# kept, and there is no hold check.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {cmp_q rst_n}]
set_false_path -hold -from [get_ports {cmp_q rst_n}]
