# Worst setup and hold slack at each corner, one corner at a time, on the extracted routed design.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set paths [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack -group_path_count 1]
        if {![llength $paths]} {
            error "no $check path at the $corner corner"
        }
        puts $report "corner $corner $check [sta::format_time [[lindex $paths 0] slack] 4]"
    }
}

set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts $report [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]

close $report
