# ----------------------------------------------------------------------------
# sta.tcl  routed stim_seq timed at one Liberty corner
# ----------------------------------------------------------------------------

# Only the corner named in TIMING_LIB is loaded, so no latency or slew of
# another corner mixes into the paths.
set results $::env(RESULTS)

read_liberty $::env(TIMING_LIB)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts [format "corner_setup_slack_ns = %.3f" [sta::worst_slack -max]]
puts [format "corner_hold_slack_ns = %.3f" [sta::worst_slack -min]]
