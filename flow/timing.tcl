# Routed test logic timing at one corner

# Load the routed design at the corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Report the worst paths and slacks
puts "timing corner $::env(TIMING_CORNER)"
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Check the antenna rule on the final design
check_antennas
