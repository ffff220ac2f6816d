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

# Report the time that the clock gate's latch borrows
set latch_pins [get_pins -of_objects [get_cells -filter "ref_name =~ *__dlxtn_*"] -filter "direction == input"]
report_checks -to $latch_pins -path_delay max -format full_clock_expanded -digits 3 > $report.latch

# Print the worst slacks
# The timer gives a path that borrows from an open latch a slack of exactly
# zero and charges the borrowed time to the latch's own paths, so such an end
# is left out here. Borrowing past the latch's limit still shows as negative.
set worst_max ""
foreach end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
    set slack [$end slack]
    if {[$end is_latch_check] && $slack == 0.0} {
        continue
    }
    if {$worst_max eq "" || $slack < $worst_max} {
        set worst_max $slack
    }
}
if {$worst_max eq ""} {
    error "no path end with a setup check"
}
puts "worst slack max [sta::format_time $worst_max 4]"
report_worst_slack -min -digits 4
