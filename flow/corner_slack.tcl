# ============================================================================
# corner_slack.tcl  -  worst slack of each corner after the final stage
# ============================================================================

# The stock report gives the worst over both corners only.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report [format "setup %.4f" [sta::worst_slack -corner $corner -max]]
  puts $report [format "hold %.4f"  [sta::worst_slack -corner $corner -min]]
}
close $report
