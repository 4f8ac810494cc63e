# ==========================================================================
# post_cts.tcl: the logic's own clocks, then timing repair, after CTS
# ==========================================================================
# Run by the stock flow as POST_CTS_TCL (SKIP_CTS_REPAIR_TIMING = 1): the
# gated and ripple clocks exist only once the tree is built.
set ::clock_tree_built 1
read_sdc $::env(CELSIUS_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
