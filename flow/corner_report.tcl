# SLACK AT EACH CORNER
# The stock report gives the worst slack over both corners, so each corner is written here too,
# after the flow's own extraction and in the same OpenROAD run.
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set out [open $report w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $out "corner $corner"
  puts $out "worst slack max [sta::format_time [sta::worst_slack_scene $scene max] 3]"
  puts $out "worst slack min [sta::format_time [sta::worst_slack_scene $scene min] 3]"
}
close $out

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded >> $report
  }
}
