# Repair after the clock tree

# Take the port budgets from the built tree
set ::clock_tree_built 1
source $::env(ERMDUTYSYNTH_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
