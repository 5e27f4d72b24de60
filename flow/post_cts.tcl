# ----------------------------------------------------------------------------
# post_cts.tcl    port budgets on the built tree, then repair
# ----------------------------------------------------------------------------

# The flow has dropped SDC_FILE by this step, so the SDC comes by its own name.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
