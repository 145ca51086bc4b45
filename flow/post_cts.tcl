# After the tree: SDC again (port budgets at the mean clock arrival), then timing repair
set ::clock_tree_built 1
source $::env(SNIPE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
