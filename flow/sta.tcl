# One corner of the routed cal_ctrl: its Liberty alone, the SDC with its derate, the flow's parasitics
foreach lib $::env(CAL_STA_LIBS) {
  read_liberty $lib
}
read_db $::env(CAL_STA_ODB)
read_sdc $::env(CAL_STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CAL_STA_SPEF)

report_clock_properties
report_cell_usage

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Recovery and removal on the synchronised reset
# rst_n is a false path and the oscillator domain's clears are bounded as crossings, so the
# asynchronous group holds the synchroniser's release alone.
foreach {check delay} {recovery max removal min} {
  set ends [find_timing_paths -path_group asynchronous -path_delay $delay]
  if {[llength $ends] != 1} {
    error "no $check check on the synchronised reset"
  }
  puts [format "worst slack %s %.4f" $check [get_property [lindex $ends 0] slack]]
}

report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout}
