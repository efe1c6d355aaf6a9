# Worst slack at each corner after the final extraction, beside the flow's own final report
set report_file $::env(REPORTS_DIR)/6_corners.rpt
set report [open $report_file w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $report [format "%s %s worst slack %.4f" $corner $check [worst_slack -corner $corner $min_max]]
  }
}
close $report
