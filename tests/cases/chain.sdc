# Constraints of the timed-path check (ns, pF). The input transition and the
# output load lie inside the index grid of the sky130_fd_sc_hd tt tables.
# A virtual clock makes every input-to-output path a constrained one; gclk on
# the port g is the enable of the design's latch (its GATE net), so OpenSTA
# times the latch as a level-sensitive one and every other input against
# the virtual clock.
create_clock -name gclk -period 10 [get_ports g]
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs -no_clocks]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
