# The stock report times the worst of both corners together. Each corner's
# worst setup and hold path, and the unconstrained endpoints, go to a report
# of their own.
proc corners_section { report title } {
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file $title
  puts $file "--------------------------------------------------------------------------"
  close $file
}

proc report_corners { report } {
  close [open $report w]
  foreach corner $::env(CORNERS) {
    foreach {delay check} {max setup min hold} {
      corners_section $report "finish $corner $check"
      report_checks -corner $corner -path_delay $delay -format full_clock_expanded -digits 3 \
        -fields {slew cap input net fanout} >> $report
    }
  }

  # check_setup prints nothing when all is clean, so the count is written out
  corners_section $report "finish unconstrained endpoints"
  set endpoints {}
  foreach error [sta::check_timing_cmd 0 0 0 0 1 0 0] {
    lappend endpoints {*}[lrange $error 1 end]
  }
  set file [open $report a]
  puts $file "unconstrained endpoints [llength $endpoints]"
  foreach endpoint $endpoints {
    puts $file "  $endpoint"
  }
  close $file

  corners_section $report "finish check_setup"
  check_setup -verbose >> $report
}

report_corners $::env(REPORTS_DIR)/6_finish_corners.rpt
