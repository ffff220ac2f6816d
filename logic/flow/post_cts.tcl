# swaldo post-CTS repair

# Re-read the constraints against the built tree
# The flow's own repair after CTS is skipped, so that the SDC is read again
# with propagated clocks before setup and hold are repaired.
set ::clock_tree_built 1
read_sdc $::env(SWALDO_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired placement
source $::env(SWALDO_PADDING)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
