# ============================================================================
# post_cts.tcl  -  port delays from the built tree, then repair
# ============================================================================

# The SDC is read again with the tree built, so that its port delays refer
# to the mean clock arrival at the registers rather than to an ideal clock.
set ::clock_tree_built 1
source $::env(EPICOL_SDC_FILE)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
