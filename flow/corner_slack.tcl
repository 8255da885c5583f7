# worst setup and hold slack at each Liberty corner, in ns
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner \
      -group_path_count 1 -sort_by_slack]
    if { [llength $paths] == 0 } {
      close $report
      error "no $check path at the $corner corner"
    }
    set slack_ns [expr {[[lindex $paths 0] slack] * 1e9}]
    puts $report [format "%s %s_slack_ns = %.4f" $corner $check $slack_ns]
  }
}

close $report
puts "corner slack written to $report_file"
