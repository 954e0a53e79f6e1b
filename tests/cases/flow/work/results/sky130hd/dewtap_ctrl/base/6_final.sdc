###############################################################################
# Created by write_sdc
###############################################################################
current_design dewtap_ctrl
create_clock -name clk250 -period 4.0000 [get_ports {clk250}]
create_generated_clock -name word_clk -source [get_ports {clk250}] -divide_by 2 [get_pins {serializer.word_clk$_DFF_PN0_/Q}]
set_propagated_clock [get_clocks {clk250}]
set_propagated_clock [get_clocks {word_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
