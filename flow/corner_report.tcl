# Worst slack of each corner on the extracted parasitics that the final
# report has read. The flow's own reports give only the worst of both.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts $report [format "%s %s %.4f" $corner $side [sta::time_sta_ui $slack]]
  }
}
close $report
