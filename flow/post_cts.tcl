# Repair after the clock tree

# read the constraints again with the tree built, so that clocks propagate
set ::clock_tree_built 1
source $::env(SIEVEPHASE_SDC)

# The PI filter's path to the modulator can keep a setup miss that sizing and
# buffering cannot close, so its repair is capped. Hold is repaired even where
# that path keeps its setup miss, since a hold miss would corrupt the codes
# outright.
repair_timing_helper -setup -max_iterations 300
repair_timing_helper -hold -allow_setup_violations
detailed_placement
check_placement -verbose
