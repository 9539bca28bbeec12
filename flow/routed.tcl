read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design ruban_ctrl

# the tree is built, so the SDC propagates its clocks
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
