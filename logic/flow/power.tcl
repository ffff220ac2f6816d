# swaldo routed power, typical corner

# Load the routed design at the typical corner
read_db $::env(SWALDO_ODB)
read_liberty $::env(SWALDO_LIB)
set ::clock_tree_built 1
read_sdc $::env(SWALDO_SDC)
read_spef $::env(SWALDO_SPEF)

# Print the power table
report_power -digits 6

# Count the antenna violations
puts "antenna_violations [check_antennas -report_file $::env(SWALDO_REPORT).antennas]"
