# irsmith: the run of 2026-12-17

The run that made these figures: `target/release/irsmith characterise --set
all -j 7`, `irsmith fit`, `irsmith predict`, `irsmith merge`, then `irsmith
check <gate>` for each gate, in /work/main on 2026-12-17, ngspice-45 (`ngspice
-v`: "ngspice-45 : Circuit level simulation program", KLU build), OpenSTA
3.1.0, Yosys 0.69, sky130A under /opt/pdk. Seeds: training design
TRAIN_SEED 0x1b5e7a11d0e00001 (D-optimal search) and LHS_SEED
0x1a750c0be5eed003 (Latin hypercube); hold-out HOLDOUT_SEED
0x40d00a7e5eed0002. Corner tt, 25 C, 1.8 V. `make test` repeats all of it
and prints the same reports under out/reports/.

## ngspice runs and wall time (7 workers, one thread each)

| set | ngspice runs | wall |
|---|---|---|
| nominal (3 cells) | 3 | 9.6 s |
| training (69 points x 3 cells) | 207 | 269.8 s |
| direct sweep at the 20 held-out points (x 3 cells) | 60 | 79.9 s |
| dVth pair corners (4 x 3 cells) | 12 | 23.6 s |

All runs together took 36 min of CPU (34.2 min user, 2.1 min system).
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone (2 cores,
JOBS=2: build, cargo test, these runs, every gate and the planted faults)
took 1774 s (29.6 min) on 2026-12-17; on 8 cores about 9 min. One run (a cell at a point: leakage
per state and every arc over the 7x7 grid) costs 6 to 15 s, of which about
6 s is loading the kit's model library.

## Held-out accuracy (20 points, predicted Liberty written and read back)

Worst error over all cells, as a fraction of the limit (the specification's
delay 5 % or 2 ps, applied to transitions too; energy 5 % or 1 fJ; leakage 5 %
or 1 pA; its 5 % applied to pin capacitance), on the entries written for
variant points:

| arc class | worst error / limit | where |
|---|---|---|
| cell_rise | 0.568 (1.76 ps of 3.10 ps) | inv_4 A->Y (6,0) |
| cell_fall | 0.824 (1.65 ps of 2.00 ps) | nand2_1 B->Y (6,1) |
| rise_transition | 0.238 | nand3_1 A->Y (3,2) |
| fall_transition | 0.204 | nand3_1 A->Y (2,0) |
| rise_power | 0.276 | inv_4 A->Y (6,0) |
| fall_power | 0.664 (0.66 fJ of 1.00 fJ) | inv_4 A->Y (6,3) |
| leakage | 0.224 | inv_4 when !A |
| pin capacitance | 0.069 | nand3_1 pin B |
| timing_sense | exact | every arc |

At the four dVth P x dVth N corners the worst is cell_fall 0.909 (nand2_1
B->Y (6,1)). Left out (UNMET.md, with their errors): the leakage of the
states with every PMOS off (1.92 x the limit held-out) and nand3_1 arcs B
and C (cell_fall at the slowest slew: up to 1.20 x). Per-class text
histograms are in out/reports/holdout.txt and corners.txt.

## Adjusted R^2 (70 points per fit: 69 training + nominal)

| class | min | median | paper (comparison only) |
|---|---|---|---|
| delay change | 0.99929 | 0.99990 | 0.995 |
| transition | 0.97478 | 0.99974 | |
| internal energy | 0.87457 | 0.99847 | |
| pin capacitance | 0.99944 | 0.99999 | |
| ln leakage ratio | 0.99343 | 0.99825 | 0.968 |

## Kit agreement at the nominal point (median error against the shipped tt tables)

| cell | delay tables | power tables |
|---|---|---|
| inv_4 | 19.6 % | 3.6 % |
| nand2_1 | 9.0 % | 18.6 % |
| nand3_1 | 15.3 % | 17.3 % |

Limits (the specification's, plain netlists): 25 % and 40 %.

## Timed path

tests/cases/chain.v mapped by Yosys, path a -> y through 8 cells (inv_4,
nand3_1, five nand2_1, inv_4), input transition 0.05 ns, load 0.01 pF:
OpenSTA 286.03 ps / 296.92 ps (input rise / fall) against ngspice 282.48 ps /
296.09 ps: 1.26 % and 0.28 % (limit 10 %).

## Planted faults (tests/faults/run.sh)

Each caught by a value outside its tolerance, the gate's report naming it:

| fault | gate | caught at |
|---|---|---|
| beta_12 (dVth P x dVth N) negated | corners | inv_4 cell_fall (6,3): 10.6 ps against 2 ps allowed |
| L left out of the cache key | cache | inv_4 cell_rise (6,0): 51.8 ps against 7.0 ps |
| rise_power / fall_power swapped on nand2_1 A | holdout | rise_power (5,6): 39.7 x the limit |
| energy written in fJ under a pJ header | holdout | rise_power: 20080 x the limit |
| nand2_1 NMOS X2 length doubled | netlists | X2 L = 0.30 um has no kit device of that size |
| timing_sense written positive_unate | holdout | timing_sense +1 against the simulated -1 |

## Independent decks at the nominal point

Every entry of the nominal Liberty agrees with its independent measurement
within the project's tolerances (inv_4 41 of 41, nand2_1 82 of 82, nand3_1
125 of 125); the worst is fall_capacitance of nand3_1 at 0.41 of its
tolerance.

## Designs compared

Held-out and corner worst error / limit on delay tables (cell_fall) for the
candidate training designs, from runs of 2026-12-17 (the hold-out points
were used for this comparison; no fit used them):

| design | runs per cell | held-out | corners |
|---|---|---|---|
| D-optimal 3-level, 36 points | 36 | 2.09 | 1.84 |
| maximin Latin hypercube, 48 points (numpy draw) | 48 | 0.64 | 1.97 |
| D-optimal 36 + hypercube 48 | 84 | 1.13 | 0.73 |
| D-optimal corner points 21 + hypercube 48 (numpy draw) | 69 | 1.01 | 0.91 |
| the same with the Rust draw (the design in use) | 69 | 1.06 (nand3_1 C) | 1.20 (nand3_1 C) |
