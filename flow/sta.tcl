# Timing of the finished layout at one corner, read by benches/flow.py.
# With both corners in one session, the word clock's latency up to its divider is taken from the
# slow corner at the fast one too, so hold at the ports and across the hand-off would be judged
# against a slow strobe. Each corner is timed in a session of its own, as sign-off does.
set corner $::env(STA_CORNER)
set report $::env(REPORTS_DIR)/6_sta_$corner.rpt

foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

proc section {report title} {
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file "$title"
  puts $file "--------------------------------------------------------------------------"
  close $file
}

set file [open $report w]
puts $file "corner $corner: [join $::env([string toupper $corner]_LIB_FILES)]"
close $file

section $report "report_clock_properties"
report_clock_properties >> $report
section $report "report_worst_slack"
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
section $report "report_tns"
report_tns -max -digits 3 >> $report
report_tns -min -digits 3 >> $report
section $report "report_checks -path_delay max"
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $report
section $report "report_checks -path_delay min"
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $report
section $report "report_check_types -violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

set file [open $report a]
puts $file "\nend of report"
close $file
