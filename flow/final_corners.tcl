# WORST SLACK AT EACH CORNER
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report [format "worst slack max %.4f" [sta::worst_slack -corner $corner -max]]
  puts $report [format "worst slack min %.4f" [sta::worst_slack -corner $corner -min]]
}
close $report
