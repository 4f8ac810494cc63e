# ==========================================================================
# sta.tcl: routed logic's timing at one Liberty corner (OpenSTA)
# ==========================================================================
# sta -no_init -exit flow/sta.tcl, with CELSIUS_LIB, CELSIUS_NETLIST,
# CELSIUS_SPEF, CELSIUS_SDC and CELSIUS_SDC_OUT in the environment. One
# corner a session: a generated clock's latency mixes corners otherwise.
read_liberty $::env(CELSIUS_LIB)
read_verilog $::env(CELSIUS_NETLIST)
link_design celsius_logic
read_spef $::env(CELSIUS_SPEF)

set ::clock_tree_built 1
read_sdc $::env(CELSIUS_SDC)
set_propagated_clock [all_clocks]

# The constraints as applied (the derate is read back from them).
write_sdc -no_timestamp $::env(CELSIUS_SDC_OUT)

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose -unconstrained_endpoints -generated_clocks -loops
puts "check_setup done"
