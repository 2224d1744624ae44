set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set worst [lindex [find_timing_paths -path_delay $path_delay -corner $corner -sort_by_slack] 0]
    if { $worst == "" } {
      error "no constrained $check path at corner $corner"
    }
    puts $report "corner $corner $check worst slack [sta::format_time [$worst slack] 4]"
    puts $report "corner $corner $check worst endpoint [get_full_name [$worst pin]]"
  }
}

close $report
puts "Wrote $report_file"
