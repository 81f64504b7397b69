# ==============================================================================
# corners.tcl        Worst slack of each corner after extraction
# ==============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $min_max]
        puts $report [format "%-6s %-6s %10.4f" $corner $check $slack]
    }
}
close $report
