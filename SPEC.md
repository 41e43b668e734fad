# The specification's figures

The figures of the irsmith specification (shared/spec, "irsmith
specification", the project's user, 2026-12-17) and of the paper "An Approach
for Reducing Leakage Current Variation due to Manufacturing Variability", with
the section each comes from. `tests/spec_values.rs` reads the table below and
compares every row with the constant the code uses; a row it cannot read
fails that test.

| key | value | section |
|---|---|---|
| holdout.points | 20 | specification, Proof |
| holdout.delay.rel | 0.05 | specification, Proof ("delay: worst error 5% or 2 ps, whichever is larger") |
| holdout.delay.abs_s | 2e-12 | specification, Proof |
| holdout.energy.rel | 0.05 | specification, Proof ("internal energy: 5% or 1 fJ per transition") |
| holdout.energy.abs_j | 1e-15 | specification, Proof |
| holdout.leakage.rel | 0.05 | specification, Proof ("leakage: 5% or 1 pA per state") |
| holdout.leakage.abs_a | 1e-12 | specification, Proof |
| kit.delay_median | 0.25 | specification, Proof and CI ("25% (plain)" for netlists without extraction) |
| kit.power_median | 0.40 | specification, Proof |
| path.limit | 0.10 | specification, CI ("10% over whole timed paths") |
| range.dvth_v | 0.100 | specification, item 3 ("Vth up to +-100 mV") |
| range.l_ratio_min | 1.00 | specification, item 3 ("L up to +-10%"); lower side not reachable, see below |
| range.l_ratio_max | 1.10 | specification, item 3 |
| range.w_ratio_min | 0.90 | specification, item 3 ("W on the same range") |
| range.w_ratio_max | 1.10 | specification, item 3 |
| corner.name | tt | the issue's spine: tt corner, 25 C, 1.8 V |
| corner.temp_c | 25 | shipped sky130_fd_sc_hd tt Liberty header, nom_temperature |
| corner.vdd_v | 1.8 | shipped sky130_fd_sc_hd tt Liberty header, nom_voltage |
| threshold.input_pct | 50 | shipped tt Liberty header (specification, item 2: "read thresholds ... and match them") |
| threshold.output_pct | 50 | shipped tt Liberty header |
| threshold.slew_lower_pct | 20 | shipped tt Liberty header |
| threshold.slew_upper_pct | 80 | shipped tt Liberty header |
| threshold.slew_derate | 1.0 | shipped tt Liberty header |
| grid.source | kit-cell-cell_rise | specification, item 2 ("the index grid from the shipped ... tt Liberty"): each cell's own index_1/index_2 |
| fit.terms | 28 | paper, Eq. (1) with n = 6 |
| paper.adj_r2_delay | 0.995 | paper, Section 3.3 (comparison only) |
| paper.adj_r2_leakage | 0.968 | paper, Section 3.3 (comparison only) |
| path.sdc.input_transition_ns | 0.05 | the project's choice for the timed path (the specification gives no SDC value) |
| path.sdc.load_pf | 0.01 | the project's choice for the timed path |
| ci.minutes | 60 | specification, CI ("ends within 60 minutes") |

## The L range

The kit has no model bin below L = 0.15 um: ngspice stops with "could not find
a valid modelname" at 0.135 um (tests/l_below_bin.rs runs that deck and
expects the error and no value). Our cells are drawn at 0.15 um, so the L
ratio spans 1.00 to 1.10, the upper half of the specification's +-10 %.
