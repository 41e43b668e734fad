# Link and time a mapped netlist: check_setup (unconstrained endpoints,
# loops, missing clocks are Warnings) and the worst max path.
source [file join [file dirname [info script]] load_design.tcl]
check_setup -verbose
puts "IRSMITH_REPORT worst"
report_checks -path_delay max -format full -digits 6
puts "IRSMITH_REPORT_END"
puts "IRSMITH_STA_DONE"
