source [file join [file dirname [info script]] routed.tcl]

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
