# One corner a session, so no clock latency mixes two corners
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(KRIVCO_SDC)
read_spef $::env(RESULTS)/6_final.spef

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST PATHS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "setup_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
