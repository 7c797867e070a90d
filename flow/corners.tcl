set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
    if { $path == "" } {
      error "no $check path at corner $corner"
    }
    puts $report [format "%s %s slack %.4f" $corner $check [get_property $path slack]]
  }
}

close $report

# the constraints as the timer holds them, derates included
write_sdc $::env(REPORTS_DIR)/6_constraints.sdc
