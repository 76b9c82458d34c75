# DAWRA port repair after the tree

# Count port budgets from the built tree
set ::clock_tree_built 1
source $::env(DAWRA_PORT_SDC)

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
