# Repair after clock tree synthesis

# read the constraints against the built tree
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

# fix setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
