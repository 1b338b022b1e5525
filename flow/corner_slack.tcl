# One line per corner and check, from the final session with the extracted parasitics.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner check slack_ns"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]]
  }
}
close $report
