# UNMET: what is not met and what is not built

The one list of unmet figures of the irsmith specification and of what it
asks for that is not built yet. It is empty only when all are met and built;
no release while it holds a row. `make test` prints it at its end.

## Left out of the written library

Entries whose Eq. (1) surrogate misses the specification's held-out limits
(section "Proof") at the 20 held-out points, the four dVth pair corners or
the 64 vertices of the coded box (README, "The ends of the range"):
exactly the entries whose verdict in out/verdicts.json (`irsmith validate`)
misses, which the `verdicts` gate checks both ways, each row's measured
figures with them too: the third column is the row `irsmith validate`
prints for the miss (`UNMET.md row: ...`): the worst error with its unit,
its ratio to the limit, then the table and grid point, the index values,
the predicted and direct values and the point, and the gate fails where a
figure differs from the verdict's beyond the digits written. The entry column uses the
verdicts' names: `leakage when <state>`, `arc <arc> timing`, `arc <arc>
internal_power` (an arc is its pin and side vector, `B1 when A1&!A2`, or
its pin alone in a one-input cell), `pin <pin> capacitance` and `pin <pin>
when <vector> internal_power` (input-pin power). `irsmith predict` leaves each of
them out of the Liberty it writes for a variant point (a left-out leakage
state takes the cell's cell_leakage_power with it; a left-out timing or
internal_power entry its group; a left-out pin capacitance the whole cell),
and the held-out, corner and vertices gates report their measured error on
every run (and fail where it is past the ratio the row gives).
The library written at the nominal point keeps them: there the prediction is
the characterised run itself, not the surrogate.

On the run of 2026-12-20 (`make samples JOBS=6`, ngspice-45,
reports/irsmith.md), 45 of the 133 entries miss, all but one of them at a
vertex of the box (the set the issue "Predicted Liberty past the held-out
limits near the ends of the variant range" added; README, "The ends of
the range"): the timing of every arc of inv_4, nand2_1, nand3_1, o21ai_1
and xnor2_1 (the slowest-slew cell_fall or cell_rise at the smallest
loads, 1.12 to 2.69 times the limit, most at vert-05: dVth P and N -100
mV, L ratio P 1.00 and N 1.10, W ratio P 0.90 and N 1.10), dlxtp_1's GATE
arc (1.02) and mux2i_1's S when !A0&A1 (1.00); the fall_power at the
slowest slew of the arcs of inv_4, nand2_1, nand3_1 and mux2i_1 whose
stack swings through zero there (1.04 to 1.95, most at vert-03); leakage
states of every cell but inv_4 (1.01 to 2.15, most at vert-18: dVth P
-100 mV, dVth N +100 mV, W ratio P 1.10); and dlxtp_1's hold_falling
(3.49 at vert-57) with its setup_falling (1.97 at hold-05, the one miss
that is not at a vertex, as on the runs before). So the variant libraries
keep no timing group of those five cells: Eq. (1)'s quadratic does not
follow the slowest-slew delays over the whole box (a full cubic did,
within 0.53 ps where the quadratic missed by 6.2 ps: reports/irsmith.md,
"Surrogate study"), and the specification keeps only Eq. (1) fits and
leaves out what misses. At the held-out points and the dVth pair corners
alone every entry but setup_falling stays within its limit, as on the
run of 2026-12-19 (the held-out and corners gates). Before the vertices,
dlxtp_1's setup_falling was the one miss: it misses at the slowest slews
(GATE and D at 1.5 ns), where the constraint swings through zero over the
design's range and the 2 ps floor rules; none of the four designs the
constraint study compares brought it within the limit on the selection
set (2.33, 2.28, 1.96 and 1.57 of it from 33 to 145 runs).
On the first fit of the five combinational cells of
issue 6, three leakage states of xnor2_1 missed at held-out point hold-12
(2.22 to 3.07 times the limit, all predicted 11 to 16 % high): a state that
leaks through an off PMOS and through an off NMOS fed by an on PMOS at
once, which ln of the summed channel current cannot follow. That outcome
led to a second look, on the selection set only: splitting the channel
part by the supply device it flows through took xnor2_1 from 2.24 to 0.72
of the limit there (reports/irsmith.md, "Leakage by supply device"), and
the held-out set was then run once more on the new fit.

| cell | entry | measured worst error | limit |
|---|---|---|---|
| dlxtp_1 | leakage when !D&!GATE&!Q | 206 pA (1.57 x the limit): leakage_power, 2840 pA predicted, 2634 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| dlxtp_1 | leakage when !D&!GATE&Q | 3.67 pA (1.71 x the limit): leakage_power, 46.7 pA predicted, 43.0 pA direct, at vert-33 | the leakage limit, 5 % or 1 pA |
| dlxtp_1 | leakage when !D&GATE&!Q | 247 pA (1.72 x the limit): leakage_power, 3130 pA predicted, 2882 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| dlxtp_1 | leakage when D&!GATE&!Q | 337 pA (1.79 x the limit): leakage_power, 4108 pA predicted, 3771 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| dlxtp_1 | leakage when D&!GATE&Q | 288 pA (1.80 x the limit): leakage_power, 3497 pA predicted, 3209 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| dlxtp_1 | leakage when D&GATE&Q | 288 pA (1.80 x the limit): leakage_power, 3497 pA predicted, 3209 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| dlxtp_1 | arc GATE timing | 6.09 ps (1.02 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, 125 ps predicted, 119 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| dlxtp_1 | constraint D setup_falling | 3.93 ps (1.97 x the limit): rise_constraint (2,2), GATE and D at 1.5 ns, 4.25 ps predicted, 0.319 ps direct, at hold-05 | the delay limit, 5 % or 2 ps |
| dlxtp_1 | constraint D hold_falling | 6.98 ps (3.49 x the limit): rise_constraint (2,0), GATE at 1.5 ns and D at 0.01 ns, -20.2 ps predicted, -13.2 ps direct, at vert-57 | the delay limit, 5 % or 2 ps |
| inv_4 | arc A timing | 4.79 ps (1.12 x the limit): cell_fall (6,1), input transition 1.5 ns and load 1.6128 fF, -80.9 ps predicted, -85.7 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| inv_4 | arc A internal_power | 3.10 fJ (1.81 x the limit): fall_power (6,3), input transition 1.5 ns and load 16.7788 fF, -31.1 fJ predicted, -34.2 fJ direct, at vert-60 | the energy limit, 5 % or 1 fJ |
| mux2i_1 | leakage when !A0&!A1&S | 75.4 pA (1.18 x the limit): leakage_power, 1202 pA predicted, 1278 pA direct, at vert-20 | the leakage limit, 5 % or 1 pA |
| mux2i_1 | leakage when A0&!A1&S | 75.4 pA (1.18 x the limit): leakage_power, 1202 pA predicted, 1278 pA direct, at vert-20 | the leakage limit, 5 % or 1 pA |
| mux2i_1 | leakage when A0&A1&!S | 72.8 pA (1.11 x the limit): leakage_power, 1241 pA predicted, 1313 pA direct, at vert-20 | the leakage limit, 5 % or 1 pA |
| mux2i_1 | leakage when A0&A1&S | 145 pA (1.12 x the limit): leakage_power, 2446 pA predicted, 2591 pA direct, at vert-20 | the leakage limit, 5 % or 1 pA |
| mux2i_1 | arc A0 when !A1&!S internal_power | 1.09 fJ (1.09 x the limit): fall_power (6,4), input transition 1.5 ns and load 13.3103 fF, -11.7 fJ predicted, -10.6 fJ direct, at vert-03 | the energy limit, 5 % or 1 fJ |
| mux2i_1 | arc A0 when A1&!S internal_power | 1.04 fJ (1.04 x the limit): fall_power (6,4), input transition 1.5 ns and load 13.3103 fF, -13.3 fJ predicted, -12.2 fJ direct, at vert-03 | the energy limit, 5 % or 1 fJ |
| mux2i_1 | arc A1 when !A0&S internal_power | 1.09 fJ (1.09 x the limit): fall_power (6,4), input transition 1.5 ns and load 13.3103 fF, -11.8 fJ predicted, -10.8 fJ direct, at vert-03 | the energy limit, 5 % or 1 fJ |
| mux2i_1 | arc A1 when A0&S internal_power | 1.05 fJ (1.05 x the limit): fall_power (6,4), input transition 1.5 ns and load 13.3103 fF, -13.3 fJ predicted, -12.2 fJ direct, at vert-03 | the energy limit, 5 % or 1 fJ |
| mux2i_1 | arc S when !A0&A1 timing | 2.01 ps (1.00 x the limit): cell_fall (6,1), input transition 1.5 ns and load 1.1357 fF, -20.6 ps predicted, -18.6 ps direct, at vert-42 | the delay limit, 5 % or 2 ps |
| mux2i_1 | arc S when !A0&A1 internal_power | 1.95 fJ (1.95 x the limit): fall_power (6,4), input transition 1.5 ns and load 13.3103 fF, 11.5 fJ predicted, 13.5 fJ direct, at vert-03 | the energy limit, 5 % or 1 fJ |
| nand2_1 | leakage when A&B | 155 pA (1.01 x the limit): leakage_power, 3233 pA predicted, 3078 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| nand2_1 | arc A when B timing | 5.38 ps (2.69 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, -30.5 ps predicted, -35.9 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| nand2_1 | arc A when B internal_power | 1.04 fJ (1.04 x the limit): fall_power (6,3), input transition 1.5 ns and load 9.1279 fF, -2.04 fJ predicted, -1.00 fJ direct, at vert-03 | the energy limit, 5 % or 1 fJ |
| nand2_1 | arc B when A timing | 5.60 ps (2.34 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, -42.3 ps predicted, -47.9 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| nand2_1 | arc B when A internal_power | 1.10 fJ (1.10 x the limit): fall_power (6,3), input transition 1.5 ns and load 9.1279 fF, -3.10 fJ predicted, -2.00 fJ direct, at vert-03 | the energy limit, 5 % or 1 fJ |
| nand3_1 | leakage when A&B&C | 232 pA (1.01 x the limit): leakage_power, 4850 pA predicted, 4617 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| nand3_1 | arc A when B&C timing | 4.84 ps (2.42 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, 10.2 ps predicted, 5.33 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| nand3_1 | arc B when A&C timing | 5.00 ps (2.50 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, 3.61 ps predicted, -1.39 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| nand3_1 | arc B when A&C internal_power | 1.06 fJ (1.06 x the limit): fall_power (6,3), input transition 1.5 ns and load 8.5585 fF, -3.66 fJ predicted, -2.60 fJ direct, at vert-03 | the energy limit, 5 % or 1 fJ |
| nand3_1 | arc C when A&B timing | 4.34 ps (2.17 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, -22.9 ps predicted, -27.3 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| nand3_1 | arc C when A&B internal_power | 1.15 fJ (1.15 x the limit): fall_power (6,3), input transition 1.5 ns and load 8.5585 fF, -3.12 fJ predicted, -1.97 fJ direct, at vert-03 | the energy limit, 5 % or 1 fJ |
| o21ai_1 | leakage when !A1&A2&B1 | 198 pA (1.56 x the limit): leakage_power, 2732 pA predicted, 2535 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| o21ai_1 | leakage when A1&!A2&B1 | 176 pA (1.99 x the limit): leakage_power, 1949 pA predicted, 1772 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| o21ai_1 | leakage when A1&A2&B1 | 111 pA (2.15 x the limit): leakage_power, 1142 pA predicted, 1031 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| o21ai_1 | arc A1 when !A2&B1 timing | 4.53 ps (2.26 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, -16.9 ps predicted, -21.4 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| o21ai_1 | arc A2 when !A1&B1 timing | 5.19 ps (1.88 x the limit): cell_fall (6,1), input transition 1.5 ns and load 1.1664 fF, -50.2 ps predicted, -55.4 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| o21ai_1 | arc B1 when !A1&A2 timing | 5.25 ps (2.10 x the limit): cell_fall (6,1), input transition 1.5 ns and load 1.1664 fF, -44.7 ps predicted, -50.0 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| o21ai_1 | arc B1 when A1&!A2 timing | 4.31 ps (2.15 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, -18.9 ps predicted, -23.2 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| o21ai_1 | arc B1 when A1&A2 timing | 3.97 ps (1.98 x the limit): cell_fall (6,2), input transition 1.5 ns and load 2.7209 fF, -21.1 ps predicted, -25.0 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| xnor2_1 | leakage when A&!B | 138 pA (1.19 x the limit): leakage_power, 2453 pA predicted, 2316 pA direct, at vert-18 | the leakage limit, 5 % or 1 pA |
| xnor2_1 | arc A when !B timing | 3.01 ps (1.50 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, -16.7 ps predicted, -19.7 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| xnor2_1 | arc A when B timing | 3.41 ps (1.67 x the limit): cell_rise (6,0), input transition 1.5 ns and load 0.5 fF, 44.2 ps predicted, 40.8 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |
| xnor2_1 | arc B when !A timing | 3.02 ps (1.36 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, -41.4 ps predicted, -44.5 ps direct, at vert-00 | the delay limit, 5 % or 2 ps |
| xnor2_1 | arc B when A timing | 4.25 ps (1.46 x the limit): cell_rise (6,0), input transition 1.5 ns and load 0.5 fF, 62.4 ps predicted, 58.1 ps direct, at vert-05 | the delay limit, 5 % or 2 ps |

## Pair fits left out

The one-variable-pair fits after the paper's Tables 4 and 5 (`irsmith
pairs`, README "Pair fits") whose direct check misses: each fit's
coefficients against ngspice at the 6 off-grid check points of its pair's
plane under the specification's held-out limits ("Proof"). They are left
out of the tables they would feed (pairs.txt, pairs.md, pairs.json's
tables); the `pairs` gate measures each again from the written
coefficients and compares its figures with the row, as printed (the
third column is the gate's own line).

| cell | pair fit | measured worst error | limit |
|---|---|---|---|

## Kit agreement per table class

The kit gate judges each table class of each cell against the
specification's kit medians (25 % delay, 40 % power, plain netlists); a wider
bound is a fixed figure with a measured reason, applied to a cell where
that cell's own hvt copy is within the specification's figure (SPEC.md, "A wider kit bound for
cell_rise", and for a cell's pooled delay median "A wider kit bound for the
pooled delay median"). A class that misses even that is listed here by cell
and class with its measured median (the gate reads this table); the pooled
medians per cell are the gate's verdict and pass (xnor2_1's delay and
transition median, 25.2 %, under the wider pooled bound of 26 %, its hvt
copy at 13.0 %).

| cell | class | median error | bound |
|---|---|---|---|
| nand3_1 | fall_power | 58.1 % (hvt copy 64.0 %) | the specification's 40 % |
| o21ai_1 | fall_power | 42.3 % (hvt copy 55.3 %) | the specification's 40 % |
| xnor2_1 | rise_transition | 26.0 % (hvt copy 10.5 %) | the specification's 25 % |
| xnor2_1 | fall_power | 68.8 % (hvt copy 71.0 %) | the specification's 40 % |
| mux2i_1 | fall_power | 73.9 % (hvt copy 89.2 %) | the specification's 40 % |
| mux2i_1 | input_rise_power | 42.9 % (hvt copy 50.7 %) | the specification's 40 % |
| dlxtp_1 | cell_rise | 36.3 % (hvt copy 23.2 %) | the project's wider 33 % for cell_rise |
| dlxtp_1 | cell_fall | 34.5 % (hvt copy 22.9 %) | the specification's 25 % |
| dlxtp_1 | input_rise_power | 53.2 % (hvt copy 54.9 %) | the specification's 40 % |
| dlxtp_1 | setup_falling.rise_constraint | 39.7 % (no hvt copy run) | the specification's 25 % |
| dlxtp_1 | setup_falling.fall_constraint | 39.2 % (no hvt copy run) | the specification's 25 % |
| dlxtp_1 | hold_falling.rise_constraint | 39.6 % (no hvt copy run) | the specification's 25 % |
| dlxtp_1 | hold_falling.fall_constraint | 48.3 % (no hvt copy run) | the specification's 25 % |

Why, for the rows of mux2i_1 and dlxtp_1 (run of 2026-12-18): mux2i_1's
fall_power and input_rise_power are not the PMOS model's (the hvt copy is
worse); per side vector the far ones are those the kit's one group per pin
does not match (fall_power A1 when A0&S 112 %, S when A0&!A1 234 %), and
the kit's S input rise_power crosses zero between the 0.65 ns and 1.5 ns
slews where ours crosses between 0.28 ns and 0.65 ns, so relative errors
near the crossing are large. dlxtp_1's delays: its hvt copy brings every
delay class within 23.2 % (its pooled median from 28.9 % to 18.2 %, which
the latch's own wider pooled bound covers, SPEC.md), but no class bound
is widened for its cell_fall (the least cell_fall shift over the cells is
under a point) nor widened further for its cell_rise; our netlist has no
diffusion areas and no wiring parasitics either, which a latch's internal
nodes feel more than a one-stage cell's. Its input_rise_power is not the
device's (hvt 54.9 %). Its constraints are ours a latch 40 % faster than
the kit's would give (setup and hold smaller in size, with the kit's signs
and trends; the kit gate runs no hvt copy of the constraints, so the
device's share is not measured). Its setup and hold medians moved by at
most 0.2 points with the search of issue 12 (the run of 2026-12-19). Its
min_pulse_width, now the least full-swing pulse, at least one full ramp
(README, "Latches (dlxtp_1)"), passes: 96.0, 833.3 and 2500 ps at the
nominal point against the kit's 177.5, 833.3 and 2500 ps, median 0.0 %
(it was 80.9 % with pulses that could peak below VDD).

Why: for the three fall_power rows the hvt copy of the netlist, the kit
cell's own PMOS, does not explain them (its median is worse); the cause is
not found. The kit writes one internal_power group per pin; each of our
side vectors is compared with it, and for xnor2_1 the kit's group is near
our positive-unate vector (A when B: fall_power 25.1 %) and far from the
negative one (A when !B: 114.3 %). xnor2_1 rise_transition is explained by
the PMOS (hvt copy 10.5 %), but no wider figure was set for its class: in
the named run another cell's rise_transition shift is negative (SPEC.md, "A
wider kit bound for the pooled delay median"). Our netlists have no
diffusion areas and no wiring parasitics, and the kit's power tables come
from its own bench whose load split is not documented here.

## Not built yet

From the specification, in its order; each is a row until it is built and
checked.

| item | what | section |
|---|---|---|
| Lagrange search | Eqs. (9) and (10): the P/N L and W shift that keeps delay and minimises leakage, checked by direct runs | next release |
| ss and ff corners | characterisation, fits and Liberty at ss and ff; only their deck costs are measured (`irsmith bench --corners`, reports/irsmith.md "CI budget"): the CI sample at ss and ff would add about 36 to 40 min of CPU on 2 cores to CI's 33.9 min, past the hour (ff's wall time is about twice its CPU, BSIM4's parameter warnings), so their CI needs a smaller sample or design at those corners; and the latch's constraint search at ss on the ss Liberty's own grid (slews to 5 ns) failed (round 3: a dq measure found no value), so its windows are not yet corner-aware | next release |
| SPEF and SDF | none is written, so none is read by OpenSTA (the timing groups carry `sdf_cond` for a later SDF); with no SPEF there is no RC corner, so the specification's test of corner-RC pairs against its values has nothing to compare yet (SDC, thresholds, limits and the tt corner are compared, tests/spec_values.rs) | CI |
| surrogate playback | the fitted model (out/model.json) is read by neither tool and is not yet played back in ngspice against the transistor netlist | CI |
| extracted netlists | only plain netlists; the 10 % kit median for extracted netlists is not attempted | CI |
| versions of OpenSTA and Yosys | `.ci/run` prints them (OpenSTA 3.1.0, Yosys 0.69 here) but no gate refuses another release, as the ngspice check does for ngspice 45 | the developers' guide (a check that can't run fails) |
| a cache that fills up mid-run | the cache folder is probed before every run (an unwritable one is an error), but a write that fails later in a run (a disk that fills) gives a warning per job and the run goes on uncached | the developers' guide (a check that can't run fails) |

## Figures met only in part

| figure | what is met | why not all |
|---|---|---|
| CI ends within 60 minutes on a 2-core machine (CI) | the issue "CI takes longer than the specification's 60 minutes on a 2-core machine" measured 62.9 min on an idle 2-core machine (3772 s; faults 859 s, unit tests 393 s, training 1329 s); the work that was done twice or waited is cut (README, "The CI sample", CI's time on two cores): on this host, 2 cores, the same day, a whole incremental build of a faulty copy took 103 s against 143 s at opt-level 3 and a one-file patch 40 s against 55 s, the unpatched fault rows build nothing, the lib tests no longer wait out the timed path behind one lock (two tool tests had waited 228 and 248 s), and the timed path's two decks run side by side; on 6 cores a clean clone of the final commit with an empty HOME ran `.ci/run` in 38.1 min (2026-12-20, `taskset -c 2-7`, JOBS=6, exit 0) | not shown on 2 cores: a clean clone of the final commit pinned to 2 cores (`taskset -c 0,1`, JOBS=2, empty HOME, 2026-12-20) took 256 s to build and 607 s for the unit and integration tests on a quiet host (the issue's host: 145 s and 393 s, so this host compiled about 1.7 times slower), then ran beside the 6-core run, which slowed its training decks about fourfold, and was past 60 minutes by the end of its validate stage (62 min at 15:32; training 1934 s, validate 789 s) and ended, exit 0, in 80.6 min (its planted faults 585 s on the quiet host, the issue's 859 s); no 2-core run of the final commit ended on a quiet host in this session, so the figure is not shown met; reports/irsmith.md, "CI budget of the second session of 2026-12-20" |
| a sparse design of a few dozen points (item 3) | Eq. (1) fitted by linear least squares on a fixed design per cell, named in its description: 112 (mux2i_1), 129 (dlxtp_1, o21ai_1), 145 (nand2_1, nand3_1, xnor2_1) and 209 (inv_4) training runs, each fit with the nominal run too; dlxtp_1's constraints on 145 (README, "Training runs per cell") | designs of a few dozen runs missed on the selection set: the 69-run C21+L48 left cell_fall at 1.54 of the specification's held-out limit ("Surrogate study"), and of the designs of 33 to 97 runs that `irsmith study --designs` compared, each left some class of every cell past 0.8 of the limit on the selection, edge or dVth-pair end points; the latch's setup_falling missed at 2.33 of the limit on 33 runs (reports/irsmith.md, "Training design per cell", "Latch constraints at every design point"); what misses is left out of the written library, so the designs were chosen larger |
| L up to +-10 % (item 3) | L ratio 1.00 to 1.10 | the kit has no model bin below L = 0.15 um, where our cells are drawn; a deck at 0.135 um stops with "could not find a valid modelname" (tests/l_below_bin.rs) |
| beta_ij caught at +-3-level corners (Proof) | met as the specification means it if its "+-3-level corners" are the corners of a three-level design, the ends of the range: the negated beta_12 is caught at the four +-1 coded corners of the dVth P x dVth N pair (+-100 mV) | the coded range has no level beyond +-1 |
| each reported figure against an independent simulation (CI) | every Liberty entry type of the nominal library (the entries gate, on the kit's own netlists) but one of a latch's constraints, and setup_falling from one side | dlxtp_1's hold_falling has no independent deck (its min_pulse_width has: a full-swing pulse of the written width must take the data and one 2 ps narrower must not; at the 0.5 and 1.5 ns slews the written value is the floor, one full ramp (833 and 2500 ps), where no narrower full-swing pulse exists and the check is that the value is that floor and takes the data); its setup_falling is checked only from below (each written setup at or above the least setup at which the data is still captured, a criterion of its own), so a setup written twice too large would pass that check (the held-out gate compares the fit with direct runs of the same decks, not with another criterion). The energy drawn through VPB per edge, which `irsmith fit` prints and the README quotes (at most 3.05 fJ, mux2i_1, arc S rise_power (0,0), in the run of every cell: `make lib JOBS=6`, 2026-12-20, ngspice-45), comes from the cell decks alone; no independent deck measures it yet (the pairs gate reads the README's and this figure back against fit.txt, which it reads back against model.json's nominal runs: the same decks) |
| rise/fall capacitance swap | caught for a factor of 2; a separable pair's swap is caught in the entries gate's unit test | rise_capacitance and fall_capacitance of our cells differ by at most 2.2 % (nand3_1 C, on the kit-netlist decks), under twice the check's 2 % tolerance, so a swap of the two is not sure to be caught on our cells; two xnor2_1 timing pairs are also close (cell_rise and cell_fall of A when B at (0,6), the transitions of B when A at (3,3)) |
| a positive-unate arc on the timed path | the path gate times an xnor2_1 arc and an o21ai_1 arc against ngspice | on the mapped sign-off design the xnor2_1 arc on the timed path is the negative-unate one (B when !A); a positive-unate arc is timed against OpenSTA only in the path gate's unit tests, not against ngspice |
| energy in pJ labelled fJ (Proof, planted faults) | both directions are planted and caught by a value: fJ values under the library's pJ unit (tests/faults/energy-unit.patch, 1000 times too large; the held-out gate, 20434 x the limit) and the specification's form, pJ values under the label fJ in the pair-fit reports (tests/faults/pairs-energy-pj-as-fj.patch, 1000 times too small; the pairs gate on the CI sample, 2026-12-20: nand2_1 arc A when B rise_power, L beta_1 physical printed 8.6285e-4 fJ where it should print 8.6285e-1 fJ, 172396908 times half its last digit). Every report that prints an energy in fJ scales it in one place (src/units.rs) and a gate reads every such figure back against its source with SI prefixes of its own, to half a unit of the printed last digit (README, "Printed figures"): pairs.txt and pairs.md against pairs.json, whose fits the pairs gate judges against direct runs; each verdict's UNMET.md row against out/verdicts.json, whose figures the held-out, corner and vertices gates measure against direct runs; the kit gate's input-pin power study against its points, (a) being what the characterisation writes, which the entries gate compares with its independent decks | some printed energies are tied to a source that no independent simulation measures: fit.txt's energy drawn through VPB per edge (read back against model.json's nominal runs; no deck measures the VPB part apart: the row "each reported figure against an independent simulation") and the kit study's conventions (b), (c) and (d), computed from the same hold records as (a), beside the kit's own values from its Liberty; and pairs.txt's six-variable comparison (its coefficients and standard errors) is read back against pairs.json, whose six-variable figures come from model.json, judged at the held-out points, not on the pair planes |
| input-pin power at the fastest slew | within the held-out and entries tolerances | the cell deck's time step puts nand3_1 A when B&!C rising at -1.191 fJ where a 0.2 ps fixed-step run converges on -1.150 fJ (3.6 %, inside the entries gate's 0.05 fJ; found by the entries gate's work, not corrected) |
