# Worst slacks at each corner, timed against its own ring, and the slow
# corner against the fast ring as the flow built it
proc write_slacks { corner section file } {
  set handle [open $file a]
  puts $handle "corner $section"
  foreach {name check} {setup_ws max hold_ws min} {
    set paths [find_timing_paths -corner $corner -path_delay $check -sort_by_slack \
      -group_path_count 1]
    if { [llength $paths] == 0 } {
      close $handle
      error "no $check paths at corner $corner"
    }
    puts $handle "$name [sta::format_time [[lindex $paths 0] slack] 3]"
  }
  close $handle
}

proc write_paths { corner file } {
  report_checks -corner $corner -path_delay max -group_path_count 3 \
    -format full_clock_expanded >> $file
  report_checks -corner $corner -path_delay min -group_path_count 3 \
    -format full_clock_expanded >> $file
}

proc retime { corner } {
  set ::ctrl_corner $corner
  read_sdc $::env(CTRL_SDC)
  set_propagated_clock [all_clocks]
}

set corner_file $::env(REPORTS_DIR)/6_corners.rpt
set paths_file $::env(REPORTS_DIR)/6_corners_paths.rpt
close [open $corner_file w]
close [open $paths_file w]

write_slacks slow slow_fast_ring $corner_file
foreach corner {slow fast} {
  retime $corner
  write_slacks $corner $corner $corner_file
  write_paths $corner $paths_file
}
