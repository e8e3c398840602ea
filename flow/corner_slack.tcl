# ----------------------------------------------------------------------------
# corner_slack.tcl    worst setup and hold slack at each corner
# ----------------------------------------------------------------------------
# Runs at the end of the final report, on the routed design with its
# extracted parasitics, and writes one line a corner and check.

set report_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner_name $::env(CORNERS) {
    puts $report_file [format "%-5s setup %.4f" $corner_name [sta::worst_slack -corner $corner_name -max]]
    puts $report_file [format "%-5s hold  %.4f" $corner_name [sta::worst_slack -corner $corner_name -min]]
}
close $report_file
