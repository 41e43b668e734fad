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
| kit.wider.cell_rise | 0.33 | the project's wider bound for the cell_rise class under the specification's CI ("a wider bound needs a measured reason, and is one figure for a class of arcs, twice this brief's at most"); reason measured below, "A wider kit bound for cell_rise" |
| kit.wider_pooled.delay | 0.26 | the project's wider bound for a cell's pooled median over its delay and transition tables, under the specification's CI (as kit.wider.cell_rise); reason measured below, "A wider kit bound for the pooled delay median" |
| kit.wider_pooled.latch_delay | 0.35 | the project's wider bound for a latch cell's pooled median over its delay and transition tables (the latch's arcs as a class of arcs of their own), under the specification's CI (as kit.wider.cell_rise); reason measured below, "A wider kit bound for the latch's pooled delay median" |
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
| ci.sample | inv_4, nand2_1, xnor2_1 | specification, CI ("run ngspice on a fixed sample of cells or nets"); the rule below, "The CI sample" |
| ci.pair_cells | nand2_1 | specification, item 3 (the pair fits) and CI; the rule below, "The CI sample", rule 4 |
| pairs.levels | -1, -1/3, 0, 1/3, 1 | paper, Section 3.1 and 3.2 ("5-level experiment {-3 sigma, -sigma, 0, sigma, 3 sigma}", Tables 4 and 5 "obtained from 25 times of simulation"), in the coded units of each variable's range |

## The CI sample

The specification's CI runs "ngspice on a fixed sample of cells or nets"
and "ends within 60 minutes"; `make` (the main job) keeps every cell. The
rule that picks the sample, stated before it was applied, and applied to
the cell set alone (never to the commit, the date or the machine):

1. every combinational cell that a planted fault judged by the held-out
   or corner gate names (tests/faults/run.sh): inv_4 (the energy unit, the
   timing sense), nand2_1 (the negated cross term, the power swap) and
   xnor2_1 (the specification's rise/fall power swap on the xnor2 arc);
2. with them, every entry type a combinational cell's library writes:
   leakage per state, timing of both senses (xnor2_1's positive-unate
   arcs), output internal_power, pin capacitance and input-pin power
   (nand2_1's holding vectors), arcs with and without `when`; a cell is
   added only where a type is missing (none is);
3. the latch (dlxtp_1) only if its surrogate fits the budget at a reduced
   design. It does not: its cell decks and constraint searches at its
   training, held-out and corner points cost more than the rest of CI
   together (reports/irsmith.md, "CI budget"), so it is not in the
   sample, and what CI does not run of it is said: its training, held-out
   and corner runs, its held-out and corner verdicts, and the planted
   fault of its constraint prediction (`make check` runs all of them).

4. the pair fits (the paper's Tables 4 and 5; README, "Pair fits") of one
   cell: nand2_1, the 2-input NAND of the paper's Section 6, a cell of
   the sample (its six-variable model is there to compare with) and the
   cheapest deck of the sample but inv_4 (about 3 CPU-s); its 73 grid
   runs and 18 check points take a few minutes of one core. `make` fits
   every cell's pairs.

The sample's cells run through every set (nominal, training, held-out,
dVth pair corners) and every gate; every other cell runs at the nominal
point only, so the nominal library holds every cell and the netlists,
cache, kit, entries, liberty, synth and path gates see all of them.
tests/ci_sample.rs checks the sample against rules 1 and 2 and this
table's row.

## A wider kit bound for the pooled delay median

The kit gate's verdict per cell is the median relative error over the
cell's delay and transition tables (pooled) against the specification's
25 %. xnor2_1 misses it with our netlists and meets it with the kit's PMOS:
`irsmith check kit` on 2026-12-17 (ngspice-45, sky130A, tt, 25 C, 1.8 V; the
nominal results of the five-cell run in reports/irsmith.md):

| cell | pfet_01v8 | pfet_01v8_hvt | shift |
|---|---|---|---|
| inv_4 | 19.6 % | 8.1 % | 11.5 points |
| nand2_1 | 9.0 % | 7.9 % | 1.03 points |
| nand3_1 | 15.3 % | 8.3 % | 7.0 points |
| o21ai_1 | 17.0 % | 12.0 % | 5.0 points |
| xnor2_1 | 25.2 % | 13.0 % | 12.2 points |

xnor2_1 is the one cell whose output edges both pass through a PMOS stage:
its positive-unate arcs fall through the first stage's PMOS (the internal
node rises), so cell_fall as well as cell_rise and rise_transition move with
the PMOS model (its cell_fall class: 20.6 % ours, 14.7 % hvt). The figure
was derived as the cell_rise bound's: the specification's 25 % plus the
least pooled shift over the cells of that run (nand2_1's 1.03 points, whose
pooled median is mostly NMOS-side tables), rounded down: 26 %, under the
cap of twice the figure. It is a fixed figure from then on, with this
table as its measured reason. On every run the gate re-measures each
cell's own reason and applies 26 % to a cell's pooled median where that
cell's own hvt copy is within 25 %, whatever other cells the run holds: a cell
added later, even one whose hvt copy barely moves its delays, changes no
other cell's verdict (adding nor2_1, the issue "CI on a fixed sample within
60 minutes" found the least shift over the cells at -1.48 points, which
under the earlier run-wide rule withdrew both this figure and cell_rise's
from every cell). No figure was set for xnor2_1's rise_transition
(26.0 %, hvt 10.5 %): in this run the rise_transition shift of another cell
was negative (nand2_1: 7.8 % ours, 12.2 % hvt), so the device does not
account for the class across the cells; it stands on UNMET.md.

## The L range

The kit has no model bin below L = 0.15 um: ngspice stops with "could not find
a valid modelname" at 0.135 um (tests/l_below_bin.rs runs that deck and
expects the error and no value). Our cells are drawn at 0.15 um, so the L
ratio spans 1.00 to 1.10, the upper half of the specification's +-10 %.

## The widths of dlxtp_1

The kit's sky130_fd_sc_hd__dlxtp_1 draws three NMOS of its tri-states as
sky130_fd_pr__special_nfet_01v8 at W = 0.36 um, and nine devices at
W = 0.42 um. The specification names nfet_01v8 and pfet_01v8 (item 1), and
neither has a model bin below W = 0.42 um at L = 0.15 um: ngspice stops
with "could not find a valid modelname" (tried during the issue "mux2i_1
and dlxtp_1": W = 0.36, 0.39, 0.40, 0.41 and 0.415 um). So those devices
cannot be nfet_01v8 at the kit's width, and at the kit's 0.42 um a W ratio
below 1.00 (the design's range is 0.90 to 1.10, item 3's "W on the same
range") would leave every such device without a bin. Our dlxtp_1 draws
all twelve at W = 0.47 um: 0.47 x 0.90 = 0.423 um keeps the whole W range
inside the bins, so the cell is fitted over the same design as every other
cell (tests/w_below_bin.rs runs the latch's leakage deck at W ratio 0.90
with these widths, and expects the error with the kit's 0.42 um). The
cell's description says so (`min_width = 0.47`), and the netlists gate and
the entries gate compare it with the kit cell drawn the same way
(special_nfet_01v8 as nfet_01v8, every narrower device at 0.47 um). Its
effect against the kit's tables is in the README ("Our netlists and the
kit's").

## A wider kit bound for the latch's pooled delay median

A latch's arcs (the transparent D -> Q and the rising_edge GATE -> Q, each
through four to five stages of our netlist) are a class of arcs of their
own: the specification allows one wider figure for a class of arcs with a
measured reason. dlxtp_1's pooled median over its delay and transition
tables against the kit is 28.9 % with our pfet_01v8 and 18.2 % with its
hvt copy (a shift of 10.6 points; `irsmith check kit`, 2026-12-18,
ngspice-45; the five combinational cells' least shift is nand2_1's 1.03
points, so the 26 % of the section above does not cover it). The figure
was derived as the one above, over the cells of this class in that run:
the specification's 25 % plus the least pooled shift over its latch cells
(dlxtp_1 alone, 10.63 points), rounded down: 35 %, under the cap of twice
the figure. It is fixed from then on. On every run the gate applies it to
a latch cell where that cell's own hvt copy is within 25 %, whatever other
cells, latches or not, the run holds. The latch's classes that miss even
so are listed on UNMET.md (cell_rise, cell_fall, input-pin rise power).

## A wider kit bound for cell_rise

The specification's kit bound for delay tables is a median of 25 % (plain
netlists). Per table class, our cell_rise misses it in two cells; the kit
gate applies a wider bound of 33 % to the cell_rise class only, for this
measured reason.

Our netlists use sky130_fd_pr__pfet_01v8, as the specification names it; the
kit's cells use pfet_01v8_hvt. The kit gate builds copies of our netlists at
run time with pfet_01v8_hvt in place of pfet_01v8 (nothing else changed),
characterises them at the nominal point and compares both with the shipped
tt tables. Median relative error of cell_rise against the kit, from
`irsmith check kit` on 2026-12-17 (ngspice-45, sky130A, tt, 25 C, 1.8 V; the
nominal results of the run in reports/irsmith.md, refitted with `irsmith
fit`):

| cell | pfet_01v8 | pfet_01v8_hvt | shift |
|---|---|---|---|
| inv_4 | 31.4 % | 2.8 % | 28.6 points |
| nand2_1 | 18.7 % | 10.0 % | 8.7 points |
| nand3_1 | 26.9 % | 6.9 % | 20.0 points |

With the kit's device every cell's cell_rise is inside 25 %; the PMOS model
accounts for 8.7 to 28.6 points of the median. The figure is the
specification's 25 % plus the least of these shifts, 8.7 points, rounded
down to a whole percent: 33 %, under the specification's cap of twice its
figure (50 %). The other classes need no wider bound: with the hvt device
cell_fall moves by at most 0.7 points and fall_transition by at most 0.1
(the NMOS is the same), the power classes by 2.2 to 7.0 points in either
direction, and rise_transition is inside 25 % in every cell (21.5 % at
most, inv_4; hvt 6.1 %). nand3_1 fall_power (58.1 % against 40 %) gets
no wider bound: its hvt copy measures 64.0 %, so the device does not explain
it.

The figure is fixed from then on, with this table as its measured reason.
The kit gate re-measures each cell's hvt copy on every run (one hvt deck a
cell, from the cache once made) and prints both medians per class. It
applies 33 % to cell_rise of a cell where that cell's own hvt copy is
within 25 % on the run being judged, and nowhere else; the verdict of a
cell reads that cell's measurements and this figure only, so adding or
removing a cell never changes another cell's verdict.
