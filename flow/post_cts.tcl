# Repair after the clock tree

# Read the constraints again with the tree propagated
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
