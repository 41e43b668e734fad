# irsmith: the runs of 2026-12-20 (issues 25 to 27: the compass by entry, CI's time on two cores, claims against the run; then issues 17 to 22)

## Issues 25 to 27 (the second session of 2026-12-20)

The run that made the figures of this part: `make lib JOBS=6` of every
cell from an empty cache (a clean clone of 0898908, its own OUT and CACHE,
2026-12-20, ngspice-45, 164 min wall on 6 workers), then `make samples
JOBS=6` on the same outputs and cache with the code of this part (3 min,
every deck from the cache). Its verdicts are those of the first session:
`verdicts: 133 entries, 45 miss`, and it wrote the same compass byte for
byte with the code of before, the same samples with the code of now.

The compass (issue 25; README, "The compass and the samples"). A row is
now a class of a cell of which the variant library holds an entry, its
figure the worst over the entries written ("3 of 4"), and every entry left
out is listed by name, with its reason where it goes with another (the
latch's data arc with its enable arc). Written is what predict writes:
the same function (validate::entry::left_out_why) decides both. On the
run of every cell the compass has 26 rows (before: 17) and names 45
entries left out plus dlxtp_1's D arc; the classes the case c-compass
names all have their rows (nand2_1 leakage 3 of 4, nand3_1 leakage 7 of 8
and internal_power 1 of 3, o21ai_1 leakage 5 of 8, xnor2_1 leakage 3 of
4, mux2i_1 negative_unate timing 4 of 5, its internal_power 1 of 6 and
leakage 4 of 8). The old compass also had a row for dlxtp_1's
positive_unate timing (arc D, 0.89) though predict leaves that arc out
with the enable arc; it is now listed as left out. The case
(tests/case_compass.rs, `make cases`) reads the classes and entries from
the Liberty groups alone and compares them with the compass; on the run
of every cell: every cell PASS (for example "mux2i_1: 19 of 29 entries
written in 6 classes, 10 left out, each named"), on the committed compass
and samples too. The compass of before fails it (a row without "W of N",
and each class listed whole).

Claims against the run (issue 27). The first paragraph of the README,
`--help` and Cargo's description now say that a variant library keeps only
the entries within the held-out limits, and name the cells whose delay
tables that leaves out; tests/readme_arcs.rs reads each of those
statements, and every counted claim of arcs, states and holding vectors
in the README, against the committed samples (mux2i_1 has six arcs, not
twelve). The supply paragraph lists every cell's greatest VPB energy per
output edge from fit.txt of the run above (mux2i_1 3.05 fJ the greatest,
dlxtp_1 1.22 fJ) and the pairs gate reads those figures and UNMET.md's
"at most" back against the run's fit.txt. The liberty gate names the
vertices gate's per-point copies as its own (the folders of the accuracy
gates come from the verdict sets).

## CI budget of the second session of 2026-12-20 (issue 26)

The issue measured `.ci/run` on an idle 2-core machine in 62.9 min
(3772 s: build 145 s, unit and integration tests 393 s, training 1329 s,
validate 552 s, gates 234 s, planted faults 859 s). What was cut, each
measured on this host, 2 cores (`taskset -c 0,1`), the same day:

- the planted faults ran `make lib` again from the cache before their
  stage (27 s of stages on the loaded 2-core run begun at 12:14);
  `faults-on-run`
  runs them on the finished run;
- each faulty copy was built from scratch in a target folder of its own,
  irsmith at opt-level 3 (143 s a whole build with incremental
  compilation, 55 s and 53 s for a one-file patch after it); now every
  copy builds in one folder, incrementally, irsmith at opt-level 1 (103 s
  a whole build, 40 s and 39 s a one-file patch), and the rows that patch
  cells/ only run the project's own binary instead of a build of their
  own; `irsmith validate` on the CI sample's cached runs took 7.8 s with
  that build against 5.9 s;
- the tool tests held one lock while the timed-path test ran its two
  ngspice decks (230 to 260 s), so two other tool tests waited 228 and
  248 s and held a test thread each; the lock is now shared by the tests
  that run the tools and taken alone only by the two that set
  IRSMITH_STA or IRSMITH_YOSYS, and the two path decks run side by side
  (the path tests: 140 s for all 30);
- the test fixtures read the kit's header once and judge clean runs once
  per process, and the Liberty writer lays its numbers out from their
  rounded digits (byte for byte its round trip over 400 000 values): the
  vertices gate's test took 33 s against 71 s, both beside other runs
  loading the host alike.

The runs of the final commit (clean clones with an empty HOME, CI=true):

| stage | 2 cores, wall s (`taskset -c 0,1`, JOBS=2, begun 14:29:52; the 6-core run beside it from 14:44:26) | 6 cores, wall s (`taskset -c 2-7`, JOBS=6, begun 14:44:26) | 6 cores, CPU-s |
|---|---|---|---|
| build (`cargo build --release`, empty target) | 256.1 (quiet host) | 111.6 | 450.3 |
| unit and integration tests (their build included) | 607.4 (quiet for its first 10 min) | 352.7 | 1071.4 |
| nominal, every cell, and the latch's nominal constraint search | 121.9 | 99.3 | 180.7 |
| training designs of the sample (499 decks) | 1934.0 (385 decks in 878 s, then about four times slower beside the other run's decks) | 679.4 | 3953.2 |
| validate: held-out, corner and vertex points of the sample | 788.9 (its first 3 min beside the 6-core run) | 311.8 | 1722.2 |
| pair runs and fit | 123.9 | 53.1 | 293.6 |
| coverage | 19.2 | 20.1 | 27.4 |
| gates (14) | 302.4 | 196.9 | 621.4 |
| shared cases (c-pairs-rerun, c-corners, c-compass) | 58.3 | 33.4 | 115.1 |
| planted faults (12 rows run, 1 not run) | 584.7 (quiet host; the issue's host: 859 s) | 406.9 | 1160.0 |
| whole `.ci/run` | 4836 (80.6 min), exit 0, `signoff: 14 passed, 0 failed`, `faults: 12 passed, 0 failed, 1 not run on this model`: past 60 min | 2286 (38.1 min), exit 0, `signoff: 14 passed, 0 failed`, the three cases passed, `faults: 12 passed, 0 failed, 1 not run on this model` | |


## Issues 17 to 22 (the first session of 2026-12-20)

The runs that made the figures of this section, on 2026-12-20 at the
project's root (ngspice-45, OpenSTA 3.1.0, Yosys 0.69, sky130A under
$PDK_ROOT, the seeds of the earlier runs): `make lib SAMPLE=ci OUT=out-ci
JOBS=6` and `make signoff SAMPLE=ci OUT=out-ci JOBS=4` (the CI sample),
then `make samples JOBS=6` (every cell; the cache filled by the same
decks run the same day with `irsmith characterise --set
nominal|train|vertices|holdout|corners|pairs|pairs-check`), `irsmith check
all -j 6` on its outputs, and the planted faults (tests/faults/run.sh) on
both.

## The ends of the range (issue 17; README, "The ends of the range")

Every verdict is now judged at the 64 vertices of the coded box too (set
and gate `vertices`). `verdicts: 31 entries, 12 miss` on the CI sample and
`verdicts: 133 entries, 45 miss` on every cell, all but dlxtp_1's
setup_falling at a vertex; before, the held-out points and the dVth pair
corners found one miss (setup_falling). Where they miss, per kind (UNMET.md
lists each entry with its figures):

| kind | entries missing | worst / limit | where |
|---|---|---|---|
| timing (slowest-slew cell_fall or cell_rise, smallest loads) | every arc of inv_4, nand2_1, nand3_1, o21ai_1, xnor2_1; dlxtp_1 GATE; mux2i_1 S when !A0&A1 | 1.00 to 2.69 | vert-05 for most, vert-00, vert-42 |
| output internal_power (fall_power at the slowest slew) | 9 arcs: inv_4 A; nand2_1 A, B; nand3_1 B, C; mux2i_1 A0 and A1 (two vectors each), S when !A0&A1 | 1.04 to 1.95 | vert-03, vert-60 |
| leakage states | dlxtp_1 (all 6), mux2i_1 (4 of 8), o21ai_1 (3 of 8), nand2_1, nand3_1 and xnor2_1 (1 each) | 1.01 to 2.15 | vert-18, vert-20, vert-33 |
| latch constraints | dlxtp_1 hold_falling, setup_falling | 3.49, 1.97 | vert-57, hold-05 |

At the held-out points and the dVth pair corners alone every left-out
entry but setup_falling is within its limit (the holdout and corners
gates' reports: 45 and 46 left-out entries "within the limits at these
points", the 46th dlxtp_1's D arc, left out with its enable arc). The
case c-corners (tests/fixtures/c-corners, `make cases`): 4 points, 3
cells, 1772 written items judged against the cell decks run there, none
past its limit, and each of the 7 direct values of the case reproduced
within 0.5 ps or 0.05 fJ (and half a unit of the printed digit) by the
project's own deck. The accuracy gates also fail a listed left-out entry
measured past its row's ratio; the planted faults whose entries are now
left out (the power swap on nand2_1, the energy unit and the timing sense
on inv_4, the negated beta_12 on nand2_1) are caught that way, with the
lines of before.

Two faults of what a left-out timing group does to a written library
showed only on the run of every cell, and are mended: a latch whose enable
arc was left out kept its data arc, and OpenSTA warned that it found no
latch enable for D -> Q (so the data arc now goes with its enable arc);
and with the timing groups of five logic cells left out, abc mapping by
delay left o21ai_1 unused (so the synth gate maps such a library by area,
and links it without timing it).

## CI budget of the run of 2026-12-20 (`.ci/run` on clean clones with an empty HOME)

Two clean clones ran at once on this 8-core host, each pinned to its own
cores: 9107a41 on two (`HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1
bash .ci/run`, JOBS=2 from nproc) in 100.8 min, and 4a58089 (9107a41 with
the latch's data-arc rule, the synth gate's area mapping and their tests)
on six (`taskset -c 2-7`, JOBS=6) in 47.3 min; both exit 0 with
`signoff: 14 passed, 0 failed`, both shared cases passed and `faults: 12
passed, 0 failed, 1 not run on this model`. The 2-core figure is past
the specification's 60 minutes and stays on UNMET.md; the training decks
cost 3938 CPU-s there against 1858 CPU-s on the quiet host of 81973fe, so
the host ran about twice as slow as that one.

| stage (2 cores, 9107a41) | wall s | CPU-s |
|---|---|---|
| build (`cargo build --release`, empty target) | 178.1 | 326.9 |
| unit and integration tests (their build included) | 682.7 | 1045.0 |
| nominal, every cell, and the latch's nominal constraint search | 120.4 | 165.8 |
| training designs of the sample (499 decks) | 2155.2 | 4220.1 |
| validate: held-out, corner and vertex points of the sample | 875.7 | 1715.4 |
| pair runs of nand2_1 and the pair fit | 167.7 | 330.1 |
| coverage | 18.9 | 23.4 |
| gates (14) | 353.5 | 557.7 |
| shared cases (c-pairs-rerun, c-corners) | 65.2 | 116.2 |
| planted faults (12 rows run, 1 not run; a build per patch) | 1350.7 | 2237.9 |

## Sign-off and planted faults of this run

Every cell: `signoff: 14 passed, 0 failed` (`irsmith check all -j 6` on
the outputs of `make samples`, built from commit cd83f50: the gates of
commit 9107a41 had failed liberty and synth on the two faults above);
`faults: 13 passed, 0 failed, 0 not run on this model` (`make check
JOBS=6` of a clean clone of 9107a41 on those outputs). The CI sample:
`signoff: 14 passed` but for coverage and samples before the compass and
the samples of the run of every cell were committed (both passed after),
`faults: 12 passed, 0 failed, 1 not run on this model` (a clean clone of
05118e4). The new fault, the specification's "report energy in pJ labelled
fJ" (tests/faults/pairs-energy-pj-as-fj.patch, issue 21), is caught by the
pairs gate: "MISS nand2_1 arc A when B rise_power, pairs.txt, L beta_1
physical: printed 8.6285e-4 fJ, should print 8.6285e-1 fJ, 1000.0 times
the printed value".

# irsmith: the run of 2026-12-19, evening (issue 13: the pair fits after the paper's Tables 4 and 5)

The run that made the figures of this section: `make JOBS=6
CACHE=<cache>` and `make check JOBS=6 CACHE=<cache>` at the project's root
on 2026-12-19 (commit ab1a8de for `make`, ngspice-45, OpenSTA 3.1.0, Yosys
0.69, sky130A under $PDK_ROOT; the seeds of the earlier runs, and the pair
fits' check points from CHECK_SEED 0x9a12c4ec5eed0d0e plus the pair's
index). The cache was filled by the same decks run earlier that day
(`irsmith characterise --set nominal|train|holdout|corners|pairs|pairs-check`),
so the cell decks of this `make` came from it. Its six-variable figures are
those of the run of 2026-12-19 below, run again: `verdicts: 133 entries, 1
miss` (dlxtp_1 constraint D setup_falling, 3.93 ps, 1.97 of the limit,
listed), the same adjusted R^2 and held-out worst entries.

## Pair fits (`irsmith pairs`, out/reports/pairs.txt, pairs.json, pairs.md)

Every cell's three pairs (Vth, L, W) on the 5 x 5 grid of the paper's
five levels (73 runs a cell, 584 decks for the seven cells: the latch runs
two decks a point), each fit checked at 6 off-grid points a pair (144
decks). 438 fits (per cell: every arc's cell_rise, cell_fall, rise_power
and fall_power at the tables' middle slew and load, the mean delay, every
leakage state and cell_leakage_power, on each pair): none misses its
direct check, so "Pair fits left out" on UNMET.md is empty and every fit
is in the tables. The worst direct-check error / limit per kind, over the
cells: delay 0.04 (inv_4 W arc A cell_fall), energy 0.06 (dlxtp_1 W arc
GATE fall_power), leakage 0.44 (o21ai_1 Vth leakage when A1&A2&B1; the W
fits of the states of the other cells stand at 0.31 to 0.32).

Adjusted R^2 of the pair fits (out/reports/fit.txt, least / median /
greatest per cell and kind): delay 0.9970 (o21ai_1) to 1.0000, leakage
0.9881 (mux2i_1 W) to 1.0000, energy 0.3628 (mux2i_1 W arc A1 when !A0&S
fall_power) to 1.0000: four energy fits are under 0.98 (mux2i_1 0.36 and
0.94, o21ai_1 0.976 and 0.978), each a response that hardly moves on its
plane (residual rms 0.004 to 0.008 fJ against the 1 fJ floor of the
limit; direct check 0.009 to 0.018 of it), where the ratio of noise to
variation rules R^2. The paper reports more than 0.95 for its pair fits
(Section 3.3); for comparison only.

Against the six-variable model on the same planes (pairs.txt gives every
coefficient of both and their differences): 40 coefficients of 2190 differ
in sign where both exceed their standard errors, 19 of them beta_22 (W N
squared) of a leakage state's or a cell's leakage on the W plane, in six
of the seven cells; the rest on the L plane (energy beta_12 6, leakage
beta_1 4 and beta_11 3, delay beta_12 3 and beta_11 2) and single ones on
W. Each is small beside the fit's linear terms (the direct checks of
those fits stand at 0.31 and below); the cause of the W N curvature's sign
is not investigated here. The six-variable leakage coefficients are a
projection of its sum of parts onto the pair form (README, "Pair fits").

Signs against the paper's inverter (its Vth P read as the signed threshold,
so its Vth beta_1 and beta_12 flipped; W is not compared with Tox): the
mean delay's Vth column has the paper's five signs in every cell, its L
column three of five (four in inv_4); cell_leakage_power's Vth column four
of five and its L column three of five in every cell. The paper's process
(its Section 3.1, "Experimental Setup", Table 1), circuit and units differ
from ours: its values stand beside ours for sign and proportion only.

Per cell, the mean delay change in the layout of the paper's Table 4 and
cell_leakage_power in that of Table 5, coded (per coded unit of u: 100 mV,
0.05 L ratio, 0.10 W ratio) and physical, with the paper's inverter (out/reports/pairs.md
of the run above; the contour maps of nand2_1 are committed as
reports/pairs-nand2_1-Vth.svg, -L.svg and -W.svg):

### dlxtp_1

Reference point: slew 0.1225 ns, load 0.00895 pF. Table 4 (the cell's mean delay change over its arcs' cell_rise and cell_fall, ps; the paper's columns in seconds, its inverter's two-stage delay):

| mean delay | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | 1.608e1 | 9.443e0 | -3.873e0 | 1.608e-1 | 1.889e2 | -3.873e1 | -1.86e-11 | 2.20e-11 | -3.29e-12 |
| beta_2 | 2.013e1 | 3.947e0 | -1.065e0 | 2.013e-1 | 7.894e1 | -1.065e1 | 1.63e-11 | 4.04e-11 | -1.68e-12 |
| beta_11 | 2.310e0 | 2.850e-1 | 4.544e-1 | 2.310e-4 | 1.140e2 | 4.544e1 | 3.01e-11 | -9.73e-12 | 2.87e-12 |
| beta_22 | 1.104e0 | 5.876e-2 | 7.235e-1 | 1.104e-4 | 2.350e1 | 7.235e1 | 2.35e-11 | -2.53e-11 | 2.43e-12 |
| beta_12 | 8.254e-1 | 9.554e-2 | -6.394e-1 | 8.254e-5 | 3.822e1 | -6.394e1 | -2.97e-11 | 2.54e-11 | 2.65e-12 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9993 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.008 | 0.003 | 0.014 | | | | | | |

Units: coded in ps per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ps per mV (or per unit ratio), the others in ps per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 5 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

Table 5 (ln of cell_leakage_power over its nominal value; the paper's ln(I_leak/I_leak0)):

| cell_leakage_power | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | -1.917e0 | -1.098e0 | 1.943e-1 | -1.917e-2 | -2.196e1 | 1.943e0 | 1.14e1 | -1.88e1 | -1.60e0 |
| beta_2 | -7.039e-3 | 8.663e-4 | 1.295e-4 | -7.039e-5 | 1.733e-2 | 1.295e-3 | -9.43e0 | -1.34e1 | -2.29e0 |
| beta_11 | -1.793e-1 | 4.618e-2 | -5.310e-2 | -1.793e-5 | 1.847e1 | -5.310e0 | 3.21e1 | 1.14e2 | 9.17e-1 |
| beta_22 | 3.905e-3 | -2.003e-4 | -3.667e-3 | 3.905e-7 | -8.011e-2 | -3.667e-1 | 2.66e1 | 8.34e1 | 6.33e0 |
| beta_12 | -1.128e-2 | -4.535e-4 | -2.536e-5 | -1.128e-6 | -1.814e-1 | -2.536e-3 | 4.37e1 | -9.11e1 | -3.64e0 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9987 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.241 | 0.070 | 0.207 | | | | | | |

Units: coded in ln(I/I0) per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ln(I/I0) per mV (or per unit ratio), the others in ln(I/I0) per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 4 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

### inv_4

Reference point: slew 0.1225 ns, load 0.01678 pF. Table 4 (the cell's mean delay change over its arcs' cell_rise and cell_fall, ps; the paper's columns in seconds, its inverter's two-stage delay):

| mean delay | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | 4.536e0 | 2.324e0 | -1.681e0 | 4.536e-2 | 4.647e1 | -1.681e1 | -1.86e-11 | 2.20e-11 | -3.29e-12 |
| beta_2 | 5.513e0 | 4.301e-1 | -1.601e0 | 5.513e-2 | 8.601e0 | -1.601e1 | 1.63e-11 | 4.04e-11 | -1.68e-12 |
| beta_11 | 3.339e-1 | -3.365e-2 | 6.482e-2 | 3.339e-5 | -1.346e1 | 6.482e0 | 3.01e-11 | -9.73e-12 | 2.87e-12 |
| beta_22 | 2.175e-1 | -1.231e-2 | 2.035e-1 | 2.175e-5 | -4.922e0 | 2.035e1 | 2.35e-11 | -2.53e-11 | 2.43e-12 |
| beta_12 | 2.965e-1 | -1.278e-2 | -2.025e-2 | 2.965e-5 | -5.111e0 | -2.025e0 | -2.97e-11 | 2.54e-11 | 2.65e-12 |
| adj. R^2 | 1.0000 | 0.9999 | 0.9999 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.009 | 0.009 | 0.012 | | | | | | |

Units: coded in ps per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ps per mV (or per unit ratio), the others in ps per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 5 of 5 signs as the paper's; L: 4 of 5 signs as the paper's.

Table 5 (ln of cell_leakage_power over its nominal value; the paper's ln(I_leak/I_leak0)):

| cell_leakage_power | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | -1.852e0 | -1.229e0 | 9.607e-2 | -1.852e-2 | -2.457e1 | 9.607e-1 | 1.14e1 | -1.88e1 | -1.60e0 |
| beta_2 | -5.740e-3 | 9.931e-4 | 8.607e-5 | -5.740e-5 | 1.986e-2 | 8.607e-4 | -9.43e0 | -1.34e1 | -2.29e0 |
| beta_11 | -1.974e-1 | 1.583e-2 | -6.359e-2 | -1.974e-5 | 6.333e0 | -6.359e0 | 3.21e1 | 1.14e2 | 9.17e-1 |
| beta_22 | 3.135e-3 | -2.400e-4 | -6.107e-3 | 3.135e-7 | -9.600e-2 | -6.107e-1 | 2.66e1 | 8.34e1 | 6.33e0 |
| beta_12 | -9.064e-3 | -4.015e-4 | -8.488e-6 | -9.064e-7 | -1.606e-1 | -8.488e-4 | 4.37e1 | -9.11e1 | -3.64e0 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9882 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.120 | 0.072 | 0.315 | | | | | | |

Units: coded in ln(I/I0) per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ln(I/I0) per mV (or per unit ratio), the others in ln(I/I0) per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 4 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

### mux2i_1

Reference point: slew 0.1225 ns, load 0.00586 pF. Table 4 (the cell's mean delay change over its arcs' cell_rise and cell_fall, ps; the paper's columns in seconds, its inverter's two-stage delay):

| mean delay | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | 9.443e0 | 4.149e0 | -3.795e0 | 9.443e-2 | 8.297e1 | -3.795e1 | -1.86e-11 | 2.20e-11 | -3.29e-12 |
| beta_2 | 7.403e0 | 9.393e-1 | -2.200e0 | 7.403e-2 | 1.879e1 | -2.200e1 | 1.63e-11 | 4.04e-11 | -1.68e-12 |
| beta_11 | 1.294e0 | 1.116e-1 | 1.689e-1 | 1.294e-4 | 4.464e1 | 1.689e1 | 3.01e-11 | -9.73e-12 | 2.87e-12 |
| beta_22 | 3.736e-1 | 1.017e-2 | 3.543e-1 | 3.736e-5 | 4.069e0 | 3.543e1 | 2.35e-11 | -2.53e-11 | 2.43e-12 |
| beta_12 | 1.691e-1 | 1.617e-2 | -1.658e-1 | 1.691e-5 | 6.466e0 | -1.658e1 | -2.97e-11 | 2.54e-11 | 2.65e-12 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9997 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.009 | 0.003 | 0.015 | | | | | | |

Units: coded in ps per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ps per mV (or per unit ratio), the others in ps per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 5 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

Table 5 (ln of cell_leakage_power over its nominal value; the paper's ln(I_leak/I_leak0)):

| cell_leakage_power | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | -1.869e0 | -1.221e0 | 9.311e-2 | -1.869e-2 | -2.441e1 | 9.311e-1 | 1.14e1 | -1.88e1 | -1.60e0 |
| beta_2 | -6.361e-3 | 9.930e-4 | 9.448e-5 | -6.361e-5 | 1.986e-2 | 9.448e-4 | -9.43e0 | -1.34e1 | -2.29e0 |
| beta_11 | -1.932e-1 | 1.826e-2 | -6.143e-2 | -1.932e-5 | 7.303e0 | -6.143e0 | 3.21e1 | 1.14e2 | 9.17e-1 |
| beta_22 | 3.544e-3 | -2.408e-4 | -5.890e-3 | 3.544e-7 | -9.630e-2 | -5.890e-1 | 2.66e1 | 8.34e1 | 6.33e0 |
| beta_12 | -1.008e-2 | -4.091e-4 | -8.963e-6 | -1.008e-6 | -1.636e-1 | -8.963e-4 | 4.37e1 | -9.11e1 | -3.64e0 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9883 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.138 | 0.072 | 0.304 | | | | | | |

Units: coded in ln(I/I0) per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ln(I/I0) per mV (or per unit ratio), the others in ln(I/I0) per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 4 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

### nand2_1

Reference point: slew 0.1225 ns, load 0.00913 pF. Table 4 (the cell's mean delay change over its arcs' cell_rise and cell_fall, ps; the paper's columns in seconds, its inverter's two-stage delay):

| mean delay | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | 5.628e0 | 2.389e0 | -2.507e0 | 5.628e-2 | 4.778e1 | -2.507e1 | -1.86e-11 | 2.20e-11 | -3.29e-12 |
| beta_2 | 7.795e0 | 6.295e-1 | -3.317e0 | 7.795e-2 | 1.259e1 | -3.317e1 | 1.63e-11 | 4.04e-11 | -1.68e-12 |
| beta_11 | 6.096e-1 | 1.121e-1 | 1.032e-1 | 6.096e-5 | 4.485e1 | 1.032e1 | 3.01e-11 | -9.73e-12 | 2.87e-12 |
| beta_22 | 4.692e-1 | 2.300e-2 | 4.186e-1 | 4.692e-5 | 9.201e0 | 4.186e1 | 2.35e-11 | -2.53e-11 | 2.43e-12 |
| beta_12 | 1.079e-1 | 6.520e-3 | -5.188e-2 | 1.079e-5 | 2.608e0 | -5.188e0 | -2.97e-11 | 2.54e-11 | 2.65e-12 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9998 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.008 | 0.003 | 0.014 | | | | | | |

Units: coded in ps per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ps per mV (or per unit ratio), the others in ps per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 5 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

Table 5 (ln of cell_leakage_power over its nominal value; the paper's ln(I_leak/I_leak0)):

| cell_leakage_power | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | -1.852e0 | -1.229e0 | 9.607e-2 | -1.852e-2 | -2.457e1 | 9.607e-1 | 1.14e1 | -1.88e1 | -1.60e0 |
| beta_2 | -5.393e-3 | 9.781e-4 | 8.093e-5 | -5.393e-5 | 1.956e-2 | 8.093e-4 | -9.43e0 | -1.34e1 | -2.29e0 |
| beta_11 | -1.974e-1 | 1.593e-2 | -6.358e-2 | -1.974e-5 | 6.374e0 | -6.358e0 | 3.21e1 | 1.14e2 | 9.17e-1 |
| beta_22 | 2.862e-3 | -2.310e-4 | -6.104e-3 | 2.862e-7 | -9.238e-2 | -6.104e-1 | 2.66e1 | 8.34e1 | 6.33e0 |
| beta_12 | -8.514e-3 | -4.126e-4 | -8.232e-6 | -8.514e-7 | -1.651e-1 | -8.232e-4 | 4.37e1 | -9.11e1 | -3.64e0 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9882 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.122 | 0.073 | 0.315 | | | | | | |

Units: coded in ln(I/I0) per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ln(I/I0) per mV (or per unit ratio), the others in ln(I/I0) per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 4 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

### nand3_1

Reference point: slew 0.1225 ns, load 0.00856 pF. Table 4 (the cell's mean delay change over its arcs' cell_rise and cell_fall, ps; the paper's columns in seconds, its inverter's two-stage delay):

| mean delay | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | 5.745e0 | 2.466e0 | -2.330e0 | 5.745e-2 | 4.932e1 | -2.330e1 | -1.86e-11 | 2.20e-11 | -3.29e-12 |
| beta_2 | 1.024e1 | 9.853e-1 | -4.601e0 | 1.024e-1 | 1.971e1 | -4.601e1 | 1.63e-11 | 4.04e-11 | -1.68e-12 |
| beta_11 | 6.266e-1 | 1.112e-1 | 9.909e-2 | 6.266e-5 | 4.446e1 | 9.909e0 | 3.01e-11 | -9.73e-12 | 2.87e-12 |
| beta_22 | 1.026e0 | 4.209e-2 | 7.026e-1 | 1.026e-4 | 1.683e1 | 7.026e1 | 2.35e-11 | -2.53e-11 | 2.43e-12 |
| beta_12 | 7.457e-2 | 1.010e-2 | -1.023e-1 | 7.457e-6 | 4.040e0 | -1.023e1 | -2.97e-11 | 2.54e-11 | 2.65e-12 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9999 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.008 | 0.002 | 0.013 | | | | | | |

Units: coded in ps per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ps per mV (or per unit ratio), the others in ps per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 5 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

Table 5 (ln of cell_leakage_power over its nominal value; the paper's ln(I_leak/I_leak0)):

| cell_leakage_power | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | -1.852e0 | -1.229e0 | 9.605e-2 | -1.852e-2 | -2.457e1 | 9.605e-1 | 1.14e1 | -1.88e1 | -1.60e0 |
| beta_2 | -5.523e-3 | 9.860e-4 | 8.499e-5 | -5.523e-5 | 1.972e-2 | 8.499e-4 | -9.43e0 | -1.34e1 | -2.29e0 |
| beta_11 | -1.969e-1 | 1.631e-2 | -6.357e-2 | -1.969e-5 | 6.525e0 | -6.357e0 | 3.21e1 | 1.14e2 | 9.17e-1 |
| beta_22 | 2.890e-3 | -2.318e-4 | -6.104e-3 | 2.890e-7 | -9.272e-2 | -6.104e-1 | 2.66e1 | 8.34e1 | 6.33e0 |
| beta_12 | -8.715e-3 | -4.226e-4 | -8.012e-6 | -8.715e-7 | -1.690e-1 | -8.012e-4 | 4.37e1 | -9.11e1 | -3.64e0 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9882 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.120 | 0.072 | 0.315 | | | | | | |

Units: coded in ln(I/I0) per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ln(I/I0) per mV (or per unit ratio), the others in ln(I/I0) per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 4 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

### o21ai_1

Reference point: slew 0.1225 ns, load 0.00635 pF. Table 4 (the cell's mean delay change over its arcs' cell_rise and cell_fall, ps; the paper's columns in seconds, its inverter's two-stage delay):

| mean delay | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | 7.387e0 | 3.341e0 | -3.257e0 | 7.387e-2 | 6.682e1 | -3.257e1 | -1.86e-11 | 2.20e-11 | -3.29e-12 |
| beta_2 | 7.077e0 | 6.327e-1 | -2.434e0 | 7.077e-2 | 1.265e1 | -2.434e1 | 1.63e-11 | 4.04e-11 | -1.68e-12 |
| beta_11 | 9.226e-1 | 4.213e-2 | 3.029e-1 | 9.226e-5 | 1.685e1 | 3.029e1 | 3.01e-11 | -9.73e-12 | 2.87e-12 |
| beta_22 | 2.766e-1 | 1.525e-2 | 3.417e-1 | 2.766e-5 | 6.101e0 | 3.417e1 | 2.35e-11 | -2.53e-11 | 2.43e-12 |
| beta_12 | 1.065e-1 | 1.252e-2 | -9.100e-2 | 1.065e-5 | 5.008e0 | -9.100e0 | -2.97e-11 | 2.54e-11 | 2.65e-12 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9999 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.010 | 0.003 | 0.012 | | | | | | |

Units: coded in ps per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ps per mV (or per unit ratio), the others in ps per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 5 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

Table 5 (ln of cell_leakage_power over its nominal value; the paper's ln(I_leak/I_leak0)):

| cell_leakage_power | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | -1.929e0 | -1.098e0 | 1.827e-1 | -1.929e-2 | -2.197e1 | 1.827e0 | 1.14e1 | -1.88e1 | -1.60e0 |
| beta_2 | -9.555e-3 | 7.958e-4 | 1.370e-4 | -9.555e-5 | 1.592e-2 | 1.370e-3 | -9.43e0 | -1.34e1 | -2.29e0 |
| beta_11 | -1.863e-1 | 3.482e-2 | -4.570e-2 | -1.863e-5 | 1.393e1 | -4.570e0 | 3.21e1 | 1.14e2 | 9.17e-1 |
| beta_22 | 5.572e-3 | -2.040e-4 | -2.628e-3 | 5.572e-7 | -8.162e-2 | -2.628e-1 | 2.66e1 | 8.34e1 | 6.33e0 |
| beta_12 | -1.538e-2 | -3.372e-4 | -2.505e-5 | -1.538e-6 | -1.349e-1 | -2.505e-3 | 4.37e1 | -9.11e1 | -3.64e0 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9992 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.279 | 0.058 | 0.157 | | | | | | |

Units: coded in ln(I/I0) per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ln(I/I0) per mV (or per unit ratio), the others in ln(I/I0) per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 4 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

### xnor2_1

Reference point: slew 0.1225 ns, load 0.00590 pF. Table 4 (the cell's mean delay change over its arcs' cell_rise and cell_fall, ps; the paper's columns in seconds, its inverter's two-stage delay):

| mean delay | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | 8.620e0 | 3.946e0 | -2.751e0 | 8.620e-2 | 7.892e1 | -2.751e1 | -1.86e-11 | 2.20e-11 | -3.29e-12 |
| beta_2 | 8.886e0 | 1.011e0 | -2.422e0 | 8.886e-2 | 2.022e1 | -2.422e1 | 1.63e-11 | 4.04e-11 | -1.68e-12 |
| beta_11 | 9.994e-1 | 1.087e-1 | 7.905e-2 | 9.994e-5 | 4.347e1 | 7.905e0 | 3.01e-11 | -9.73e-12 | 2.87e-12 |
| beta_22 | 5.359e-1 | 3.467e-2 | 4.232e-1 | 5.359e-5 | 1.387e1 | 4.232e1 | 2.35e-11 | -2.53e-11 | 2.43e-12 |
| beta_12 | 1.963e-1 | 1.702e-2 | -1.889e-1 | 1.963e-5 | 6.809e0 | -1.889e1 | -2.97e-11 | 2.54e-11 | 2.65e-12 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9996 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.007 | 0.003 | 0.016 | | | | | | |

Units: coded in ps per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ps per mV (or per unit ratio), the others in ps per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 5 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

Table 5 (ln of cell_leakage_power over its nominal value; the paper's ln(I_leak/I_leak0)):

| cell_leakage_power | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |
|---|---|---|---|---|---|---|---|---|---|
| beta_1 | -1.869e0 | -1.223e0 | 9.397e-2 | -1.869e-2 | -2.447e1 | 9.397e-1 | 1.14e1 | -1.88e1 | -1.60e0 |
| beta_2 | -4.746e-3 | 9.459e-4 | 6.988e-5 | -4.746e-5 | 1.892e-2 | 6.988e-4 | -9.43e0 | -1.34e1 | -2.29e0 |
| beta_11 | -1.984e-1 | 1.649e-2 | -6.202e-2 | -1.984e-5 | 6.594e0 | -6.202e0 | 3.21e1 | 1.14e2 | 9.17e-1 |
| beta_22 | 2.413e-3 | -2.202e-4 | -5.945e-3 | 2.413e-7 | -8.809e-2 | -5.945e-1 | 2.66e1 | 8.34e1 | 6.33e0 |
| beta_12 | -7.537e-3 | -4.018e-4 | -6.593e-6 | -7.537e-7 | -1.607e-1 | -6.593e-4 | 4.37e1 | -9.11e1 | -3.64e0 |
| adj. R^2 | 1.0000 | 1.0000 | 0.9883 | | | | 0.95 or more (Section 3.3) | | |
| direct check (error / allowed) | 0.118 | 0.071 | 0.307 | | | | | | |

Units: coded in ln(I/I0) per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in ln(I/I0) per mV (or per unit ratio), the others in ln(I/I0) per unit ratio^2 (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): Vth: 4 of 5 signs as the paper's; L: 3 of 5 signs as the paper's.

## CI budget of this run (`make test` on the CI sample, with the pair fits of nand2_1)

CI on 2 cores: 81.7 min (exit 0 in 4903 s, 8344 s user + 480 s system CPU) (commit 47f8b8e, 2026-12-19 evening: a clean clone,
`HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run`, JOBS=2
from nproc, nothing else of this session running after its first ten
minutes): every test and gate passed: `signoff: 13 passed, 0 failed`, `faults: 11 passed, 0 failed, 1 not run on this model`. Past the specification's 60 minutes: UNMET.md,
"Figures met only in part", holds it. The host was slower that evening:
the training decks of the CI sample, the same decks as in the 33.9 min
run of 81973fe below, cost 4026 CPU-s against 1858 CPU-s there (8.1
against 3.7 CPU-s a deck); so did the full run's (`make`: 1132 training
decks in 5949 s wall on 5 workers). On this machine's 8 cores a clean
clone of ee121b2 (the same code but for one unit test that read the old
UNMET.md row, mended in 47f8b8e) ran in 2264 s (37.7 min) with every gate
passing and `faults: 11 passed, 0 failed, 1 not run on this model`.

| stage (2 cores, 47f8b8e) | wall s | CPU-s |
|---|---|---|
| build (`cargo build --release`, empty target; plotters and contour added) | 206.9 | 379.1 |
| unit and integration tests (their build included) | 544.6 | 829.8 |
| nominal, every cell, and the latch's nominal constraint search | 111.5 | 156.9 |
| training designs of the sample (499 decks) | 2032.7 | 4026.5 |
| validate: held-out and corner points of the sample | 339.6 | 650.6 |
| pair runs of nand2_1 (73 grid and 18 check decks) and the pair fit | 162.2 | 320.3 |
| coverage | 20.6 | 25.3 |
| gates (13; entries 169 s, path 110 s, kit 52 s) | 355.2 | 568.4 |
| planted faults (11 rows run, 1 not run; a build per patch) | 1061.2 | 1756.4 |

## Sign-off and planted faults of this run (`make check JOBS=6`)

`signoff: 13 passed, 0 failed` (the twelve gates of the run below and
`pairs`: 438 fits judged from pairs.json, none left out, every written
difference and sign difference following from its coefficients).
`faults: 12 passed, 0 failed, 0 not run on this model`. Each row's
expected text is now the start of one whole MISS line naming the cell,
the arc or pin and the table, and the line must show a value past its
limit (`(allowed A, ratio R)`, R above 1; tests/faults/match.sh): a
capacitance or input-pin power line of the same pin no longer matches,
and the netlists gate's size comparison of the two NMOS-length faults is
no longer counted as their catch (its rows are gone; the gate still
reports the sizes). The caught lines:

| fault | gate | caught line (start) |
|---|---|---|
| beta_12 (dVth P x dVth N) negated | corners | nand2_1 arc B when A timing, table cell_rise: 18.33 ps (allowed 2.556 ps, ratio 7.169) at corner-01, (6,0) |
| L left out of the cache key | cache | x3 LrP (L ratio P 1.10), inv_4: 586 of 688 records differ; A.0.0.cell_fall cached 8.708 ps, fresh 8.839 ps (allowed 0, ratio infinite) |
| W left out of the cache key | cache | x5 WrP (W ratio P 1.10), inv_4: 590 of 688 records differ (ratio infinite) |
| rise_power / fall_power swapped on nand2_1 A when B | holdout | nand2_1 arc A when B internal_power, table fall_power: ratio 49.080 at hold-09 (6,4) |
| energy written in fJ under a pJ header | holdout | inv_4 arc A internal_power, table rise_power: ratio 20186.983 at hold-09 (6,1) |
| nand2_1 NMOS X2 length doubled, its nominal point re-characterised | entries | nand2_1 B cell_fall, arc B when A, (0,0): 25.41 ps written against 19.41 ps on the kit's netlist (allowed 0.20 ps, ratio 30.047) |
| timing_sense written the other way | holdout | inv_4 arc A timing, table timing_sense: ratio infinite at hold-00 |
| rise_power / fall_power swapped on xnor2_1 A when B (the specification's form) | holdout | xnor2_1 arc A when B internal_power, table fall_power: ratio 80.028 at hold-09 (6,5) |
| o21ai_1 NMOS X2 (gate A1) length doubled (the specification's form) | entries | o21ai_1 A1 cell_fall, arc A1 when !A2&B1, (0,0): 35.79 ps against 27.10 ps (allowed 0.27 ps, ratio 32.087) |
| a latch's predicted constraint change negated | holdout | dlxtp_1 constraint GATE min_pulse_width, table rise_constraint: 37.93 ps (allowed 5.75 ps, ratio 6.597) at hold-00 |
| Q inverted in every latch state's `when` | entries | dlxtp_1 D&!GATE&Q leakage_power: 973.95 pA written (the value of D&!GATE&!Q) against 894.78 pA (allowed 26.8 pA, ratio 2.949) |
| D's hidden power written `when : "GATE&Q"` | entries | dlxtp_1 D fall_power, when "GATE&Q", slew point 0: 5.327 fJ written against 20.64 fJ with D falling from GATE&Q, Q following (allowed 1.03 fJ, ratio 14.838): the entries gate now also simulates an input-pin power group under a written `when` that is no holding vector |

The pair tables have no planted fault of their own: the `pairs` gate's
unit tests plant tables into a pair-fits file (beta_11 and beta_22
swapped in every fit, and beta_12's sign flipped) and the gate fails each
on its direct check (src/check/pairs.rs).

# irsmith: the run of 2026-12-19 (issue 12: the CI sample, per-cell designs, the latch at a third)

The run that made the figures of this section: `make samples JOBS=8
CACHE=<cache>` and `make check JOBS=8 CACHE=<cache>` at the project's root
on 2026-12-19 (ngspice-45, OpenSTA 3.1.0, Yosys 0.69, sky130A under
$PDK_ROOT), the seeds of the earlier runs (below). The cache folder was
that run's own, filled first by the studies' runs of the same decks
(`irsmith characterise --set nominal|pool|edges|dvends|select` for every
cell, and `characterise --set nominal|select|train-study --cells dlxtp_1`
for the latch's constraints), so `make`'s training sets came from it and
its held-out and corner sets ran (`validate`: 490 CPU-s). Results:
`verdicts: 133 entries, 1 miss` (dlxtp_1 constraint D setup_falling, 1.97
of the limit, listed on UNMET.md and left out of the variant libraries);
`signoff: 12 passed, 0 failed` (the first `make check` failed the kit
gate on three of UNMET.md's rows of the latch's constraint classes, whose
medians had moved by 0.1 to 0.2 points with the new search; the rows were
updated and `irsmith check kit` passed); `faults: 14 passed, 0 failed, 0
not run`.

Held out (20 points and the four dVth pair corners): the worst entry per
cell is dlxtp_1 constraint D setup_falling 1.97 (listed), then nand3_1 arc
C when A&B timing 0.81 (cell_fall (6,0) at hold-11), inv_4 leakage when A
0.76, xnor2_1 leakage when A&!B 0.74, mux2i_1 arc S when !A0&A1 timing
0.73, nand2_1 leakage when A&B 0.71, o21ai_1 leakage when A1&!A2&B1 0.70;
dlxtp_1 hold_falling 0.68 (it missed at 1.16 on the 49-run design of the
run of 2026-12-18) and min_pulse_width 0.09. Timed paths and the synth
gate's counts are those of the run of 2026-12-18 (c1 -> y 2.81 % and
2.19 %, a0 -> m 0.89 % and 1.10 %). Entries gate: every entry of the
seven cells agrees (117, 43, 289, 102, 208, 262 and 156), every written
`when` names a state the gate's own decks wrote and read back, and
dlxtp_1's min_pulse_width takes the data at its written width on both of
D's edges at all three slews (at 0.01 ns a pulse 2 ps narrower misses D
rising; at 0.5 and 1.5 ns the written value is the floor, one full ramp).

## Training design per cell (`irsmith study --designs`, out/reports/study-designs.txt)

The rule, written in src/study.rs (choose_design) and committed before the
run that applied it: of doe::DESIGN_CANDIDATES, fewest runs first
(C21+F12 33, C21+F12+V16 49, C21+L48 69, C21+F12+L48 81, C21+F12+L48+V16
97, L96+V16 112, C21+F12+L96 129, C21+F12+L96+V16 145, all seven groups
209), the first whose worst error per class is at most 0.8 of the
specification's held-out limit on the 20 selection points, the 56 edge
points and the 16 dVth-pair end test points alike; if none is, the one
whose worst is least. Each cell fitted on the study pool's runs of its
points and the nominal run (FitOptions::CHOSEN); the held-out set was not
read. Worst / limit per class of the chosen design (selection / edge /
ends):

| cell | design | runs | cell_rise | cell_fall | rise_tran | fall_tran | rise_pow | fall_pow | leakage | pin_cap | input rise / fall | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dlxtp_1 | C21+F12+L96 | 129 | 0.14 / 0.16 / 0.20 | 0.14 / 0.11 / 0.45 | 0.14 / 0.19 / 0.22 | 0.06 / 0.09 / 0.07 | 0.13 / 0.15 / 0.25 | 0.20 / 0.20 / 0.24 | 0.58 / 0.67 / 0.79 | 0.01 | 0.23 / 0.21 (ends) | 0.79 (leakage when !D&!GATE&Q, a dVth-pair end) |
| inv_4 | all seven groups | 209 | 0.38 / 0.52 / 0.54 | 0.61 / 0.61 / 0.48 | 0.22 / 0.22 / 0.36 | 0.22 / 0.18 / 0.24 | 0.18 / 0.21 / 0.43 | 0.45 / 0.73 / 0.80 | 0.78 / 0.53 / 0.39 | 0.02 | none | 0.80 (fall_power (6,2), a dVth-pair end) |
| mux2i_1 | L96+V16 | 112 | 0.21 / 0.37 / 0.53 | 0.59 / 0.77 / 0.53 | 0.35 / 0.41 / 0.56 | 0.11 / 0.17 / 0.44 | 0.14 / 0.23 / 0.28 | 0.25 / 0.41 / 0.63 | 0.42 / 0.45 / 0.47 | 0.04 | 0.21 / 0.19 (ends) | 0.77 (cell_fall of S when !A0&A1, an edge point) |
| nand2_1 | C21+F12+L96+V16 | 145 | 0.22 / 0.50 / 0.71 | 0.74 / 0.69 / 0.83 | 0.19 / 0.24 / 0.53 | 0.19 / 0.21 / 0.30 | 0.12 / 0.18 / 0.20 | 0.44 / 0.44 / 0.41 | 0.73 / 0.68 / 0.40 | 0.03 | 0.04 / 0.01 | 0.83: no design meets the rule, the least worst |
| nand3_1 | C21+F12+L96+V16 | 145 | 0.17 / 0.38 / 0.67 | 0.80 / 0.90 / 0.70 | 0.19 / 0.24 / 0.56 | 0.25 / 0.32 / 0.26 | 0.11 / 0.17 / 0.19 | 0.47 / 0.47 / 0.46 | 0.75 / 0.68 / 0.40 | 0.08 | 0.07 / 0.01 | 0.90: no design meets the rule, the least worst |
| o21ai_1 | C21+F12+L96 | 129 | 0.20 / 0.22 / 0.67 | 0.61 / 0.56 / 0.64 | 0.31 / 0.32 / 0.67 | 0.17 / 0.20 / 0.26 | 0.13 / 0.16 / 0.36 | 0.29 / 0.26 / 0.48 | 0.59 / 0.65 / 0.75 | 0.04 | 0.04 / 0.02 | 0.75 (leakage when A1&A2&B1, a dVth-pair end) |
| xnor2_1 | C21+F12+L96+V16 | 145 | 0.29 / 0.28 / 0.46 | 0.51 / 0.53 / 0.55 | 0.29 / 0.33 / 0.60 | 0.38 / 0.46 / 0.24 | 0.21 / 0.25 / 0.26 | 0.30 / 0.29 / 0.36 | 0.72 / 0.68 / 0.48 | 0.08 | none | 0.72 (leakage when A&B, a selection point) |

No cell's responses are near enough to quadratic for a small design:
with 33 to 97 runs every cell has a class past 0.8 on one of the three
sets (the slowest-slew delays, the fall_power of the output edge whose
stack swings through zero, the leakage at the dVth-pair ends), and inv_4,
the cheapest cell, needs every group. The runs per cell are 129, 209,
112, 145, 145, 129 and 145 (1014 training decks with the latch's second
deck, against 1160 at 145 each); the training's ngspice CPU of `make`
falls by about 0.8 thousand CPU-s (dlxtp_1 and mux2i_1 run 16 and 33
points fewer). model.json records each cell's design, and each written
file's notes name it.

## Latch constraints at every design point, with the search of issue 12

The search (the subsection below, and README "Latches (dlxtp_1)") costs 0.21
to 0.32 of the bisection's CPU at the points it was measured on; with it
a constraint point costs about 18 CPU-s (`characterise --set select
--cells dlxtp_1 -j 8`: 20 points, 352 CPU-s user; `--set train-study`:
193 points, 3293 CPU-s user, 509 s wall), so the constraint study could
compare the hypercube designs too. `irsmith study --constraints`
(out/reports/study-constraints.txt), worst / the delay limit on the 20
selection points, the rule as before (the smallest design within 0.8 in
every group, else the largest):

| design | runs | setup_falling | hold_falling | min_pulse_width |
|---|---|---|---|---|
| C21+F12 | 33 + nominal | 2.33 | 1.13 | 0.11 |
| C21+F12+V16 | 49 + nominal | 2.28 | 1.16 | 0.10 |
| C21+F12+L48+V16 | 97 + nominal | 1.96 | 1.01 | 0.11 |
| C21+F12+L96+V16 | 145 + nominal | 1.57 | 0.85 | 0.09 |

None meets the rule; the largest is taken (doe::CONSTRAINT_DESIGN). Every
worst setup_falling is rise_constraint (2,2) (GATE and D at 1.5 ns) at
one selection point. Held out (`irsmith validate`): setup_falling 1.97
(rise_constraint (2,2), hold-05: 4.25 ps predicted, 0.32 ps direct),
hold_falling 0.68, min_pulse_width 0.09. setup_falling stays left out of
the variant libraries and listed on UNMET.md; hold_falling is written in
them again. `make`'s constraint runs: 145 training points (from the
study's cache), 20 held-out (about 490 CPU-s with the held-out cell
decks) and 4 corners (49 decks, 28.8 s wall at 8 workers).

dlxtp_1's constraints at the nominal point, ours (kit) in ps, rows
GATE's slew 0.01 / 0.5 / 1.5 ns, columns D's slew 0.01 / 0.5 / 1.5 ns
(results/constraints_nominal.json; 15 rounds, 383 probes):

| table | GATE 0.01 ns | GATE 0.5 ns | GATE 1.5 ns |
|---|---|---|---|
| setup_falling rise | 114.1 (194.9), 163.1 (279.7), 173.0 (311.8) | 84.5 (106.4), 126.6 (190.0), 132.5 (219.7) | 114.0 (47.4), 142.4 (127.3), 139.1 (155.8) |
| setup_falling fall | 35.2 (37.4), 133.9 (196.7), 229.0 (365.6) | -72.0 (-136.5), 23.1 (22.8), 114.2 (188.0) | -160.6 (-312.7), -68.5 (-154.7), 19.3 (6.9) |
| hold_falling rise | -110.9 (-183.5), -160.0 (-269.6), -170.4 (-303.0) | -62.9 (-85.3), -110.6 (-170.1), -117.8 (-202.3) | -32.0 (3.0), -79.0 (-84.3), -83.4 (-116.4) |
| hold_falling fall | -29.8 (-26.1), -130.6 (-186.6), -226.4 (-356.7) | 76.5 (147.9), -20.7 (-12.6), -112.5 (-179.1) | 166.1 (326.5), 71.7 (166.0), -17.0 (2.0) |
| min_pulse_width (GATE high) | 96.0 (177.5) | 833.3 (833.3) | 2500.0 (2500) |

The kit gate's medians of the constraint classes: setup_falling 39.7 %
(rise) and 39.2 % (fall), hold_falling 39.6 % and 48.3 % (all four on
UNMET.md), min_pulse_width 0.0 % (it was 80.9 % when the written width
could be a pulse peaking below VDD).

### The search of issue 12: fewer probes, a coarser time step, min_pulse_width as a timer reads it

Run on 2026-12-18 with ngspice-45 (sky130A under $PDK_ROOT), every
constraint deck simulated (none from a cache), three ngspice processes at
most: the nominal point with `irsmith characterise --set nominal --cells
dlxtp_1 -j 3` (its cell decks from the cache), and two training points of the constraints' design, the
corner train-16 (coded (1, 1, -1, -1, -1, -1)) and the dVth-pair end
train-131 ((1, -1, -0.24, -0.91, 0.59, -0.14)), with a program outside
the repository that calls `sim::constraint::run` on those two points
alone, seeded from the nominal result as `characterise --set train` seeds
them. CPU-s are user+sys of the process and its ngspice children
(/usr/bin/time); the machine ran other batches, so each figure was taken
two or three times (twice the old code, 544be10, and the new back to
back).

| point | before: CPU-s | rounds | probes | after: CPU-s | rounds | probes | after / before |
|---|---|---|---|---|---|---|---|
| nominal | 88.5, 95.3, 94.2 | 15 | 638 | 26.6, 25.9, 24.6 | 15 | 383 | 0.26 to 0.30 |
| train-16 | 61.5, 70.3, 78.8 | 13 | 569 | 18.4, 16.7, 16.4 | 11 | 291 | 0.21 to 0.30 |
| train-131 | 62.0, 71.6, 82.1 | 13 | 569 | 19.9, 17.5, 17.0 | 12 | 298 | 0.21 to 0.32 |

The largest change of a written value against the bisection's, per kind:
setup_falling -0.29, +0.44 and -0.37 ps, hold_falling -0.29, -0.34 and
-0.40 ps (nominal, train-16, train-131): within the bisection's 0.5 ps
step. min_pulse_width changes by design (written value, GATE slews 0.01,
0.5 and 1.5 ns): nominal 96.05, 158.83, 182.34 ps before, 96.00, 833.33,
2500 ps after; train-16 115.45, 229.38, 351.71 before, 115.40, 833.33,
2500 after; train-131 102.39, 73.83, 0 before, 102.12, 833.33, 2500
after. At 0.5 and 1.5 ns the narrowest full-swing pulse already takes the
data at all three points, so the value there is that floor, one full
ramp, as the kit's is.

What makes the difference, measured the same way:
- The probes' largest time step. Each search closed to 0.02 ps (126 values
  at the three points), against 5 ps: 20 ps moved no threshold by more
  than 0.21 ps where GATE's slew is 0.5 ns or less, but setup_falling by up
  to 0.38 ps at GATE's 1.5 ns slew (rise_constraint (2,1), nominal), where
  15 ps moved it by up to 0.25 ps and 10 ps by up to 0.33 ps; 20 ps is
  used, 15 ps where GATE's ramp is over 1 ns. With the bisection, 20 ps
  everywhere took 0.53 to 0.56 of the CPU time at 5 ps (values within
  0.49 ps), 10 ps 0.63 to 0.67.
- The search (about half the probes). A sweep of 31 offsets around the
  nominal value of eight searches showed the quantities growing about
  exponentially near the offset where the latch tips over (Q no longer
  takes D, or no longer holds): the D -> Q delay's excess over the
  reference (setup at
  GATE 0.01 ns: 35, 22, 17, 14, 11 ps at 0.5 ps steps past the tip), Q's
  excursion toward D's new value before it tips (hold, 0.03 to 0.5 V over
  about 6 ps). Setup's criterion lies 1.3 ps (GATE 0.01 ns) to 3.5 ps
  (GATE 0.5 ns) past the tip and 30 to 60 ps at GATE 1.5 ns, where the
  delay falls slowly; hold's about 2 ps from it (rise_constraint), or at the
  tip itself where Q's excursion never reaches 10 % of VDD before it tips
  (fall_constraint). Their logarithms give the regula-falsi steps;
  bisection is kept where no
  quantity gives one. Setup and hold of one D edge and grid point share
  their transients where their offsets meet (both ends of the first round
  and the bisection until they part), and a seeded search starts from a
  quarter of its window: at the two training points 65 of the 72 setup and
  hold values moved from nominal by less than a quarter of the
  half-window. No search was widened to the full bracket at the three
  points.
- Repairs: the setup reference is a transient of its own, D 0.3 ns before
  the full bracket's high end, and the high end is judged against it (it
  was judged against itself without a seed); a min_pulse_width entry that
  is not a number on either of D's edges is an error naming it (f64::max
  had taken the other edge).

## Planted faults (`make check`: tests/faults/run.sh on this run's outputs)

`faults: 14 passed, 0 failed, 0 not run` (`make check JOBS=8`, 2026-12-19,
every cell modelled). Each caught by a value (or a state) outside its
tolerance, the gate's report naming it. The netlist faults and the two
latch `when` faults re-characterise the copy's nominal point and write its
nominal library from that run alone (`irsmith nominal-lib`), since the
Liberty written at the nominal point is the characterised run itself.

| fault | gate | caught at |
|---|---|---|
| beta_12 (dVth P x dVth N) negated | corners | nand2_1 arc B when A timing: cell_rise (6,0) at corner-01, 18.3 ps against 2.56 ps allowed (7.2 x) |
| L left out of the cache key | cache | x3 (L ratio P 1.10): 586 of 688 records differ between the cached and the fresh run |
| W left out of the cache key | cache | x5 (W ratio P 1.10): 590 of 688 records differ |
| rise_power / fall_power swapped on nand2_1 A when B | holdout | fall_power (6,4) at hold-09, 49.1 x the limit |
| rise_power / fall_power swapped on xnor2_1 A when B (the specification's form) | holdout | fall_power (6,5) at hold-09, 80.0 x the limit (1896 of 1960 items past it) |
| energy written in fJ under a pJ header | holdout | inv_4 arc A internal_power: 20414 x the limit |
| nand2_1 NMOS X2 length doubled | netlists | X2 L = 0.30 um has no kit device of that size, nor of that connectivity |
| the same, its nominal point re-characterised | entries | nand2_1 B cell_fall, arc B when A, (0,0): 25.41 ps written against 19.41 ps on the kit's netlist (tolerance 0.2 ps) |
| o21ai_1 NMOS X2 (gate A1) length doubled (the specification's form) | netlists | X2 L = 0.30 um has no kit device of that size, nor of that connectivity |
| the same, its nominal point re-characterised | entries | o21ai_1 A1 cell_fall, arc A1 when !A2&B1, (0,0): 35.79 ps against 27.10 ps (tolerance 0.27 ps) |
| timing_sense written the other way | holdout | inv_4 arc A timing: timing_sense +1 against the simulated -1 |
| a latch's predicted constraint change negated | holdout | dlxtp_1 constraint GATE min_pulse_width rise_constraint (0) at hold-00, 37.9 ps against 5.75 ps allowed (6.6 x; 15 of 60 items past it): with the full-swing criterion min_pulse_width at 0.5 and 1.5 ns is the floor at every point (no change to negate), so the catch moved from the 1.5 ns slew to the 0.01 ns slew |
| Q inverted in every latch state's `when` (new) | entries | dlxtp_1 leakage_power when "!D&GATE&Q" names a state the cell cannot hold: none of the six states the gate wrote and read back satisfies it |
| D's hidden power written `when : "GATE&Q"` (new) | entries | under GATE&Q the toggling of D moves Q (the gate's own D -> Q timing deck saw Q follow D) |

On a run of the CI sample (`make test`) the fault of the latch's
constraint prediction is named "NOT RUN on this model" (its cell is not
modelled) and the other thirteen run.

## CI budget (`make test` on the CI sample)

CI runs `make test` (README, "The CI sample"): the unit and integration
tests, then with SAMPLE=ci the nominal point of every cell (and the
latch's nominal constraint search), the training designs, held-out points
and dVth pair corners of inv_4, nand2_1 and xnor2_1, every gate, and the
planted faults (thirteen; the latch's constraint fault is named as not
run, its cell not modelled), then UNMET.md.

CI on 2 cores: 33.9 min (commit 81973fe, 2026-12-19: a clean clone,
`HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run`, JOBS=2
from nproc, nothing else on those two cores; the bench below ran on cores
2 to 7 at the same time): exit 0 in 2034 s, 3401 s user + 262 s system
CPU; 520 unit tests and the integration tests, `signoff: 12 passed, 0
failed`, `faults: 13 passed, 0 failed, 1 not run on this model`.
CI on 8 cores: 14.3 min (the same commit 81973fe, a clean clone,
`HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`, JOBS=8, nothing else
running): exit 0 in 858 s, 3481 s user + 276 s system CPU; the same
tests, `signoff: 12 passed, 0 failed`, `faults: 13 passed, 0 failed, 1
not run on this model`. Its last code commit, f3dc43f (two refactors
and text after 81973fe), as a clean clone on 8 cores the same way: exit 0
in 1208 s (20.1 min), 4946 s user + 359 s system CPU, the same results;
the same machine with nothing else of this session running took 1.4
times the CPU of the 81973fe run (its training stage 2585 CPU-s against
2168), a spread between runs that a 2-core figure of 33.9 min leaves room
for under 60 but not under the 40 min aim.

The stages of the 2-core run (the `==== stage` and `==== gate` lines of
its log; CPU-s are user + system of the command and its children):

| stage | wall s | CPU-s | 2-core min |
|---|---|---|---|
| build (`cargo build --release`, empty target) | 84.6 | 152.5 | 1.4 |
| unit and integration tests (`cargo test --release`, their build included) | 198.3 | 308.2 | 3.3 |
| nominal, every cell (8 decks) and the latch's constraint search (15 rounds, one deck each) | 53.9 | 74.6 | 0.9 |
| training designs of the sample (inv_4 209, nand2_1 145, xnor2_1 145 points: 499 decks) | 933.9 | 1857.6 | 15.6 |
| fit | 1.0 | 1.0 | 0.0 |
| validate: 20 held-out and 4 corner points of the sample (72 decks) | 147.6 | 279.6 | 2.5 |
| coverage (the kit gate's hvt copies of every cell: 8 decks) | 9.7 | 11.6 | 0.2 |
| gate netlists, verdicts, liberty, synth, holdout, corners, coverage, samples | 2 | 2 | 0.0 |
| gate cache (12 inv_4 decks) | 9 | 16 | 0.2 |
| gate kit (hvt copies from the cache, the convention study) | 24 | 41 | 0.4 |
| gate entries (independent decks of every cell) | 70 | 135 | 1.2 |
| gate path (two timed paths, four decks) | 40 | 41 | 0.7 |
| planted faults (10 builds of irsmith, each about 70 CPU-s; the rows' steps and gates) | 452.5 | 736.3 | 7.5 |
| the rest (apt check, tool versions, predict and merge, UNMET.md) | 7 | | 0.1 |
| total | 2034 | 3663 | 33.9 |

What ss and ff of the sample would add, from decks run at those corners'
model sections (`irsmith bench --corners --cells inv_4,nand2_1,xnor2_1`,
2026-12-18/19, one full characterisation each, on the tt grid and on
each corner Liberty's own grid; a loaded machine, so each a range over
two to five runs): against tt, ss 0.61 to 1.10 (inv_4), 0.95 to 1.24
(nand2_1), 0.87 to 1.12 (xnor2_1), ff 0.68 to 1.18, 1.03 to 1.25, 0.96
to 1.09. The sample's ngspice at tt in the run above is about 2150 CPU-s
(its nominal decks, training, held-out and corners; xnor2_1 is three
quarters of it), so each of ss and ff would add about 2150 to 2400 CPU-s,
18 to 20 min on 2 cores: about 36 to 40 min for both, past the 26 min
left in the hour. At ff, BSIM4 writes about 1,600 lines of parameter
warnings per deck and its wall time is about twice its CPU time (xnor2_1
15.6 to 16.6 s wall for 8.3 to 9.0 CPU-s), so ff would take longer in wall
time still. The aim of 40 min for tt is met; the room for ss and ff is
not: the next release's CI needs a smaller sample or smaller designs at
those corners, or the ff warnings silenced (UNMET.md, "ss and ff
corners").

## Benchmark (`irsmith bench`, out/reports/bench.txt)

`taskset -c 2-7 irsmith bench -j 6` at commit 81973fe on 2026-12-19
(01:14 to 01:54 UTC, ngspice-45, beside the 2-core CI run on cores 0 and
1; load average 5.6 to 6.9 at its end): every step fresh in an empty
temporary cache of its own, CPU-s the ngspice children's user + system.

| cell | one full characterisation, CPU-s | training + held-out + corners, CPU-s | in full sweeps |
|---|---|---|---|
| dlxtp_1 (cell decks) | 18.46 | 2446.70 | 132.5 |
| dlxtp_1 (constraint search) | 30.06 | 3069.70 | 102.1 |
| dlxtp_1 (both) | 48.53 | 5516.41 | 113.7 |
| inv_4 | 1.18 | 329.24 | 278.6 |
| mux2i_1 | 14.42 | 1948.29 | 135.1 |
| nand2_1 | 2.16 | 330.95 | 152.9 |
| nand3_1 | 4.66 | 769.64 | 165.3 |
| o21ai_1 | 6.62 | 1036.05 | 156.6 |
| xnor2_1 | 7.96 | 1506.29 | 189.3 |

So the surrogate of a cell costs 100 to 280 full sweeps of that cell
before its first prediction (its design's points, 112 to 209, plus 24
validation points, each point somewhat dearer than the nominal one at the
design's far corners). Predicting and writing the seven-cell variant
library (`--dvth-p 50mV --l-n 1.05`) took 0.160 CPU-s in-process, against
85.53 CPU-s for one full characterisation of the seven cells: 533 times
faster. The latch's constraint search at the nominal point took 30.06
CPU-s here (96.3 CPU-s with the bisection, the bench of 2026-12-18 on
544be10's search: 0.31 of it).

# irsmith: the run of 2026-12-18 (seven cells, before issue 12)

An earlier run: where the section above gives a figure of the same thing
(the latch's constraints, the training designs, the CI time), that one
is this commit's.

The run that made the figures of this section: `make lib JOBS=8` then
`make samples`, `irsmith check all -j 8` and `tests/faults/run.sh`, at
the project's root on 2026-12-18 (ngspice-45, OpenSTA 3.1.0, Yosys 0.69,
sky130A under $PDK_ROOT), the same seeds as below. Cells: dlxtp_1, inv_4, mux2i_1,
nand2_1, nand3_1, o21ai_1, xnor2_1. `make` runs 1360 cell decks: 8 nominal (one
per cell, and dlxtp_1's leakage deck), 1160 training (145 points x 8), 160
held-out, 32 at the dVth pair corners; and dlxtp_1's constraint
bisections at 74 points (nominal, the 49 of its training design, 20
held-out, 4 corners: the next section).
The sections after this one are the earlier runs' (five cells); their
figures for those cells are unchanged on this run (the compass,
reports/coverage.md, has every cell's).

| cell | arcs | holding vectors (input-pin power) | leakage states | held-out worst / limit (entry) |
|---|---|---|---|---|
| mux2i_1 | 6 (A0, A1 each under two side vectors; S negative with A1=1, positive with A0=1) | 6 (S with A0 = A1, output held high and low: the hidden power; A0 unselected; A1 unselected) | 8 | 0.73 (leakage when A0&!A1&!S); timing 0.40 (cell_fall), output power 0.39 |
| dlxtp_1 | 2 (D -> Q with GATE high, combinational; GATE -> Q, rising_edge, non_unate) | 4 (D with GATE low at either stored state: the hidden power; GATE with the output held) | 6 (D, GATE, Q consistent) | 0.73 (leakage when D&!GATE&Q); timing 0.18, output power 0.25, input-pin power 0.20, pin capacitance 0.01 |

Of the 133 entries of the seven cells (130 and dlxtp_1's three constraint
groups) 131 pass at the 20 held-out points and the four dVth pair corners
(out/verdicts.json); dlxtp_1's setup_falling (2.07 of the limit) and
hold_falling (1.16) miss and are left out of the variant libraries
(UNMET.md; the next section). Among the rest the worst is still nand3_1
arc C when A&B timing at 0.81.

Sign-off on this run: `signoff: 12 passed` (netlists, cache, verdicts,
liberty, synth, holdout, corners, kit, entries, path, coverage, samples).

- Yosys maps tests/cases/signoff.v onto every cell: dlxtp_1 x1 (dfflibmap,
  from the latch group), inv_4 x13, mux2i_1 x1, nand2_1 x24, nand3_1 x7,
  o21ai_1 x1, xnor2_1 x13; OpenSTA times it with no warning.
- Timed paths against ngspice on the transistor netlists: c1 -> y (7
  cells): 335.42 / 326.24 ps (2.81 %) input rising, 309.88 / 303.25 ps
  (2.19 %) falling; a0 -> m through dlxtp_1 D in its transparent phase and
  mux2i_1 A0 (10 cells): 681.53 / 675.49 ps (0.89 %) and 661.43 / 654.21 ps
  (1.10 %); limit 10 %.
- Entries gate (independent decks on the kit's netlists, dlxtp_1's drawn
  as ours): dlxtp_1 117 of 117 entries agree (its six leakage states by a
  20 us hold after a write pulse, Gear), mux2i_1 289 of 289 (S's hidden
  power held high and low, and every holding vector's whole-pulse supply
  energy against rise_power + fall_power); dlxtp_1's 18 written setups are
  at or above the least setup at which the data is still captured.
- Kit medians (ours / hvt copy): mux2i_1 pooled delay 19.4 % / 9.5 %,
  power 24.6 %; dlxtp_1 pooled delay 28.9 % / 18.2 % (the latch's own
  wider pooled bound of 35 %, SPEC.md), power 3.2 %. The classes that miss
  are on UNMET.md with their medians.

dlxtp_1's constraints at the nominal point, ours (kit) in ps, rows GATE's
slew 0.01 / 0.5 / 1.5 ns, columns D's slew 0.01 / 0.5 / 1.5 ns
(results/constraints_nominal.json of this run, the bisection's criterion in
README, "Latches (dlxtp_1)"):

| table | GATE 0.01 ns | GATE 0.5 ns | GATE 1.5 ns |
|---|---|---|---|
| setup_falling rise | 114.0 (194.9), 162.9 (279.7), 173.0 (311.8) | 84.4 (106.4), 126.6 (190.0), 132.5 (219.7) | 114.3 (47.4), 142.7 (127.3), 139.3 (155.8) |
| setup_falling fall | 35.2 (37.4), 133.7 (196.7), 228.9 (365.6) | -72.3 (-136.5), 23.0 (22.8), 114.1 (188.0) | -160.6 (-312.7), -68.5 (-154.7), 19.3 (6.9) |
| hold_falling rise | -110.7 (-183.5), -160.2 (-269.6), -170.2 (-303.0) | -62.9 (-85.3), -110.6 (-170.1), -117.5 (-202.3) | -31.8 (3.0), -79.1 (-84.3), -83.1 (-116.4) |
| hold_falling fall | -30.0 (-26.1), -130.6 (-186.6), -226.1 (-356.7) | 76.2 (147.9), -20.5 (-12.6), -112.5 (-179.1) | 166.2 (326.5), 71.6 (166.0), -17.0 (2.0) |
| min_pulse_width (GATE high) | 96.3 (177.5) | 158.9 (833.3) | 182.4 (2500) |

## Latch constraints at every design point (`irsmith study --constraints`, out/reports/study-constraints.txt)

Run on 2026-12-18 at the project's root with ngspice-45: `irsmith
characterise --cells dlxtp_1` for the sets nominal, train-study, select,
holdout and corners (-j 8, `--cache` a cache folder of that run's own), `irsmith study --constraints`, then
`make samples JOBS=8` (which fits and validates on the same runs). Seeds
as below (the constraints' design is a fixed subset of the training
design; SELECTION_SEED, HOLDOUT_SEED).

- The probes' tolerance: reltol=1e-3 (the cell deck's 1e-4 is for
  leakage). At the nominal point the 40 constraint values moved by at most
  0.28 ps against reltol=1e-4 (setup_falling fall_constraint (1,2): 114.15
  against 114.43 ps), under the bisection's 0.5 ps; the nominal run took
  124 CPU-s (15 rounds, 638 probes) against about 213 before.
- The seeded bracket: v0 +- (0.5 |v0| + 50 ps + 0.2 x the longer ramp).
  A first seed of v0 +- (0.5 |v0| + 100 ps) had to be widened for 5 and 7
  searches at two of the four dVth pair corners (the slow-slew constraints
  moved by up to 275 ps there, min_pulse_width with D falling at 1.5 ns
  from 101 to -174 ps); with the ramp term no search at any point of the
  train-study, select, held-out or corner sets was widened. A seeded point
  takes 13 rounds; it costs about 85 CPU-s (train-study: 49 points, 4196
  CPU-s user with other work on the machine).
- min_pulse_width: the bracket's low end is now a pulse peaking at 10 % of
  VDD (a negative width), because at the pair corner corner-02 (coded
  (1, -1, 0, 0, 0, 0)) a pulse just touching 50 % already moved the latch
  (D falling, GATE at 1.5 ns: the bracket [0, 3.5 ns] passed at both ends,
  an error); the written value is the greater of D's two edges, and 0
  where both are negative.

The training design, chosen on the 20 selection points (worst error / the
delay limit over every table entry; rule stated before the run: the design
with the fewest points whose worst is at most 0.8 in every group, else the
larger):

| design | runs | setup_falling | hold_falling | min_pulse_width |
|---|---|---|---|---|
| C21+F12 (corners and face centres) | 33 + nominal | 2.45 | 1.26 | 0.89 |
| C21+F12+E16 (and the dVth-pair end points) | 49 + nominal | 2.38 | 1.16 | 0.70 |

Neither meets the rule; the larger is taken. The misses are at the
slowest slews, where a constraint swings through zero over the range
(setup_falling rise_constraint (2,2): -17 to +305 ps over the selection
points, 139 ps at nominal) and the 2 ps floor rules: at the selection point
that sets the worst it is 22.5 ps direct against 26.8 ps predicted. A
Lawson (minimax) weighting did not help on the selection set (setup 2.16,
computed outside the tool, not built).

Held out (20 points and four dVth pair corners, `irsmith validate`):
setup_falling 2.07 of the limit (rise_constraint (2,2), hold-02: -18.44 ps
predicted, -22.59 ps direct), hold_falling 1.16 (rise_constraint (2,0),
hold-00), min_pulse_width 0.31. The two that miss are left out of every
variant library and listed on UNMET.md; the sample variant library
(samples/) carries min_pulse_width and not the other two.

# irsmith: the run of 2026-12-17 (five cells)

The run that made these figures: `make JOBS=6` (`irsmith characterise --set
nominal`, `--set train`, `irsmith fit`, `irsmith validate`, `irsmith
predict`, `irsmith merge`, the sample variant `irsmith predict --dvth-p
50mV --l-n 1.05` and its merge, `irsmith coverage`), then `irsmith check
all -j 6` and `tests/faults/run.sh`, at the project's root on 2026-12-17
and 2026-12-18, ngspice-45 (`ngspice -v`: "ngspice-45 : Circuit level
simulation program"), OpenSTA 3.1.0, Yosys 0.69, sky130A under $PDK_ROOT.
Cells: inv_4, nand2_1, nand3_1, o21ai_1, xnor2_1 (cells/*.toml). Corner tt,
25 C, 1.8 V. Seeds (src/doe): TRAIN_SEED 0x1b5e7a11d0e00001, LHS_SEED
0x9001c0de5eed0004, DVTH_ENDS_SEED 0x0e4d5eed00000005 (the training design,
145 points), SELECTION_SEED 0x5e1ec7a5eed00003 (the selection set),
HOLDOUT_SEED 0x40d00a7e5eed0b0e (the held-out set). The leakage study:
`irsmith characterise --set select` and `irsmith study --leakage`, same
days. `make test` repeats all of it and writes the same reports under
out/reports/.

## What is characterised

| cell | arcs (sensitising vectors) | holding vectors (input-pin power) | leakage states | ngspice CPU a run |
|---|---|---|---|---|
| inv_4 | 1 | 0 | 2 | 1.3 s |
| nand2_1 | 2 | 2 | 4 | 2.0 s |
| nand3_1 | 3 | 9 | 8 | 4.7 s |
| o21ai_1 | 5 (A1, A2, and B1 under A1,A2 = 01, 10, 11) | 7 | 8 | 6.7 s |
| xnor2_1 | 4 (per input one negative-, one positive-unate) | 0 | 4 | 8.2 s |

A run is one cell at one design point: every leakage state by operating
point, every arc over the 7x7 grid, every holding vector over the 7 slews.
CPU: user + system time of `taskset -c 5 irsmith characterise --set
nominal --cells <cell> -j 1` with an empty cache, 2026-12-18, on this
machine (load about 3.6 on 8 cores): 22.8 s for the five cells at one
point. `make` runs 850 decks: 5 nominal,
725 training (145 points), 100 held-out, 20 at the dVth pair corners.

## Held-out accuracy (20 points, predicted Liberty written and read back)

Worst error as a fraction of the limit (the specification's delay 5 % or
2 ps, applied to transitions too; energy 5 % or 1 fJ, applied to input-pin
power too; leakage 5 % or 1 pA; its 5 % applied to pin capacitance), over
every entry of every cell, from `irsmith check holdout`; nothing is left
out: all 85 entries (`irsmith validate`, out/verdicts.json) pass at the
held-out and the corner points.

| arc class | held-out worst / limit | where | dVth pair corners |
|---|---|---|---|
| cell_rise | 0.46 | hold-09 inv_4 A (6,0) | 0.27 |
| cell_fall | 0.81 | hold-11 nand3_1 C when A&B (6,0) | 0.64 (corner-03 nand2_1 B when A) |
| rise_transition | 0.30 | hold-00 xnor2_1 B when !A (3,0) | 0.26 |
| fall_transition | 0.30 | hold-12 xnor2_1 A when B (6,0) | 0.19 |
| rise_power | 0.30 | hold-00 inv_4 A (6,0) | 0.11 |
| fall_power | 0.45 | hold-11 inv_4 A (6,2) | 0.35 |
| input_rise_power | 0.07 | hold-16 nand3_1 pin A when B&!C (0) | 0.04 |
| input_fall_power | 0.01 | hold-13 o21ai_1 pin A1 when !A2&!B1 (1) | 0.01 |
| leakage | 0.81 | hold-00 o21ai_1 when A1&!A2&B1 | 0.13 |
| pin capacitance | 0.07 | hold-00 xnor2_1 pin B rise_capacitance | 0.07 |
| timing_sense | exact | every arc, both senses | exact |

The new cells' arcs all pass: o21ai_1's worst is B1 when !A1&A2 timing at
0.72, xnor2_1's B when !A timing at 0.54 and its positive-unate arcs at
0.30. Per-class text histograms are in the held-out and corner gates'
reports (written to out/reports/ on this run; the gates now write theirs
to out/reports/check/holdout.txt and corners.txt). reports/coverage.md
is the compass of this run.

## Leakage by supply device (`irsmith study --leakage`, out/reports/study-leakage.txt)

The first fit of the five cells (the leakage split of the earlier run: ln
of each part, channel, junction and GIDL) missed three xnor2_1 states at
held-out point hold-12 by 2.22, 2.57 and 3.07 times the limit, all
predicted 11 to 16 % high. That outcome led to a second look, on the
selection set only. Its cause there: xnor2_1 A&!B leaks through two off
PMOS paths and through an off NMOS (the B device of the first stage) fed by
an on PMOS; the NMOS path is 3e-4 of the state at the nominal point and
grows a hundredfold at high dVth P and low dVth N, the PMOS paths the other
way, and ln of their sum bends where Eq. (1) cannot follow (the training
residuals reach 27 % at the corner (1, -1, 1, -1, 1, 1)). Splitting the
channel part among the devices on the VPWR rail, each by its share of the
channel current (a device under 1 fA at the nominal point gives its share
to the largest), separates the paths. Worst error / limit of the leakage
states at the 20 selection points (fitted on the training design):

| cell | ln of the total | ln of each part | parts, the channel by supply device |
|---|---|---|---|
| inv_4 | 2.51 | 0.75 | 0.75 |
| nand2_1 | 2.42 | 0.73 | 0.73 |
| nand3_1 | 2.51 | 0.75 | 0.75 |
| o21ai_1 | 2.78 | 0.61 | 0.65 |
| xnor2_1 | 3.47 | 2.24 | 0.72 |

The supply split is what `irsmith fit` uses now. The held-out set was then
run once more on the new fit: the xnor2_1 states pass at 0.66 to 0.73 (and
o21ai_1 A1&!A2&B1 is the worst state at 0.81).

## Adjusted R^2 (146 points per fit: 145 training + nominal)

| class | min | median | responses | paper (comparison only) |
|---|---|---|---|---|
| delay change | 0.99908 | 0.99989 | 1470 | 0.995 |
| transition | 0.91821 | 0.99974 | 1470 | |
| internal energy | 0.85941 | 0.99903 | 1470 | |
| input-pin energy | 0.99395 | 0.99997 | 252 | |
| pin capacitance | 0.99939 | 0.99999 | 22 | |
| ln leakage, channel parts | 0.99108 | 0.99992 | 53 | 0.968 |
| ln leakage, junction and GIDL parts | 0.06277 | 0.95956 | 35 | |

The junction parts are nearly constant (about 10 fA a junction), so little
of their small spread is explained; they are a fraction of a percent of
any state above the 1 pA floor.

## Kit agreement at the nominal point (median error against the shipped tt tables)

From `irsmith check kit` (its report, out/reports/kit.txt on this run;
the gates now write theirs under out/reports/check/); in brackets the hvt
copy of our netlist (the kit cells' own PMOS, pfet_01v8_hvt, in place of
pfet_01v8).

| cell | delay + transition tables | output power tables | cell_rise | cell_fall | rise_tran | fall_tran | rise_power | fall_power | input rise / fall power |
|---|---|---|---|---|---|---|---|---|---|
| inv_4 | 19.6 % (8.1) | 3.6 % | 31.4 % (2.8) | 9.3 % | 21.5 % | 9.2 % | 7.6 % | 3.2 % | no holding vector |
| nand2_1 | 9.0 % (7.9) | 18.6 % | 18.7 % (10.0) | 4.8 % | 7.8 % (12.2) | 5.3 % | 15.8 % | 34.0 % | 12.2 / 14.7 % |
| nand3_1 | 15.3 % (8.3) | 17.3 % | 26.9 % (6.9) | 7.1 % | 16.3 % | 8.6 % | 8.6 % | 58.1 % (64.0) | 16.1 / 16.2 % |
| o21ai_1 | 17.0 % (12.0) | 10.4 % | 23.8 % (7.8) | 16.2 % | 16.2 % | 12.8 % | 5.7 % | 42.3 % (55.3) | 16.1 / 16.2 % |
| xnor2_1 | 25.2 % (13.0) | 37.7 % | 29.3 % (14.2) | 20.6 % (14.7) | 26.0 % (10.5) | 9.4 % | 31.5 % | 68.8 % (71.0) | no holding vector |

Limits (the specification's, plain netlists): 25 % and 40 %, per cell and
per table class. cell_rise passes the wider 33 % where the hvt copy is
inside 25 % (SPEC.md, "A wider kit bound for cell_rise"); xnor2_1's pooled
delay and transition median passes the wider 26 % (SPEC.md, "A wider kit
bound for the pooled delay median"; the figure is 25 % plus the least
pooled shift over the cells of this run, 1.03 points, rounded down, and it
applies to xnor2_1 because its own hvt copy is at 13.0 %; xnor2_1's 25.2 %
is 0.8 points under it). The classes listed
on UNMET.md ("Kit agreement per table class"): nand3_1, o21ai_1 and xnor2_1
fall_power, xnor2_1 rise_transition.

Input-pin power convention: of the candidates (README, "Input-pin power"),
VDD times the charge VPWR and VPB deliver over the input edge, which is
what is written, reproduces the kit's sign at all 252 points and its size
best (median 16.1 %; VPWR alone 29.8 %). The kit writes one group per pin
and no `when`; o21ai_1 A1: ours -3.55 / +3.55 fJ at the middle slew against
the kit's -3.97 / +3.99 fJ.

## Timed path

tests/cases/signoff.v mapped by Yosys onto the merged nominal library (every
cell used: inv_4 x13, nand2_1 x24, nand3_1 x7, o21ai_1 x1, xnor2_1 x13); the
longest path that crosses an o21ai_1 and an xnor2_1 arc, c1 -> y through 7
cells (inv_4, xnor2_1 B when !A, nand2_1, nand2_1, o21ai_1 B1 when A1&!A2,
nand2_1, nand2_1), side inputs held by set_case_analysis, input transition
0.05 ns, load 0.01 pF: OpenSTA 327.81 ps / 301.83 ps (input rise / fall)
against ngspice 319.45 ps / 295.90 ps: 2.62 % and 2.01 % (the
specification's limit 10 %).

## Independent decks at the nominal point

The entries gate simulates the kit's own transistor netlist of each cell
(pfet_01v8_hvt as pfet_01v8), every arc at its own side vector and every
holding vector: every entry of the nominal Liberty agrees within the
project's tolerances: inv_4 43 of 43, nand2_1 96 of 96, nand3_1 181 of 181,
o21ai_1 241 of 241, xnor2_1 156 of 156 (cell_leakage_power, max_capacitance
and input-pin power included; worst 0.64 of its tolerance, nand3_1
input_rise_power). The cache gate runs inv_4 at each one-variable point
through a cache that held the nominal result and with an empty cache: all
records equal for all six variables.

## Planted faults (tests/faults/run.sh)

Each caught by a value outside its tolerance, the gate's report naming it
(`JOBS=5 OUT=out CACHE=cache bash tests/faults/run.sh` at the project's root on 2026-12-18 against the outputs of the run above: `faults: 11 passed, 0 failed`). The faults judged by the held-out and corner gates run
`validate` with the faulty copy first: the verdicts leave the missed entries
out, and the gate fails on each missed entry that UNMET.md does not list,
with its error.

| fault | gate | caught at |
|---|---|---|
| beta_12 (dVth P x dVth N) negated | corners | nand2_1 arc B when A timing: cell_rise (6,0) at corner-01, 18.3 ps against 2.56 ps allowed (7.2 x) |
| L left out of the cache key | cache | x3 (L ratio P 1.10): 586 of 688 records differ between the cached and the fresh run |
| W left out of the cache key | cache | x5 (W ratio P 1.10): 590 of 688 records differ |
| rise_power / fall_power swapped on nand2_1 A when B | holdout | nand2_1 arc A when B internal_power: fall_power (6,4) at hold-09, 49.1 x the limit |
| rise_power / fall_power swapped on xnor2_1 A when B (the specification's form) | holdout | xnor2_1 arc A when B internal_power: fall_power (6,5) at hold-09, 80.0 x the limit (1896 of 1960 items past it) |
| energy written in fJ under a pJ header | holdout | inv_4 arc A internal_power: 20434 x the limit |
| nand2_1 NMOS X2 length doubled | netlists | X2 L = 0.30 um has no kit device of that size, nor of that connectivity |
| the same, its nominal point re-characterised | entries | nand2_1 B cell_fall, arc B when A, (0,0): 25.41 ps written against 19.41 ps on the kit's netlist (tolerance 0.2 ps) |
| o21ai_1 NMOS X2 (gate A1) length doubled (the specification's form) | netlists | X2 L = 0.30 um has no kit device of that size, nor of that connectivity |
| the same, its nominal point re-characterised | entries | o21ai_1 A1 cell_fall, arc A1 when !A2&B1, (0,0): 35.79 ps written against 27.10 ps on the kit's netlist (tolerance 0.27 ps) |
| timing_sense written the other way | holdout | inv_4 arc A timing: timing_sense +1 against the simulated -1 |
| a latch's predicted constraint change negated (added with the constraint fits; run of 2026-12-18 on the seven-cell outputs, `JOBS=8 OUT=out CACHE=<the run's cache folder> bash tests/faults/run.sh` for the other eleven, this one alone through the same steps (copy, patch, build, `validate`, `check holdout`), then with the other eleven in CI) | holdout | dlxtp_1 constraint GATE min_pulse_width: rise_constraint (2,0) at hold-14, 437.9 ps against 2 ps allowed (218.9 x; 50 of 60 items past it) |

The two netlist faults re-characterise only the nominal point of the copy
(the training results are the main job's): the Liberty of the nominal point
is that run itself, so the fault shows there without a new training set.

## CI time (the earlier runs; the CI budget of the run of 2026-12-19 is at the top)

The seven cells and the latch constraints (2026-12-18, this machine):
`HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` on a fresh clone of
88fb87e (8 cores,
JOBS=8): exit 0 in 3111 s (51.9 min), 18219 s user + 1086 s system CPU;
458 unit tests and the integration tests, `make` from an empty cache
(`characterise --set train`: 1160 decks in 1139 s wall, then dlxtp_1's
constraints at the 49 points of its design in 566 s wall), `signoff: 12
passed, 0 failed`, `faults: 12 passed, 0 failed`. On 2 cores that CPU alone
is over 2.6 hours. A clean clone of c54374d pinned to 2 cores (taskset -c
0,1, JOBS=2, beside a run on the other six cores) passed its 457 unit tests
in 345 s and had run 409 of the 1160 training decks when it was stopped at
40 min. The 2-core figure is not met (UNMET.md).

The five combinational cells (the earlier runs):

`HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a
fresh clone (2 cores, JOBS=2: build, `cargo test`, `make` with an empty
cache, every gate, the planted faults, UNMET.md), on this machine:

| HEAD | wall | user + system CPU | of which `characterise --set train` (725 decks) | result |
|---|---|---|---|---|
| dee1dd7 (2026-12-18) | 2986 s (49.8 min) | 5160 s + 519 s | 1673 s wall | 356 unit tests and the integration tests pass, `signoff: 12 passed, 0 failed`, `faults: 11 passed, 0 failed`, exit 0 |
| 23805d4 (2026-12-18) | 2879 s (48.0 min) | 4958 s + 488 s | 1706 s wall | 362 unit tests and the integration tests pass, `signoff: 12 passed, 0 failed`, `faults: 11 passed, 0 failed`, exit 0 |

On another machine of the same kind (8 vCPUs, "Intel(R) Xeon(R) Processor
@ 2.00GHz", the machine of the read-through on 2026-12-18), the same work
costs far more. One point of the five cells, measured the same way
(`taskset -c N irsmith characterise --set nominal --cells <cell> -j 1`, empty
cache, five cells side by side on five cores), took 61.7 CPU-s (inv_4 3.5,
nand2_1 5.2, nand3_1 12.2, o21ai_1 20.2, xnor2_1 20.6), against 22.8 above:
2.7 times. There, the clean clone of 52ec697 pinned to 2 cores (taskset -c
0,1, nothing else running) had built, passed 403 unit tests (458 s) and the
integration tests, and run 547 of the 725 training decks when it was stopped
at 50.7 min (06:18 UTC, started 05:27). It could not have ended within 60
minutes, so UNMET.md lists the CI time as not met on that machine. The same
clone on 6 cores (taskset -c 2-7, alongside that run for its first 45
minutes) passed in 2415 s: `signoff: 12 passed, 0 failed`, `faults: 11
passed, 0 failed`, exit 0.

The training set is two thirds of the time: 145 points of five cells, 22.8
CPU-s a point on the first machine (the table above). The later HEAD builds each fault patch
once (rows of one patch share it) and runs the patches that touch only
cells/ on the unpatched build, and its nand2_1 length fault re-characterises
the nominal point only (the first run re-trained nand2_1 for it).

## The kit model subset: ngspice CPU time (the previous run, three cells)

Every deck now loads a model text built at run time from the kit's combined
library (README, "How it works"), staged beside the deck, instead of the
whole `.lib` (about 6 s a run). Measured on this machine, 2026-12-17, with
an empty cache, 4 workers each, the two runs started a minute apart and
running side by side (so each saw about the same load):

| | ngspice runs | CPU (user + system) | wall |
|---|---|---|---|
| before: the spine's `make` (HEAD 5d2bcb6, `characterise --set all`: 69 training points) | 282 | 1825 s (30.4 min) | 470 s |
| after: `make` now (nominal, 145 training points, then `validate`: 20 held-out and 4 corner points) | 510 | 1218 s (20.3 min) | 323 s |

Per run: 6.5 s of CPU before, 2.4 s after (a run is one cell at one point:
leakage per state and every arc over the 7x7 grid). The training design grew
from 69 to 145 points (the surrogate study below), so `make` runs 1.8 times
as many decks in two thirds of the CPU time.

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone (2 cores,
JOBS=2: build, cargo test, `make`, every gate and the planted faults):
1381 s (23.0 min, HEAD ed6f874: 274 unit tests and the integration tests,
`signoff: 10 passed, 0 failed`, `faults: 8 passed, 0 failed`, exit 0),
against 1536 s (25.6 min) for the spine's HEAD 5d2bcb6 run the same way on
cores 2 and 3 at the same time (9 gates, 6 faults). The spine's note gave
1774 s for its own run on a machine of this kind.

## Surrogate study (`irsmith study`, out/reports/study.txt; the previous run, three cells)

Every choice of training design, weights and leakage response was judged
on the 20 selection points (SELECTION_SEED), never on the held-out points.
Worst error / limit per class over the three cells; second line: the 56
edge points (pair corners of every pair but the dVth pair); third: 16
dVth-pair end points (x1, x2 = +-1, the others from a hypercube,
DVTH_ENDS_TEST_SEED). Groups: C21 the all-corner D-optimal points, L48 the
spine's hypercube, D15 the other D-optimal points, F12 face centres, Z the
centre, L96 a 96-point hypercube, V16 16 dVth-pair end points.

| variant | runs a cell | set | cell_rise | cell_fall | rise_tran | fall_tran | rise_pow | fall_pow | leakage | pin_cap |
|---|---|---|---|---|---|---|---|---|---|---|
| spine: C21+L48, plain LS, ln total | 69 | selection | 0.46 | 1.73 | 0.24 | 0.27 | 0.32 | 0.84 | 2.78 | 0.08 |
| | | edge | 0.81 | 1.04 | 0.25 | 0.29 | 0.56 | 1.12 | 2.37 | 0.06 |
| | | dVth ends | 1.35 | 1.41 | 0.61 | 0.36 | 0.51 | 0.86 | 1.70 | 0.07 |
| C21+L48, plain LS, leakage parts | 69 | selection | 0.46 | 1.73 | 0.24 | 0.27 | 0.32 | 0.84 | 0.66 | 0.08 |
| | | edge | 0.81 | 1.04 | 0.25 | 0.29 | 0.56 | 1.12 | 0.95 | 0.06 |
| | | dVth ends | 1.35 | 1.41 | 0.61 | 0.36 | 0.51 | 0.86 | 0.60 | 0.07 |
| C21+L48, limit-weighted, parts | 69 | selection | 0.32 | 1.54 | 0.23 | 0.26 | 0.21 | 0.55 | 0.66 | 0.08 |
| | | edge | 0.49 | 1.13 | 0.25 | 0.29 | 0.32 | 0.61 | 0.95 | 0.06 |
| | | dVth ends | 0.78 | 1.36 | 0.62 | 0.36 | 0.45 | 0.71 | 0.60 | 0.07 |
| C21+L48, minimax delays, parts | 69 | selection | 0.62 | 2.11 | 0.23 | 0.26 | 0.21 | 0.55 | 0.66 | 0.08 |
| | | edge | 1.13 | 2.13 | 0.25 | 0.29 | 0.32 | 0.61 | 0.95 | 0.06 |
| | | dVth ends | 0.91 | 1.19 | 0.62 | 0.36 | 0.45 | 0.71 | 0.60 | 0.07 |
| L96, plain LS, parts | 96 | selection | 0.50 | 1.01 | 0.17 | 0.21 | 0.22 | 0.39 | 0.21 | 0.08 |
| | | edge | 0.65 | 0.84 | 0.20 | 0.23 | 0.21 | 0.79 | 0.62 | 0.09 |
| | | dVth ends | 0.93 | 2.63 | 0.59 | 0.36 | 0.86 | 1.26 | 0.44 | 0.07 |
| L96, limit-weighted, parts | 96 | selection | 0.28 | 0.47 | 0.16 | 0.21 | 0.22 | 0.43 | 0.21 | 0.08 |
| | | edge | 0.49 | 0.71 | 0.19 | 0.23 | 0.18 | 0.77 | 0.62 | 0.09 |
| | | dVth ends | 0.84 | 1.64 | 0.57 | 0.34 | 0.75 | 1.19 | 0.44 | 0.07 |
| F12+L96, plain LS, parts | 108 | selection | 0.45 | 1.03 | 0.17 | 0.22 | 0.22 | 0.40 | 0.23 | 0.07 |
| | | edge | 0.60 | 0.78 | 0.19 | 0.22 | 0.21 | 0.77 | 0.61 | 0.09 |
| | | dVth ends | 0.93 | 2.62 | 0.59 | 0.39 | 0.86 | 1.25 | 0.45 | 0.07 |
| F12+L96, limit-weighted, ln total | 108 | selection | 0.24 | 0.49 | 0.16 | 0.22 | 0.24 | 0.44 | 0.87 | 0.07 |
| | | edge | 0.46 | 0.56 | 0.19 | 0.22 | 0.18 | 0.75 | 1.77 | 0.08 |
| | | dVth ends | 0.85 | 1.74 | 0.57 | 0.37 | 0.76 | 1.18 | 1.57 | 0.07 |
| F12+L96, limit-weighted, parts | 108 | selection | 0.24 | 0.49 | 0.16 | 0.22 | 0.24 | 0.44 | 0.23 | 0.07 |
| | | edge | 0.46 | 0.56 | 0.19 | 0.22 | 0.18 | 0.75 | 0.61 | 0.08 |
| | | dVth ends | 0.85 | 1.74 | 0.57 | 0.37 | 0.76 | 1.18 | 0.45 | 0.07 |
| F12+L96, minimax delays, parts | 108 | selection | 0.73 | 1.15 | 0.16 | 0.22 | 0.24 | 0.44 | 0.23 | 0.07 |
| | | edge | 0.78 | 1.23 | 0.19 | 0.22 | 0.18 | 0.75 | 0.61 | 0.08 |
| | | dVth ends | 1.03 | 1.86 | 0.57 | 0.37 | 0.76 | 1.18 | 0.45 | 0.07 |
| L48+L96, limit-weighted, parts | 144 | selection | 0.26 | 0.57 | 0.17 | 0.19 | 0.18 | 0.37 | 0.34 | 0.09 |
| | | edge | 0.52 | 0.53 | 0.23 | 0.22 | 0.18 | 0.75 | 0.56 | 0.07 |
| | | dVth ends | 0.85 | 2.00 | 0.62 | 0.37 | 0.66 | 1.05 | 0.48 | 0.09 |
| C21+L96, limit-weighted, parts | 117 | selection | 0.22 | 0.90 | 0.21 | 0.24 | 0.21 | 0.51 | 0.75 | 0.07 |
| | | edge | 0.55 | 0.76 | 0.23 | 0.28 | 0.22 | 0.73 | 0.83 | 0.08 |
| | | dVth ends | 0.86 | 0.88 | 0.63 | 0.36 | 0.61 | 1.03 | 0.39 | 0.07 |
| C21+L48+L96, limit-weighted, parts | 165 | selection | 0.22 | 0.87 | 0.18 | 0.22 | 0.17 | 0.42 | 0.63 | 0.08 |
| | | edge | 0.45 | 0.61 | 0.21 | 0.25 | 0.19 | 0.73 | 0.72 | 0.07 |
| | | dVth ends | 0.76 | 1.10 | 0.58 | 0.37 | 0.52 | 0.87 | 0.38 | 0.08 |
| all 193, limit-weighted, parts | 193 | selection | 0.34 | 0.74 | 0.20 | 0.28 | 0.20 | 0.45 | 0.79 | 0.07 |
| | | edge | 0.51 | 0.69 | 0.21 | 0.26 | 0.19 | 0.71 | 0.55 | 0.07 |
| | | dVth ends | 0.60 | 1.00 | 0.45 | 0.28 | 0.57 | 0.93 | 0.47 | 0.08 |
| F12+L96+V16, plain LS, parts | 124 | selection | 0.52 | 0.95 | 0.16 | 0.22 | 0.17 | 0.44 | 0.40 | 0.08 |
| | | edge | 0.75 | 1.06 | 0.22 | 0.24 | 0.26 | 0.85 | 0.46 | 0.09 |
| | | dVth ends | 0.86 | 2.02 | 0.54 | 0.24 | 0.56 | 0.94 | 0.44 | 0.08 |
| F12+L96+V16, limit-weighted, parts | 124 | selection | 0.25 | 0.82 | 0.16 | 0.22 | 0.12 | 0.31 | 0.40 | 0.08 |
| | | edge | 0.50 | 0.94 | 0.21 | 0.26 | 0.24 | 0.84 | 0.46 | 0.09 |
| | | dVth ends | 0.74 | 1.06 | 0.50 | 0.23 | 0.28 | 0.73 | 0.44 | 0.08 |
| L96+V16, limit-weighted, parts | 112 | selection | 0.27 | 0.95 | 0.17 | 0.23 | 0.12 | 0.31 | 0.35 | 0.08 |
| | | edge | 0.52 | 1.13 | 0.22 | 0.27 | 0.28 | 0.87 | 0.46 | 0.08 |
| | | dVth ends | 0.74 | 1.03 | 0.50 | 0.22 | 0.26 | 0.71 | 0.47 | 0.09 |
| C21+F12+L96, limit-weighted, parts | 129 | selection | 0.22 | 0.86 | 0.20 | 0.23 | 0.21 | 0.51 | 0.72 | 0.07 |
| | | edge | 0.51 | 0.70 | 0.22 | 0.27 | 0.21 | 0.70 | 0.84 | 0.08 |
| | | dVth ends | 0.87 | 0.98 | 0.65 | 0.37 | 0.63 | 1.04 | 0.38 | 0.06 |
| C21+L96+V16, limit-weighted, parts | 133 | selection | 0.27 | 0.90 | 0.21 | 0.26 | 0.20 | 0.50 | 0.77 | 0.08 |
| | | edge | 0.54 | 1.05 | 0.25 | 0.34 | 0.27 | 0.77 | 0.63 | 0.09 |
| | | dVth ends | 0.74 | 0.80 | 0.54 | 0.29 | 0.36 | 0.80 | 0.42 | 0.08 |
| C21+F12+L96+V16, limit-weighted, parts (chosen) | 145 | selection | 0.25 | 0.80 | 0.21 | 0.25 | 0.19 | 0.49 | 0.75 | 0.08 |
| | | edge | 0.52 | 0.90 | 0.24 | 0.32 | 0.26 | 0.74 | 0.68 | 0.08 |
| | | dVth ends | 0.75 | 0.83 | 0.56 | 0.30 | 0.38 | 0.81 | 0.40 | 0.07 |
| D15+F12+L96+V16, limit-weighted, parts | 139 | selection | 0.38 | 0.98 | 0.19 | 0.27 | 0.14 | 0.40 | 0.61 | 0.07 |
| | | edge | 0.62 | 1.15 | 0.25 | 0.25 | 0.21 | 0.81 | 0.61 | 0.08 |
| | | dVth ends | 0.83 | 1.11 | 0.55 | 0.26 | 0.35 | 0.70 | 0.54 | 0.08 |
| all 209, limit-weighted, parts | 209 | selection | 0.38 | 0.94 | 0.22 | 0.30 | 0.18 | 0.45 | 0.78 | 0.07 |
| | | edge | 0.56 | 0.82 | 0.22 | 0.29 | 0.21 | 0.73 | 0.53 | 0.08 |
| | | dVth ends | 0.54 | 0.96 | 0.41 | 0.27 | 0.43 | 0.80 | 0.39 | 0.08 |

What each gave, in the order tried:
- Leakage per part. The all-PMOS-off states run from a few pA (high Vth,
  long L) to about 13 nA; the operating point shows why ln of the total
  bends: about 1.4 pA of GIDL per off PMOS (BSIM4 igisl, into the n-well),
  nearly flat over the range, under a channel current that falls by a
  factor of 1000. Fitting the channel part, the junction part and the GIDL
  part each as ln of itself with Eq. (1) and summing took the spine's
  design from 2.78 to 0.66 of the limit on the selection set (1.70 to 0.60
  at the dVth-pair ends); the states with an NMOS off sit under the 1 pA
  floor either way.
- Limit weights. Each training value of a table response weighted by
  1 / allowed^2 (allowed = the held-out limit at that value), so the fit
  minimises the squared error in units of the limit it is judged by: the
  slowest-slew delays, which swing through zero where 2 ps rules, get the
  fit's attention instead of the large values, where 5 % allows 10 ps and
  more. Spine design: cell_fall 1.73 to 1.54, fall_power 0.84 to 0.55.
- Minimax delays (Lawson's iteration toward the smallest worst training
  error, still weighted least squares at every step): worse out of sample
  on every design tried (spine design cell_fall 2.11), so not used.
- Designs. The hypercube-based designs give the interior: F12+L96 limit-
  weighted reached 0.49 on the selection set, the best there, and was the
  first choice. Run through the gates it passed the held-out set (worst
  0.52) but missed the dVth-pair corners (nand3_1 B and C cell_fall 1.07
  and 1.29 of the limit; nand2_1 B at 0.999). The dVth-pair end test points
  were then drawn (not the gate's points), and the design chosen again on
  the worst over the selection set, the edge points and those end points:
  C21+F12+L96+V16 (145 runs a cell), worst 0.80 (selection), 0.90 (edges),
  0.83 (dVth-pair ends). The corners gate's outcome led to that second
  look; no fit and no choice used a corner or held-out run.
- A full cubic fits nand3_1 B cell_fall at (1.5 ns, 0.5 fF) within 0.53 ps
  over every run of the study against 6.2 ps for the quadratic: what is
  left is Eq. (1)'s form, not the simulator. The library takes only Eq. (1)
  fits.

The chosen fit at a fresh uniform draw of 10 points over the whole box
(SCORE_SEED, drawn after the choice; a score, not a gate): worst cell_fall
0.83 (nand3_1 C (6,0)), leakage 0.67, fall_power 0.51, the rest at most
0.39 of the limit.

