# hand-off balance
# The word clock reaches its registers through the divider and a tree of its own, about 2.5 ns
# after clk250 reaches the 16:8 stage at the slow corner, which leaves too little of the low byte's
# 4 ns hand-off. Delay cells go on the clk250 branch to the stage's output flops until the
# hand-off has DEWTAP_HANDOFF_SLACK of setup slack. Hold repair below then pads the byte select
# and reset paths that the later clock shortens.
set_propagated_clock [all_clocks]
estimate_parasitics -placement

set output_flops [get_cells -filter "ref_name =~ sky130_fd_sc_hd__df*" {serializer.ser_data*}]
if {[llength $output_flops] != 8} {
  error "hand-off balance: found [llength $output_flops] of the 16:8 stage's 8 output flops"
}
set output_clocks [get_pins -of_objects $output_flops -filter "name == CLK"]
set output_data [get_pins -of_objects $output_flops -filter "name == D"]

proc handoff_slack {pins} {
  set worst 1e30
  foreach pin $pins {
    set worst [expr {min($worst, [get_property $pin slack_max])}]
  }
  return $worst
}

set stage 0
while {[handoff_slack $output_data] < $::env(DEWTAP_HANDOFF_SLACK)} {
  if {$stage == $::env(DEWTAP_HANDOFF_STAGES)} {
    puts "hand-off balance: setup slack [handoff_slack $output_data] ns after $stage stages"
    break
  }
  set loads {}
  foreach pin $output_clocks {
    dict lappend loads [get_full_name [get_nets -of_objects $pin]] $pin
  }
  set branch 0
  dict for {net pins} $loads {
    insert_buffer -buffer_cell $::env(DEWTAP_HANDOFF_CELL) -net $net -load_pins $pins \
      -buffer_name handoff_${stage}_$branch -net_name handoff_${stage}_$branch
    incr branch
  }
  incr stage
  estimate_parasitics -placement
}
puts "hand-off balance: $stage stages, setup slack [handoff_slack $output_data] ns"

# timing repair on the built tree
# The SDC is sourced again with the tree built, so the port budgets count from the registers'
# mean clock arrival before setup and hold are repaired.
set ::clock_tree_built 1
source $::env(DEWTAP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
