# Repair after the clock tree

# read the constraints again with the tree built, so that clocks propagate
set ::clock_tree_built 1
source $::env(SIEVEPHASE_SDC)

# repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
