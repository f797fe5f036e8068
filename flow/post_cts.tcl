# the port budgets are set again with the clocks propagated through the built tree
set ::clock_tree_built 1
source $::env(APULSE_SDC)
source $::env(APULSE_ROOT)/flow/padding.tcl
repair_timing_helper
detailed_placement
