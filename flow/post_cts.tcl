# ------------------------------------------------------------------
# post_cts.tcl   port budgets against the built tree, then repair
# ------------------------------------------------------------------
# The flow's own repair after the tree is skipped, because it would
# still see port delays counted from the clock port.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
