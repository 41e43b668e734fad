# Constraints of the timed-path check (ns, pF). The input transition and the
# output load lie inside the index grid of the sky130_fd_sc_hd tt tables.
# A virtual clock makes every input-to-output path a constrained one.
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
