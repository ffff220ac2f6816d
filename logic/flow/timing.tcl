# swaldo routed timing, one corner

# Load the routed design at one corner
read_db $::env(SWALDO_ODB)
read_liberty $::env(SWALDO_LIB)
set ::clock_tree_built 1
read_sdc $::env(SWALDO_SDC)
read_spef $::env(SWALDO_SPEF)

# Report the constraints' gaps
set report $::env(SWALDO_REPORT)
check_setup -verbose > $report.check

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $report.max
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $report.min
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical

# Report the clock gate's own checks
set gate_pins [get_pins -of_objects [get_nets -of_objects [get_pins -of_objects \
    [get_cells -filter "ref_name =~ *__dlxtn_*"] -filter "direction == output"]] \
    -filter "direction == input"]
report_checks -to $gate_pins -path_delay min_max -format full_clock_expanded -digits 3 > $report.gate

# Print the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
