# ==============================================================================
# slack_report.tcl: worst setup and hold slack at each corner
# ==============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set paths [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack -group_path_count 1]
        if {![llength $paths]} {
            error "no $check path at the $corner corner"
        }
        puts $report [format "%-6s %-5s %s" $corner $check [sta::format_time [[lindex $paths 0] slack] 4]]
    }
}
close $report
