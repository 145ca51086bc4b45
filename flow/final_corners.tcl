# Worst setup and hold slack of the routed design at each corner; the flow's own report gives only
# the worst over both
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "setup slack %s %.1f ps" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold slack %s %.1f ps" $corner [sta::worst_slack -min -corner $corner]]
}
close $report
