# constraints again, so the port budgets take the built tree's arrival
set ::clock_tree_built 1
source $::env(RAGWORT_SDC)
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
