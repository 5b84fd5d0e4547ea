# Port budgets after the tree, then the timing repair that the CTS step skipped
set ::clock_tree_built 1
read_sdc $::env(CAL_SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
