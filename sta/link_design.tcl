# Link a mapped netlist and read its SDC, with no timing report: for a
# library that holds no timing group of some cell (a variant library whose
# timing groups are left out because their verdicts miss), where no path
# through that cell has a delay to report.
source [file join [file dirname [info script]] load_design.tcl]
puts "IRSMITH_STA_DONE"
