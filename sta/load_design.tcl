# Shared by the timing scripts: read the Liberty, the mapped netlist and the
# SDC named by IRSMITH_LIB, IRSMITH_NETLIST, IRSMITH_TOP and IRSMITH_SDC.
foreach v {IRSMITH_LIB IRSMITH_NETLIST IRSMITH_TOP IRSMITH_SDC} {
  if {![info exists ::env($v)] || $::env($v) eq ""} {
    puts "Error: $v is not set"
    exit 1
  }
}
read_liberty $::env(IRSMITH_LIB)
read_verilog $::env(IRSMITH_NETLIST)
link_design $::env(IRSMITH_TOP)
# SDC values and reports in ns and pF whatever the library's own units are,
# so the caller reads the SDC and the report in one fixed pair of units.
set_cmd_units -time ns -capacitance pF
read_sdc $::env(IRSMITH_SDC)
puts "IRSMITH_UNITS_BEGIN"
report_units
puts "IRSMITH_UNITS_END"
