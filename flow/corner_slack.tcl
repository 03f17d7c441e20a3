# Worst slack at each corner

# Write the routed design's worst setup and hold slack for each Liberty corner, one line each
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts $stream [format "%s %s %.4f" $check $corner [sta::worst_slack $side -corner $corner]]
  }
}
close $stream
