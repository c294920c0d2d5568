# ----------------------------------------------------------------
# post_cts.tcl: port budgets repaired after the tree
# ----------------------------------------------------------------
# SDC_FILE is unset at this step: the constraints come as CTRL_SDC.

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
