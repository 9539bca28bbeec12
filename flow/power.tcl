source [file join [file dirname [info script]] routed.tcl]

# OpenSTA takes a clock network's activity from its SDC clock and not from the
# VCD, so fb is given the simulated period in place of its 5.7 ns bound.
create_clock -name fb -period $::env(FLOW_FB_PERIOD) [get_ports fb]
set_propagated_clock [get_clocks fb]

puts "== activity"
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
puts "== annotation"
report_activity_annotation -report_unannotated
puts "== power"
report_power -digits 6
puts "== end"
