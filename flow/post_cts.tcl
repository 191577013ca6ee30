# ============================================================================
# post_cts.tcl : port budgets from the built tree, timing repair
# ============================================================================
# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING):
# the SDC is read again here so that its port delays count from the tree's
# mean arrival, and the repair runs on those.

# ---------------------------------------------------------------- constraints again
set ::clock_tree_built 1
read_sdc $::env(DOCSLICE_SDC)
estimate_parasitics -placement

# ---------------------------------------------------------------- setup and hold repair
repair_timing_helper

# ---------------------------------------------------------------- legalise
source $::env(DOCSLICE_FLOW)/padding.tcl
detailed_placement
check_placement -verbose
estimate_parasitics -placement
