* synthetic rails netlist for the rail drop tests
.subckt delay_core_rails vdd_pin_left vdd_pin_right vdd_bias vdd_line_c0 vdd_line_s1 vdd_line_c1 vdd_line_s2 vdd_line_c2 vdd_line_s3 vdd_line_c3 vdd_line_s4 vdd_line_c4 vdd_line_dummy vdd_rep_c0 vdd_rep_s1 vdd_rep_c1 vdd_rep_s2 vdd_rep_c2 vdd_rep_dummy vss_pin_left vss_pin_right vss_bias vss_line_c0 vss_line_s1 vss_line_c1 vss_line_s2 vss_line_c2 vss_line_s3 vss_line_c3 vss_line_s4 vss_line_c4 vss_line_dummy vss_rep_c0 vss_rep_s1 vss_rep_c1 vss_rep_s2 vss_rep_c2 vss_rep_dummy
rvdd_bias vdd_pin_left vdd_bias 0.2
rvdd_line_0 vdd_pin_left vdd_line_c0 0.05
rvdd_line_1 vdd_line_c0 vdd_line_s1 0.05
rvdd_line_2 vdd_line_s1 vdd_line_c1 0.05
rvdd_line_3 vdd_line_c1 vdd_line_s2 0.05
rvdd_line_4 vdd_line_s2 vdd_line_c2 0.05
rvdd_line_5 vdd_line_c2 vdd_line_s3 0.05
rvdd_line_6 vdd_line_s3 vdd_line_c3 0.05
rvdd_line_7 vdd_line_c3 vdd_line_s4 0.05
rvdd_line_8 vdd_line_s4 vdd_line_c4 0.05
rvdd_line_9 vdd_line_c4 vdd_line_dummy 0.05
rvdd_line_10 vdd_line_dummy vdd_pin_right 0.05
rvdd_rep_0 vdd_pin_left vdd_rep_c0 0.05
rvdd_rep_1 vdd_rep_c0 vdd_rep_s1 0.05
rvdd_rep_2 vdd_rep_s1 vdd_rep_c1 0.05
rvdd_rep_3 vdd_rep_c1 vdd_rep_s2 0.05
rvdd_rep_4 vdd_rep_s2 vdd_rep_c2 0.05
rvdd_rep_5 vdd_rep_c2 vdd_rep_dummy 0.05
rvdd_rep_6 vdd_rep_dummy vdd_pin_right 0.05
rvss_bias vss_pin_left vss_bias 0.2
rvss_line_0 vss_pin_left vss_line_c0 0.05
rvss_line_1 vss_line_c0 vss_line_s1 0.05
rvss_line_2 vss_line_s1 vss_line_c1 0.05
rvss_line_3 vss_line_c1 vss_line_s2 0.05
rvss_line_4 vss_line_s2 vss_line_c2 0.05
rvss_line_5 vss_line_c2 vss_line_s3 0.05
rvss_line_6 vss_line_s3 vss_line_c3 0.05
rvss_line_7 vss_line_c3 vss_line_s4 0.05
rvss_line_8 vss_line_s4 vss_line_c4 0.05
rvss_line_9 vss_line_c4 vss_line_dummy 0.05
rvss_line_10 vss_line_dummy vss_pin_right 0.05
rvss_rep_0 vss_pin_left vss_rep_c0 0.05
rvss_rep_1 vss_rep_c0 vss_rep_s1 0.05
rvss_rep_2 vss_rep_s1 vss_rep_c1 0.05
rvss_rep_3 vss_rep_c1 vss_rep_s2 0.05
rvss_rep_4 vss_rep_s2 vss_rep_c2 0.05
rvss_rep_5 vss_rep_c2 vss_rep_dummy 0.05
rvss_rep_6 vss_rep_dummy vss_pin_right 0.05
.ends delay_core_rails
