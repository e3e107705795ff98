# ONE CORNER
# Each corner is timed in a session of its own, so no latency of one corner
# reaches the other.
read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RECOVERY AND REMOVAL
# ready_sync clears the settling count, ready and the output bank asynchronously and
# releases them just after a rising edge, so the release is timed like data: recovery
# against the next edge, removal against the same one.
set sta_recovery_removal_checks_enabled 1
set async_pins [all_registers -async_pins]

proc worst_async_slack {pins delay} {
  set paths [find_timing_paths -to $pins -path_delay $delay -group_path_count 1]
  if {[llength $paths] == 0} {
    return "none"
  }
  return [format "%.4f" [get_property [lindex $paths 0] slack]]
}

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -to $async_pins -format full_clock_expanded -digits 3
report_checks -path_delay min -to $async_pins -format full_clock_expanded -digits 3
puts [format "slack %s setup %.4f hold %.4f" $::env(TIMING_CORNER) \
  [worst_slack -max] [worst_slack -min]]
puts [format "async %s pins %d recovery %s removal %s" $::env(TIMING_CORNER) \
  [llength $async_pins] [worst_async_slack $async_pins max] [worst_async_slack $async_pins min]]
