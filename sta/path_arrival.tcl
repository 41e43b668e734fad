# Arrival at IRSMITH_TO for IRSMITH_FROM rising and falling, with the side
# inputs held by set_case_analysis (IRSMITH_CASES: "port value ...").
source [file join [file dirname [info script]] load_design.tcl]
foreach {port value} $::env(IRSMITH_CASES) {
  set_case_analysis $value [get_ports $port]
}
set from [get_ports $::env(IRSMITH_FROM)]
set to [get_ports $::env(IRSMITH_TO)]
puts "IRSMITH_REPORT rise"
report_checks -path_delay max -rise_from $from -to $to -format full -fields {input_pins} -digits 6
puts "IRSMITH_REPORT_END"
puts "IRSMITH_REPORT fall"
report_checks -path_delay max -fall_from $from -to $to -format full -fields {input_pins} -digits 6
puts "IRSMITH_REPORT_END"
puts "IRSMITH_STA_DONE"
