read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design ruban_ctrl

# the tree is built, so the SDC propagates its clocks
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== check_setup"
check_setup -verbose
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "== end"
