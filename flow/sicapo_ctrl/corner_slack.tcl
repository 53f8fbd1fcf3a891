# worst slack at each corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {name delay} {setup_slack_ns max hold_slack_ns min} {
    set worst ""
    foreach end [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1] {
      set slack [$end slack]
      if { $worst == "" || $slack < $worst } {
        set worst $slack
      }
    }
    if { $worst == "" } {
      puts $report "$corner $name = none"
    } else {
      puts $report "$corner $name = [sta::format_time $worst 4]"
    }
  }
}
close $report

# constraints
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
