# Host port budgets follow the built tree, so the SDC is read again before the flow's setup and hold repair

set ::clock_tree_built 1
source $::env(KAIPRA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
