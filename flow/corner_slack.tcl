# =============================================================================
# corner_slack.tcl : worst slack of each corner after final extraction
# =============================================================================

set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "%-6s setup %.4f" $corner [worst_slack -corner $corner -max]]
    puts $report [format "%-6s hold  %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
