# Timing repair after the clock tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalize the repaired cells
detailed_placement
check_placement -verbose
