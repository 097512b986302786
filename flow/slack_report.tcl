# ==============================================================================
# slack_report.tcl: worst setup and hold path at each corner
# ==============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set paths [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack -group_path_count 1]
        if {![llength $paths]} {
            error "no $check path at the $corner corner"
        }
        set end [lindex $paths 0]
        puts $report [format "%-6s %-5s %-9s %s %s" $corner $check [sta::format_time [$end slack] 4] \
                          [get_full_name [get_property $end startpoint]] \
                          [get_full_name [get_property $end endpoint]]]
    }
}
close $report
