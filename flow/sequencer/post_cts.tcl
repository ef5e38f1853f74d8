# Repair after the clock tree

# Read the constraints again so the port budgets count from the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
