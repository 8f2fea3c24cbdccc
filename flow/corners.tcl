# Worst slack at each corner

set report_file [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report_file "corner $corner"
  puts $report_file "worst setup slack [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report_file "worst hold slack [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report_file
