# Timing repair after the clock tree
# The SDC's port budgets count from the tree's mean arrival, so it is read again once the tree stands.
set ::clock_tree_built 1
source $::env(WAKE_SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
