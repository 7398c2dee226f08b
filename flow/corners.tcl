# worst slack of each corner, with the synchroniser's recovery and removal and the pass-through beside it
proc worst_path { from to min_max corner } {
  set path [lindex [find_timing_paths -from $from -to $to -path_delay $min_max -corner $corner \
    -sort_by_slack] 0]
  if { $path == "" } {
    error "no timed path from [get_full_name [lindex $from 0]] at corner $corner"
  }
  return $path
}

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    puts $report "$corner $check [format %.4f [sta::worst_slack -corner $corner -$min_max]]"
  }

  foreach {check min_max} {recovery max removal min} {
    set path [worst_path [get_ports rst_n] [all_registers] $min_max $corner]
    if { [$path check_role] != $check } {
      error "rst_n has no $check check at corner $corner"
    }
    puts $report "$corner $check [sta::format_time [$path slack] 4]"
  }

  set path [worst_path [get_ports {trim_mode trim[*]}] [get_ports {dac_code[*]}] max $corner]
  puts $report "$corner passthrough [sta::format_time [$path slack] 4]"
}
close $report

report_checks -from [get_ports {trim_mode trim[*]}] -to [get_ports {dac_code[*]}] \
  -format full_clock_expanded > $::env(REPORTS_DIR)/6_passthrough.rpt
