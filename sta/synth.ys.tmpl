# Map one design onto a Liberty library. abc gets an explicit script: its
# default script fails on a library of a few cells.
read_verilog {{DESIGN}}
synth -top {{TOP}} -flatten
abc -liberty {{LIB}} -script "+strash;dch;map;topo"
opt_clean
stat -liberty {{LIB}}
write_verilog -noattr -noexpr {{OUT}}
