# lk_ctrl slack at each corner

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
