# Read one Liberty file, named by $IRSMITH_LIB (OpenSTA passes no script
# arguments), and stop. OpenSTA prints every Warning/Error it finds; the
# caller fails on any of them and on a missing completion marker.
if {![info exists ::env(IRSMITH_LIB)] || $::env(IRSMITH_LIB) eq ""} {
  puts "Error: no Liberty file given (set IRSMITH_LIB)"
  exit 1
}
read_liberty $::env(IRSMITH_LIB)
puts "IRSMITH_STA_DONE"
