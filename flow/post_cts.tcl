# Timing repair after the clock tree

# Read the ports' budgets again, now against the built tree
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# repair setup and hold
repair_timing_helper
detailed_placement
