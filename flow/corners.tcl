# lk_ctrl slack and clock latency at each corner

# Write the worst setup and hold slack of every corner, and the constraints timed
set report [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    puts $report [format "corner %s %s %.4f" $corner $check $slack]
  }
}
close $report
write_sdc -no_timestamp [file join $::env(REPORTS_DIR) 6_corners.sdc]

# Write every late path into the outputs with its clock expanded
# The clock pin of each launching flop then shows its arrival from the CLK port.
set latency [file join $::env(REPORTS_DIR) 6_latency.rpt]
file delete $latency
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -to [all_outputs] -format full_clock_expanded \
    -group_path_count 1000 -endpoint_path_count 100 -unique_paths_to_endpoint -digits 4 \
    -fields {} >> $latency
}
