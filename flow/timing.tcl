# =============================================================================
# timing.tcl  routed test logic timed at one corner
# =============================================================================

set results $::env(RESULTS_DIR)

# One library only
# Each corner gets its own session, so that no clock latency of the other
# corner leaks into its checks.
read_liberty $::env(CORNER_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef
set_cmd_units -time ns

# Checks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner [file rootname [file tail $::env(CORNER_LIB)]]"
puts "endpoints [llength [sta::endpoints]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
