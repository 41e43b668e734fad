# Map one design onto a Liberty library. -icells lets the design instance
# Yosys's own latch cell ($_DLATCH_P_), which infers no latch and so gives no
# inference warning; dfflibmap maps it onto the library's latch cell (with
# none in the library it stops with an ERROR naming Yosys's latch).
# abc gets an explicit script: its default script fails on a library of a
# few cells. abc maps the logic around the latch and leaves the latch alone.
# {{ABC_MAP}} is `map` (by delay, the library's timing tables) or `map -a`
# (by area) for a library with a cell that holds no timing group, where abc
# has no delay of that cell to map by.
read_verilog -icells {{DESIGN}}
synth -top {{TOP}} -flatten
dfflibmap -liberty {{LIB}}
abc -liberty {{LIB}} -script "+strash;dch;{{ABC_MAP}};topo"
opt_clean
stat -liberty {{LIB}}
write_verilog -noattr -noexpr {{OUT}}
