# Routed slack at one corner

# Load the routed design with one Liberty
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Report the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Print the worst slacks in ns
puts [format "worst setup %.6f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "worst hold %.6f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
