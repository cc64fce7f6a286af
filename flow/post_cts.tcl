# Port delays count from the built tree's mean arrival, so the constraints are
# read again before timing repair, which the flow's own CTS step skips.
set ::clock_tree_built 1
source $::env(PARIX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
