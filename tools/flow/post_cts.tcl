# ---------------------------------------------------------------------------
# post_cts.tcl  Port budgets against the built tree
# ---------------------------------------------------------------------------
# The constraints are read again so that the port delays count from the
# registers' mean clock arrival; the flow's own repair ran before the tree.
set ::clock_tree_built 1
read_sdc $::env(PELTA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
