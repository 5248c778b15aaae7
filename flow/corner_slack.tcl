# Worst slack of each corner, in the final report's session after extraction. The stock
# report gives only the worst over all corners.
set corner_file [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $corner_file [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $corner_file [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $corner_file
