# Routed timing at each corner

set report $::env(REPORTS_DIR)/6_corners.rpt

proc report_heading { report title } {
  set channel [open $report a]
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

close [open $report w]

# List the clock periods
report_heading $report "report_clock_properties"
report_clock_properties >> $report

# Report the worst path of each group
foreach corner $::env(CORNERS) {
  report_heading $report "corner $corner setup"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3 >> $report
  report_heading $report "corner $corner hold"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3 >> $report
}
