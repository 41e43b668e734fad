# irsmith

A command-line tool for library and timing engineers on the open sky130
process. It characterises standard cells with ngspice 45 in batch mode,
fits the full quadratic response surface of Eq. (1) of "An Approach for
Reducing Leakage Current Variation due to Manufacturing Variability" in six
variables (dVth of P and N through BSIM4 delvto, L ratio and W ratio of P
and N) on each cell's own training design of ngspice runs, and writes the
predicted Liberty delay, internal-power and leakage tables of a cell
variant before it is simulated in full. A variant library holds only the
entries whose fit is within the specification's held-out limits at every
point it is judged: on the committed run of every cell that leaves out the
delay tables (cell_rise, cell_fall) of dlxtp_1, inv_4, nand2_1, nand3_1,
o21ai_1 and xnor2_1 (mux2i_1 keeps 5 of its 6 arcs), at every variant point
(below, "The ends of the range"; UNMET.md lists each entry left out). The
designs are not the specification's "sparse design of a few dozen points":
the seven cells here take 112 to 209 training runs each, and the nominal
run (below, "Training runs per cell"); designs of a few dozen runs left
more entries past the specification's held-out limits on the selection set,
so UNMET.md lists that figure as met only in part.

## Four commands

    make         # the main job: characterise the cells of cells/, fit, pair fits, validate, write out/lib/*.lib
    make check   # every sign-off gate and planted fault on the main job's outputs (every cell)
    make test    # what CI runs (.ci/run calls it): the tests, then the main job, gates, shared cases and faults on the CI sample
    make samples # copy the main job's merged libraries into samples/ and its compass into reports/coverage.md
    make bench   # a benchmark, not a test (after `make`): ngspice CPU per cell, predict's time; out/reports/bench.txt

`make` runs `irsmith characterise` on the nominal point of every cell and
on each cell's own training design (the seven cells dlxtp_1, inv_4,
mux2i_1, nand2_1, nand3_1, o21ai_1, xnor2_1; the latch dlxtp_1 also its
timing constraints), `irsmith fit`, `irsmith pairs` (the one-variable-pair
fits after the paper's Tables 4 and 5 and their contour maps, below "Pair
fits"), `irsmith validate` (the held-out,
dVth pair-corner and box-vertex runs and the verdict of every Liberty entry,
out/verdicts.json), `irsmith predict` (the nominal point) and `irsmith
merge` into `out/lib/irsmith_tt_025C_1v80.lib`, then the same for the
variant of the committed sample (`predict --dvth-p 50mV --l-n 1.05`,
merged into out/lib-variants/vtp50_vtn0_lp1_ln1p05_wp1_wn1/) and `irsmith
coverage` (the compass, out/reports/coverage.md). `make check` runs every
sign-off gate (`irsmith check all`) and the planted faults
(`tests/faults/run.sh`) on those outputs. `make test` runs the unit and
integration tests (`cargo test`), then the main job, every gate, the
shared cases (`make cases`: the tests tests/case_*.rs, which a plain
`cargo test` leaves out, on the finished run's outputs named by
IRSMITH_CASE_OUT; c-pairs-rerun runs the pairs gate twice and checks that
out-ci/reports/pairs.txt is still the report `irsmith pairs` wrote, byte
for byte; c-corners predicts near the ends of every range against the cell
decks run there; c-compass reads the run's compass against its merged
variant libraries, below "The compass and the samples") and the planted faults with SAMPLE=ci into out-ci/ (below, "The
CI sample"), and prints UNMET.md. Each step prints a `==== stage` line with its wall time
and CPU seconds (the command and its children), and each gate its own;
reports/irsmith.md ("CI budget") is made from them.

Needs, for `make` and `make test` (each is run, none is optional):

- Rust stable with `cargo` (crates: rayon, nalgebra, clap, nom; also sha2,
  serde, serde_json and toml, the last for the cell descriptions; plotters
  with its SVG backend only and contour, for the contour maps and the
  error histograms);
- ngspice release 45: `ngspice` on PATH, or the binary named by the
  environment variable `IRSMITH_NGSPICE`. Another release is refused with
  an error naming the release it reports;
- OpenSTA as `sta` on PATH, or the binary named by `IRSMITH_STA` (the
  liberty, synth and path gates);
- Yosys as `yosys` on PATH, or the binary named by `IRSMITH_YOSYS` (the
  synth and path gates);
- GNU `make` and `bash`; for the planted faults (`tests/faults/run.sh`):
  `git` (lists the project's files), `rsync` (copies them into each faulty
  copy) and `patch` (applies each fault), with the usual coreutils, grep
  and sed;
- the sky130A kit under $PDK_ROOT, read in place.

`.ci/run` installs make, patch, git and rsync from Debian packages where
they are missing and fails naming cargo, ngspice, sta, yosys or the kit
when one of them is missing.

### Time limits of the outside tools

Every run of ngspice, OpenSTA and Yosys has a time limit, so a hung run
fails rather than hanging CI: the tool runs in a process group of its own,
and past its limit the group (the tool and whatever it started, such as
Yosys's ABC) is killed and the run is an error naming the deck or script,
the limit, the exit status and the tail of stderr, never a result. The
limits are fixed figures, one per tool (src/tool_run.rs), each 20 times the
longest run measured and at least a minute:

- ngspice: 700 s a deck. The longest decks measured (2026-12-19, a timing
  wrapper on every deck of `irsmith characterise --set nominal` with an
  empty cache, `check entries`, `check kit` and `check path`; three
  workers on 8 cores under a load of 5 to 7): the path gate's timed-path
  decks 18.7 s of wall time, dlxtp_1's cell deck 15.5 s, round 0 of its
  constraint search 15.1 s; the issue "CI on a fixed sample within 60
  minutes" measured dlxtp_1's cell deck at 34 CPU-s on a loaded machine.
  20 times 35 s is 700 s.
- OpenSTA: 60 s a script. The longest measured on `check liberty`, `check
  synth` and `check path`: path_arrival.tcl at 0.07 s.
- Yosys: 60 s a mapping. The longest measured: the synth gate's mapping of
  tests/cases/signoff.v at 0.24 s.

`.ci/run` gives each tool's version call a minute (`timeout 60`). A Ctrl-C
reaches irsmith and not the tool's own process group: a deck under way runs
to its end after irsmith has stopped, with no limit then.

## The CI sample

The specification's CI runs ngspice "on a fixed sample of cells or nets"
and is to end within 60 minutes, which is not shown on two cores (below,
"CI's time on two cores"; UNMET.md); `make` keeps every cell. The sample is
inv_4, nand2_1 and xnor2_1 (irsmith::scope::CI_SAMPLE), picked by a rule
stated in SPEC.md ("The CI sample") before it was applied: every
combinational cell that a planted fault judged by the held-out or corner
gate names, and with them every entry type a combinational cell's
library writes (both timing senses, `when` and no `when`, output and
input-pin internal_power, leakage per state, pin capacitance).
tests/ci_sample.rs checks the sample against that rule.

With SAMPLE=ci (`make test`): every cell is characterised at the nominal
point, so the nominal library holds all seven and the netlists, cache,
kit, entries, liberty, synth and path gates judge all of them (the latch's
nominal constraint search runs too); the sample's cells run through their
training designs, the held-out, dVth pair-corner and vertex sets, `fit --sample
ci` models them alone (model.json records `sample: ci`), and the
held-out, corner, vertices, verdicts, coverage and samples gates judge them and name
the cells they do not judge. In particular:

- not in CI: the latch's surrogate (its training, held-out, corner and
  vertex runs, cell decks and constraint searches), the held-out, corner
  and vertex verdicts of dlxtp_1, mux2i_1, nand3_1 and o21ai_1, and the planted fault
  of the latch's constraint prediction (tests/faults/run.sh names it "NOT
  RUN on this model"). `make` and `make check` run all of them. The latch
  is left out because its surrogate costs more than the rest of CI
  together (reports/irsmith.md, "CI budget");
- the variant library of a CI run holds the sample's cells only: the
  samples gate compares those cells with samples/ and names the others,
  the coverage gate compares the compass lines of the sample's cells, and
  the synth gate maps the variant libraries (the sample variant's and the
  gate's own at hold-00), which have no latch cell, with
  tests/cases/signoff.v with its one latch instance made a wire from D to Q
  (written at run time, so the two cannot drift apart);
- the verdicts gate names each row of UNMET.md's "Left out" table whose
  cell the run does not model as not judged on this run.

CI's time on two cores. The specification's 60 minutes are for the whole
of `.ci/run`, and a machine of this kind may have two cores. Most of it is
ngspice on the sample's decks (training, held-out, corner and vertex
points, pairs: about 2100 s of wall time on two quiet cores), which no
change here cut: the designs and sets are what the gates judge. What was
cut is work done twice or waiting: `make test` and `make check` run the
planted faults on the finished run without making it again
(`faults-on-run`); the faulty copies build incrementally in one folder,
irsmith itself at opt-level 1 and its crates from the project's build
(tests/faults/run.sh says why that changes no value), and the unpatched
rows run the project's own binary; the tool tests share their lock, so
the timed path's minutes no longer hold every other OpenSTA and Yosys test;
the timed path's two ngspice decks run side by side; and the test
fixtures read the kit's header and judge clean runs once per process.
reports/irsmith.md, "CI budget of the second session of 2026-12-20",
gives each stage's time on the runs that measured it. Whether the whole of
`.ci/run` now ends within 60 minutes on two cores is not shown: on this
host a 2-core clean clone of the final commit built in 256 s and ran the
unit and integration tests in 607 s (the issue's 2-core host: 145 s and
393 s), and no 2-core run of it ended on a quiet host in this session; a
6-core clean clone ended in 38.1 min. UNMET.md keeps the
figure.

## Pair fits (the paper's Tables 4 and 5)

The specification's item 3 ends: "Also report the one-variable-pair fits
that follow the paper's Tables 4 and 5." `irsmith pairs` (run by `make`
after `fit`) fits, for every cell and each of the pairs (Vth P, Vth N),
(L P, L N) and (W P, W N) (W stands in for the paper's Tox, as in the
six-variable model), the form of the paper's Eqs. (9) and (10):

    y = beta_1 u1 + beta_2 u2 + beta_11 u1^2 + beta_22 u2^2 + beta_12 u1 u2

with no constant (the change is zero at the nominal point), by least
squares on the pair's 25 runs, the other four variables nominal.

- Levels: the paper's five, -3 sigma, -sigma, 0, sigma, 3 sigma of the
  range, are the coded values -1, -1/3, 0, 1/3 and 1 of each variable of
  the six-variable coding: dVth -100, -33.3, 0, 33.3, 100 mV; W ratio 0.90,
  0.967, 1.00, 1.033, 1.10; L ratio 1.00, 1.033, 1.05, 1.067, 1.10 (the
  range is the upper half of the specification's +-10 %, SPEC.md "The L
  range", so the nominal L is the grid's lowest level and its corner).
  The nominal point is a node of all three grids: 73 runs a cell
  (`irsmith characterise --set pairs`).
- Centring: u = x - x_nominal in coded units (the paper's variables are
  differences from the nominal), so u runs -1..1 for dVth and W and 0..2
  for L; the physical tables divide by 100 mV, 0.05 and 0.10 of a ratio
  per coded unit (ps per mV, ps per unit ratio, and their squares).
- Responses: the change of every arc's cell_rise and cell_fall and of its
  rise_power and fall_power at the tables' middle slew and load (the
  kit's fourth of seven on each axis), the mean of the cell's delays
  there (the contour maps' delay), and ln(I/I0) of every leakage state
  and of cell_leakage_power.
- Direct check: at 6 points a pair off the five-level grid (uniform from a
  fixed seed, each coordinate at least 0.05 coded from every level;
  `irsmith characterise --set pairs-check`), every fit against the ngspice
  run under the specification's held-out limits (delay 5 % or 2 ps, energy
  5 % or 1 fJ, leakage 5 % or 1 pA). A fit that misses is left out of the
  tables it would feed and stands on UNMET.md ("Pair fits left out") with
  the figures the `pairs` gate measures.
- The six-variable model on the same plane: a table response's Eq. (1)
  surface restricted to the plane is exactly of the pair form (a linear
  map of its 28 coefficients, so its standard errors follow from the
  fit's covariance); a leakage response of the model is a sum of parts,
  so its pair form is the least-squares projection over the 25 grid
  points, its standard errors carried by the first-order (delta) method.
  Every coefficient's difference (pair minus six-variable) is reported;
  a coefficient whose sign differs where both exceed their standard
  errors is named.
- Outputs, under out/reports/: pairs.txt (every response of every cell,
  coded and physical, adjusted R^2, direct check, six-variable
  comparison), pairs.json, pairs.md (each cell's mean delay in the layout
  of Table 4 and its cell_leakage_power in that of Table 5, with the
  paper's inverter values beside ours for sign and proportion only: its
  process, circuit and units differ) and one contour map per cell and pair
  after the paper's Fig. 6 (pairs-<cell>-<pair>.svg: the mean delay change
  in solid lines, ln of cell_leakage_power over its nominal value in bold,
  the 0 contours labelled, the grid runs as dots and the check points as
  crosses). One map per pair of nand2_1 is committed as a sample:
  reports/pairs-nand2_1-Vth.svg, reports/pairs-nand2_1-L.svg and
  reports/pairs-nand2_1-W.svg. The held-out, corner and vertices gates
  also draw their error histograms per arc class as SVG beside their
  reports (out/reports/check/holdout-histograms.svg, corners-histograms.svg,
  vertices-histograms.svg).
- CI (SAMPLE=ci) runs the pair fits of nand2_1 alone, the 2-input NAND of
  the paper's Section 6 (SPEC.md, "The CI sample"); `make` every cell.

## The CLI

    irsmith characterise --set nominal|train|holdout|corners|vertices|all|pairs|pairs-check|select|pool|edges|dvends|score [--cells inv_4,... | --sample all|ci] [-j N]
    irsmith fit [--sample all|ci]
    irsmith pairs [--sample all|ci]
    irsmith validate [-j N]
    irsmith predict [--dvth-p 50mV] [--dvth-n -20mV] [--l-p 1.05] [--l-n 1.00] [--w-p 0.95] [--w-n 1.10] [--lib-dir DIR]
    irsmith predict --point x1,x2,x3,x4,x5,x6 [--lib-dir DIR]
    irsmith merge -o OUT.lib [--name LIB] IN.lib...
    irsmith nominal-lib
    irsmith coverage
    irsmith study [--leakage | --constraints | --designs]
    irsmith check all|netlists|cache|verdicts|liberty|synth|holdout|corners|vertices|kit|entries|path|pairs|coverage|samples [-j N]
    irsmith bench [--cells inv_4,...] [--sets nominal,fit,predict] [-j N]
    irsmith bench --corners [--cells inv_4,...] [--grids tt,own] [-j N]

`validate` characterises the 20 held-out points, the four dVth P x dVth N
corners and the 64 vertices of the coded box (below, "The ends of the
range"; the cache makes a rerun free), writes the predicted Liberty of every
modelled cell at each of them with nothing left out, reads it back and
compares it with the direct run entry by entry under the specification's
limits ("Proof"). It writes out/verdicts.json: the SHA-256 of the model.json
it judged, the sets and points, and per entry of every cell its worst error,
the error allowed there, their ratio, the table and grid point, the design
point and whether it passes; for each miss it prints the row of UNMET.md's
table "Left out of the written library" (`UNMET.md row: | cell | entry |
measured worst error | limit |`), whose third column the `verdicts` gate
compares with the verdict figure by figure. The entries are `leakage when <state>`,
`arc <arc> timing` (cell_rise, cell_fall, rise_transition, fall_transition
and timing_sense), `arc <arc> internal_power` (rise_power, fall_power),
`pin <pin> capacitance`, `pin <pin> when <vector> internal_power` (the
input-pin power of one holding vector) and a latch's `constraint <pin>
<timing_type>` (setup_falling and hold_falling of its data pin,
min_pulse_width of its enable; each table entry under the delay limit).
For a latch, `characterise` and `validate` also run its timing constraints
at every point of the set (results/constraints_<set>.json). An arc is an input pin with one
sensitising vector of the other inputs: `B1 when A1&!A2`, or the pin alone
in a one-input cell. `predict` needs these verdicts, made for the
model.json it reads (else: "run irsmith validate"). `nominal-lib` writes
out/lib from the nominal run itself (results/nominal.json and a latch's
results/constraints_nominal.json), with no model, verdicts or training
set: what `predict` writes at the nominal point, for a run that reaches
the gates that read out/lib from the nominal set alone.

`coverage` writes the compass (below, "The compass and the samples").

`study` compares training designs and fit choices on the selection set
(reports/irsmith.md, "Surrogate study"); it needs the results of the sets
select, pool, edges, dvends, score and nominal, which `make` does not run.
`study --constraints` compares the latch constraints' training designs on
the selection set; it needs the latch constraints of the sets nominal,
train-study and select (`characterise --set train-study --cells dlxtp_1`
runs the constraints alone). `study --designs` compares each cell's
training designs (doe::DESIGN_CANDIDATES) on the selection set, the edge
points and the dVth-pair end points and names the design the rule takes
per cell; it needs the results of the sets pool, select, edges, dvends
and nominal.
The sets `all` runs are nominal, train, holdout and corners; `train` is
each cell's own design.

`bench` (also `make bench`, with BENCH_ARGS) is a benchmark, not a test: it
judges nothing. For each cell it runs, each step fresh in an empty
temporary cache of its own (removed after), one full characterisation at
the nominal point (every deck of the cell; a latch's constraint search on a
line of its own), then its training and validation (the training design,
the 20 held-out points, the 4 dVth pair corners and the 64 box vertices; a
latch's constraint runs at their points), and gives the latter in units of the former: the
surrogate's cost in full sweeps. CPU is the user + system time of the
ngspice processes (getrusage of the children around each step). `predict`
is then timed in-process for the committed sample's variant (`--dvth-p 50mV
--l-n 1.05`, into a temporary folder) against one full characterisation of
every cell of the --out's model.json, which it needs with its verdicts (run
`make` with that --out first, or leave predict out: `--sets nominal,fit`). The table goes to
`<out>/reports/bench.txt` with the date, the ngspice release, the jobs, the
host's `nproc` and the load average before and after. `--sets nominal`
gives the full characterisations alone (minutes); training and validation
over every cell take hours of CPU. A failed deck fails the bench naming it,
and no table is written. `bench --corners` runs one full characterisation
of each cell at the tt, ss and ff sections of the kit's combined model
library (ss and ff at the nom_voltage and nom_temperature of the kit's
sky130_fd_sc_hd__ss_100C_1v60 and __ff_n40C_1v95 Liberty: 1.60 V, 100 C and
1.95 V, -40 C), on the tt grid and on the corner Liberty's own grid
(`--grids` names one), and gives each one's CPU-s and its ratio to tt
(`<out>/reports/bench-corners.txt`): a cost measurement only, no Liberty is
written at ss or ff. The tt decks are the ones `characterise` runs, byte
for byte.

Global options: `--kit` (default sky130A, under $PDK_ROOT), `--out`
(default out), `--cache` (default cache; it must be writable:
`characterise`, `validate` and each gate that runs ngspice write and remove
a probe file there first and stop with an error naming the folder if they
cannot), `--root` (the project folder).

`characterise --cells` runs only the cells named (a cell named twice runs
once); their results replace theirs in `<out>/results/<set>.json` and the
other cells' results there stay, so a rerun of one cell leaves `fit` with
every cell. Results kept from other cells must sit at the set's points.

`predict` takes the variant point in physical terms; each option is
optional and an unnamed variable is nominal:

| option | variable | range | nominal |
|---|---|---|---|
| `--dvth-p`, `--dvth-n` | Vth shift of every PMOS / NMOS, with its unit (`mV` or `V`; a bare number is refused); positive raises \|Vth\| | -100 mV .. +100 mV | 0 mV |
| `--l-p`, `--l-n` | channel-length ratio to the drawn length | 1.00 .. 1.10 (the kit has no model bin below L = 0.15 um) | 1.00 |
| `--w-p`, `--w-n` | channel-width ratio to the drawn width | 0.90 .. 1.10 | 1.00 |

or, instead (the two forms are exclusive), `--point` with six coded values
in -1 .. 1 in the same order (x1 dVth P, x2 dVth N, x3 L ratio P, x4 L
ratio N, x5 W ratio P, x6 W ratio N): dVth = 100 mV * x, L ratio = 1.05 +
0.05 * x, W ratio = 1.00 + 0.10 * x. The nominal point is dVth 0 mV and
every ratio 1.00, which is coded (0, 0, -1, -1, 0, 0): the nominal L is -1
in coded units, so `--point 0.5,0,0,0,0,0` sets both L ratios to 1.05. "PMOS
+50 mV, NMOS L ratio 1.05" is `--dvth-p 50mV --l-n 1.05`, coded
(0.5, 0, -1, 0, 0, 0). A value outside its range, or not a number, is an
error naming the variable; `predict` prints the point in both forms before
it writes, and `predict --help` states the ranges.

Where the files go: the nominal point to `<out>/lib/` (library names
`irsmith_<cell>_tt_025C_1v80`, the corner spelt as the kit spells it and
as the merged library is named; `make` merges these), any other point to
`<out>/lib-variants/<name>/`, where `<name>` spells the point
(`vtp50_vtn0_lp1_ln1p05_wp1_wn1` for the example: dVth in mV, `m` for a
minus sign, `p` for the decimal point), so a variant never overwrites the
nominal library. `--lib-dir` overrides either. A variant's library name
ends in `_<name>`; its cell names are the nominal ones. Each written file
opens with a comment block giving the point (physical and coded), the
SHA-256 of model.json and the run that made the model. Every number in the
written Liberty (per-cell files and `merge`'s output) has 7 significant
digits: they round by at most 5e-7 relative, inside the tightest check of
written numbers (1e-6 relative: the written grid against the direct run's,
and max_capacitance in the entries gate). `merge` reads every index and
values entry as a number and fails naming the file, cell, group and text
of one that is not.

`fit` writes `<out>/model.json` as a header and the cells' models. The
header records the irsmith version, the first line of `ngspice -v` as `fit`
ran it (the results files do not record their simulator; each run's cache
key holds the full text), the training set (`train`), its number of
distinct design points over the cells, TRAIN_SEED, LHS_SEED and
DVTH_ENDS_SEED, the cell list, the sample it models (`all` or `ci`) and
the SHA-256 of results/nominal.json and results/train.json; each cell's
model records its training design and its number of runs. It holds no
date, so the same inputs give the same bytes. `predict` and the gates
check the file before use: a header with its provenance, a cell set equal
to the header's list, each cell's design a known one fitted on that
design's points and the nominal run, 28 coefficients per response, each a number, and every coefficient table
shaped as its nominal table and that as its grid. `predict` then checks
what each cell's model gives at the requested point before any file is
written: every value a number; transitions, pin capacitances and leakage
positive (a delay or internal energy may be negative); and, as a physical
sanity bound (not an accuracy limit), every table value within 1000 times
the largest magnitude of its nominal table, each pin capacitance within
1000 times its nominal value, and each state's leakage within a factor of
1000 of its nominal value. Any failure is an error naming the cell and the
entry.

## How it works

- `cells/`: the cell set, as data. Each cell is a netlist (one subcircuit
  per file, sized like a kit sky130_fd_sc_hd cell: pins, widths, lengths,
  finger counts) and a description beside it, `<cell>.toml`: its Liberty
  name, the kit cell it is sized like, its pins in netlist order with their
  directions (input, output, and the power pins VGND, VNB, VPB, VPWR by
  their pg_type), the output's Liberty function and its area (`"kit_lef"`:
  the SIZE of the kit cell's MACRO in the kit's LEF, read in place; or a
  number of square microns). Adding a combinational cell needs these two
  files and no Rust change. `src/cells` reads them (the `toml` crate) and
  parses the function with its own nom parser (Liberty's `!` `'` `^` `&`
  `*` space `|` `+`, parentheses, 0 and 1; inversion binds first, then XOR,
  then AND, then OR). The truth table gives the leakage states (every input
  combination), the sensitising arcs (every vector of the other inputs
  under which the pin controls the output, with its sense: o21ai_1 B1 has
  three, A1 and A2 one each; xnor2_1 has a negative- and a positive-unate
  arc per input) and the holding vectors (the pin toggles, the output holds:
  input-pin power). The `netlists` gate compares each netlist with the kit
  cell's netlist (sizes; connectivity device by device up to internal node
  names) and checks its switch-level function against the description for
  every input vector; `characterise` refuses, before any deck runs, a
  netlist whose pins are not in the description's order or whose
  switch-level function is not the described one. Before a result is
  trusted, each arc's settled output
  after each input edge must be the function's level for its vector (an
  error names the cell, arc and grid point), and each holding vector's
  output must hold.
- `decks/`: SPICE deck templates. One ngspice process per (cell, design
  point) adds the point's delvto to every device, finds leakage per `when`
  state by operating point (with each device's current parts: drain current,
  junction currents, GIDL, substrate current), and loops every sensitising
  arc (the side inputs set to its vector; a positive-unate arc measured from
  the input edge of the same direction) over the cell's 7x7 grid (the kit cell's own index_1/index_2, read from the shipped
  tt Liberty) with `alter`, measuring cell_rise/cell_fall (50 %),
  rise/fall_transition (20-80 %, with slew_derate_from_library), the supply
  charge of each edge and the input charge. Internal energy per transition
  = VDD x the supply charge of that edge - C V^2 / 2
  (switching_power_split_model is true in the kit header). Then every
  holding vector over the grid's seven slews at its smallest load: the
  input-pin energy of each input edge (below, "Input-pin power").
- How the decks precondition a cell's internal stack nodes (a node between
  two series devices, such as mux2i_1's n1 between its A1 and S NMOS when
  both are off): every grid point of an arc or a holding vector is one
  `tran` after its `alter` lines, and each `tran` starts from its own
  operating point (no `uic`; `destroy all` after it), so nothing carries
  over from one grid point, arc or vector to the next. In that run the pin
  rises once at 0.1 ns and falls once a window w later (w = twice the input
  ramp + 4 ns + 60 ns per pF of load; the ramp is the 20-80 % slew times
  slew_derate_from_library, 1.0, over 0.6); the pulse's period, 4 w, is
  longer than the run (2 w), so it never repeats. The first input edge
  therefore meets every stack node at its operating point, the balance of
  the leakage of the devices around it: the state an input held still for
  ever leaves, the limit of an infinitely long period. The second edge meets
  the nodes as the first edge left them, w - ramp later (at mux2i_1's
  slowest slew, 1.5 ns, and smallest load, 0.5 fF, the ramp is 2.5 ns and w
  9.03 ns). So the values of the output edge that follows the input's rise
  (cell_fall, fall_transition and fall_power of a negative-unate arc; the
  rise values of a positive-unate arc) are those of an input at rest before
  it, and the others those of an edge w after one; no written value depends
  on a period, and a periodic input, whose earlier cycles leave charge on
  those nodes, would give other values. How much: the independent score of
  2026-12-18 (issue 12) measured that a shorter input period moved mux2i_1
  entries at the slowest slew and smallest load by up to 0.76 ps (cell
  delay) and 1.3 ps (transition), each below 2 ps, the least the
  specification's delay limit allows. The latch's decks set their own
  sequences: its arc decks open and close the enable around fast data edges,
  and its input-pin power decks run the pin's pulse twice and write the
  second cycle, so that the nodes between two off devices of its tri-state
  stacks carry the charge a cycle leaves, not their leakage balance (GATE
  when D&Q at slew point 3: 9.518 fJ from the operating point, 9.263 fJ
  after a cycle, as the comment in src/deck/mod.rs records). What was run
  for this paragraph: nothing; it was written from the deck templates
  (decks/cell.sp, decks/arc_point.sp, decks/hold_point.sp, the latch's) and
  the code that fills them (src/deck/mod.rs). No deck here was rerun with
  another period or sequence, and no deck was changed.
- The supply: the decks hold VPWR and VPB on two sources at the same voltage
  and the written energy and leakage count both (what the cell draws from
  its supply rail, the n-well tie included); the kit's related_pg_pin names
  VPWR. VPWR alone would give less or more per edge by the VPB part, which
  `irsmith fit` prints in out/reports/fit.txt, a line per cell under
  "energy drawn through VPB per edge at the nominal run". In the run of
  every cell (`make lib JOBS=6`, 2026-12-20, ngspice-45) the greatest
  |E_VPB| per output edge is 0.48 fJ (inv_4), 0.47 fJ (nand2_1), 1.00 fJ
  (nand3_1), 2.22 fJ (o21ai_1), 2.07 fJ (xnor2_1), 1.22 fJ (dlxtp_1) and
  3.05 fJ (mux2i_1); at most 3.05 fJ (mux2i_1, arc S rise_power (0,0)).
  Of leakage the VPB part is at most 5.44 pA (inv_4 `A`, mostly the GIDL
  and GISL of its four off PMOS into the n-well), which `irsmith fit` does
  not print: each leakage state's record of the nominal run holds it
  (`vpb` in out/results/nominal.json, and in the nominal run model.json
  keeps). The pairs gate reads these figures back against fit.txt and
  model.json for the cells the run modelled (a CI run: the CI sample's;
  the others it names as not compared), the list naming every cell
  (README "Printed figures"). On the input edges of a holding vector the
  VPB part can be all of it (o21ai_1 A2 when A1&B1: VPWR alone delivers
  0.00 fJ; README "Input-pin power").
- The device models: ngspice loads, instead of the kit's whole
  combined/sky130.lib.spice (about 6 s a run), a model text built at run time
  from it, read in place (src/deck/models.rs): the corner section's `.param`
  switches, every included file of parameters only (parameters_fet_<corner>,
  parameters_res_nom, parameters_cap_nom, models_global with `.option
  scale=1.0u`) and the `.subckt` blocks of the devices our netlists name
  (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8; the hvt copies of the
  kit gate add pfet_01v8_hvt). It is staged into each run folder as
  models.spice (under the output folder, never committed); a device no
  subcircuit file of the section defines is an error naming it and the
  netlist. tests/model_subset.rs runs inv_4 at the nominal point and at the
  all-+1 corner through the subset and through the whole library: every
  record agrees within 1e-6 relative (or 1e-18 absolute).
- `src/sim`: the job pool (rayon, one single-threaded ngspice per worker, each
  in its own run folder, `-n` so no user .spiceinit applies) and the cache
  (key = SHA-256 of the full deck text, the name and text of every file
  staged beside it (the models) and the `ngspice -v` output; entries written
  by rename and checked against their own checksum before use). Every
  failure names the cell, the design point, the record (arc, edge, grid
  point), the deck path, the exit status and the tail of stderr.
  `characterise` takes any netlist; the comparison of sizes with the kit
  cell is the `netlists` gate's, for the committed cells.
- `src/doe`: the training designs and the sets. A design is a union of
  study groups, named by them: C21 (the 21 all-corner points of a
  D-optimal 3-level design), F12 (the 12 face centres), L48 and L96
  (maximin Latin hypercubes of 48 and 96 points), D15 (the other D-optimal
  points), Z (the centre) and V16 (16 points at the ends of the dVth P x
  dVth N pair); fixed seeds; src/doe/design.rs says why. Each cell takes
  its own (`training_design` in its description, e.g.
  "C21+F12+L96+V16", the 145-point design every cell took before; a
  description that names none takes that one), chosen by `irsmith study
  --designs` on the selection set, the edge points and the dVth-pair end
  points under a rule stated before the run (reports/irsmith.md,
  "Training design per cell"); its points are named by group and index
  ("L96-07") and model.json records each cell's design and its number of
  runs (`n_points`, the nominal run included; `irsmith fit` prints them as
  "points per fit"). The counts per cell are in the table below. Also the 20
  selection points (a Latin hypercube from SELECTION_SEED: every choice
  of design, weights and responses was judged on them) and the 20
  held-out points (a Latin hypercube from HOLDOUT_SEED, redrawn once for
  this: judged by the held-out gate only, never fitted, never used to
  choose).
- `src/fit`: the 28-term quadratic of Eq. (1), fitted by linear least
  squares (QR): delay change Td1 - Td0 (Eq. (4)), transitions and internal
  energy at each table point and pin capacitances, each training value
  weighted by 1 / allowed^2 under its held-out limit (so the fit minimises
  the error in units of the limit it is judged by); and ln(I / I0) (Eq. (8))
  of each part of each state's leakage (the junction currents, the GIDL, and
  the channel current split by the supply devices it flows through, each
  VPWR-side device's share of it; summed back). Why the supply split: a
  state can leak through an off PMOS and through an off NMOS fed by an on
  PMOS at once (xnor2_1 A&!B), two currents that move in opposite
  directions with dVth P and dVth N; chosen on the selection set (reports/
  irsmith.md, "Leakage by supply device"). Input-pin energies are fitted
  like the output energies, per slew point. Predictions are anchored at the
  characterised nominal run. `src/study.rs` is the study that chose these
  (`irsmith study`).
- `src/liberty`: a nom reader (generic group/attribute tree whose Display is
  the writer, and a typed layer for the header and cells) used both to read
  the kit at run time and to read back everything written.
- `src/predict`: the Liberty writer (pg_pin, voltage_map, leakage_power per
  state with when and related_pg_pin, cell_leakage_power, area, pin
  capacitances, input-pin internal_power per holding vector with `when` on
  the kit's power_inputs_1 template, function, one timing group per
  sensitising arc with `when`, `sdf_cond` and timing_sense, one output
  internal_power group per arc with related_pin, `when` and
  related_pg_pin), one file per cell. Numbers are written with 7
  significant digits.
- `src/validate`: `irsmith validate` and its verdicts (validate,
  validate::verdicts), the form of a listed miss's figures on UNMET.md,
  written from a verdict, read and compared (validate::listed), the
  rules of what is left out (validate::entry), the
  comparison of a value with a limit (validate::compare) and the reading
  back of written Liberty (validate::written); `predict` and the gates use
  them.
- `src/limits.rs`: the specification's limits and figures, which a test
  compares with SPEC.md.
- `src/check` and `sta/`: the sign-off gates (below).

### Training runs per cell

The designs the cell descriptions name (`training_design`), with their
runs; each fit adds the nominal run. tests/readme_counts.rs compares this
table, and the range the first paragraph gives, with cells/*.toml and the
designs' points.

| cell | training design | training runs | runs per fit |
|---|---|---|---|
| dlxtp_1 | C21+F12+L96 | 129 | 130 |
| inv_4 | C21+L48+D15+F12+Z+L96+V16 | 209 | 210 |
| mux2i_1 | L96+V16 | 112 | 113 |
| nand2_1 | C21+F12+L96+V16 | 145 | 146 |
| nand3_1 | C21+F12+L96+V16 | 145 | 146 |
| o21ai_1 | C21+F12+L96 | 129 | 130 |
| xnor2_1 | C21+F12+L96+V16 | 145 | 146 |

dlxtp_1's timing constraints take a design of their own,
doe::CONSTRAINT_DESIGN (C21+F12+L96+V16, 145 constraint searches and the
nominal one). The specification asks for "a sparse design of a few
dozen points" (item 3). Eq. (1) has 28 coefficients, so a few dozen runs
is close to its least; the designs of 33 to 97 runs that `irsmith study
--designs` compared each left some class of some cell past 0.8 of the
specification's held-out limit on the selection set, the edge points or
the dVth-pair end points, and the 69-run design of the first study
(C21+L48) left cell_fall at 1.54 of the limit on the selection set
(reports/irsmith.md, "Training design per cell" and "Surrogate study"):
an entry past its limit is left out of every variant library, so the
designs were chosen larger. UNMET.md ("Figures met only in part") holds
the specification's figure.

## Latches (dlxtp_1)

dlxtp_1 is described as data like the other cells, with a `[latch]` table in
its description: Liberty's `latch ("IQ","IQ_N")` group (enable GATE,
data_in D; Q's function is "IQ") and the two netlist nodes that hold IQ
and IQ_N. Its switch-level function is checked where the inputs decide it
(GATE high: Q = D); with GATE low the output is the stored state.

- Arcs: D -> Q with GATE held high (combinational, positive_unate, written
  without `when` as the kit writes it; the cell deck's arc template with
  GATE as a side input at 1) and GATE -> Q (timing_type rising_edge,
  non_unate; decks/latch_edge_point.sp: GATE starts high with D low, so
  the operating point is the stored 0; GATE closes, D rises, GATE rises
  and Q rises; GATE closes again, D falls, GATE rises and Q falls. GATE's
  edges have the grid's ramp, D's are 10 ps and lie outside the measured
  windows. Q's high level is read just before the second rise, so it must
  have held through GATE's fall and D's fall).
- Input-pin power (decks/latch_hold_point.sp), each at either stored
  state, written with its `when`: D toggling with GATE low, the hidden
  power (`D when !GATE&!Q`, `D when !GATE&Q`), and GATE toggling with D
  equal to the state, the output held (`GATE when !D&!Q`, `GATE when
  D&Q`). Every sequence starts with GATE high, so the operating point of
  each transient is unique.
- Leakage of the six consistent (D, GATE, Q) states (Q = D where GATE is
  high), each with `when`: a deck of its own per design point
  (decks/latch_leakage.sp) with one instance of the cell per state on
  supplies of its own, the held states started by `.nodeset` on the
  storage nodes (the pass that holds them is released before the operating
  point is solved, so the value is the circuit's own operating point), and
  each state's output read after it and checked: a state that flipped is
  an error, not a value.
- Timing constraints (`irsmith characterise`, out/results/
  constraints_<set>.json; decks/latch_constraint_point.sp,
  src/sim/constraint.rs): setup_falling and
  hold_falling of D against GATE on the kit cell's 3 x 3 constraint grid
  (index_1 GATE's slew, index_2 D's slew, read from the kit's Liberty at
  run time; rise_constraint is D rising, fall_constraint D falling) and
  min_pulse_width of GATE high on the kit's three GATE slews. Offsets are
  between 50 % points. Each value is a search in rounds: the first round
  of a search simulates both ends of a bracket, which must fail at its low
  end and pass at its high end; each later round simulates one offset of
  every open search, all searches of one point in one deck; a search
  closes when its bracket is at most 0.5 ps wide with the low end failing
  and the high end passing, and one still open after 16 rounds of its own
  is an error. The value written is the least offset found to pass. The
  offset comes from a smooth quantity of each probe beside its verdict
  (setup: the D -> Q delay's excess over the reference; hold: Q's
  excursion toward D's new value; where Q did not switch, its excursion
  against VDD/2; where Q followed D in a hold probe, the delay's excess):
  the regula-falsi step between the bracket's ends (Illinois rule) or the
  line through two points of one side, else bisection, and bisection
  after a round whose estimate did not halve the bracket; every offset is
  kept within the radius around the midpoint that closes the bracket within
  bisection's round count plus 2 (the ITP method's projection), so a
  quantity that misleads costs at most two rounds. Setup and hold of one
  D edge and grid point share one waveform (a setup offset s is the hold
  offset -s), so their probes are one transient where they meet: both
  ends of the first round, and the bisection while neither has an
  estimate. At the nominal point the bracket is built from the two ramps
  alone; at every other point it is seeded from the nominal value: a
  window v0 +- w, w = 0.5 |v0| + 50 ps + 0.2 x the longer ramp, and a
  first bracket v0 +- w/4 inside it; where that does not hold, its end on
  the wrong side is kept and the other moves out to the window's end (one
  probe), and a window that does not hold is widened to the full bracket
  and checked again; a full bracket that does not hold is an error naming
  the cell, table, grid point and both ends, never a default. With p =
  the kit groups' violation_delay_degrade_pct (10): setup passes when Q
  ends within p % of VDD of the new value and the D -> Q delay is at most
  (1 + p/100) times that of the search's reference probe, a transient of
  its own with D 0.3 ns before the full bracket's high end (D long before
  the closing edge), against which the high end is judged too; hold
  passes when Q's excursion from the captured value stays below p % of
  VDD (a kept hold has no delay to degrade). min_pulse_width is read as
  a timer reads it: the least width (50 % to 50 %) of a full-swing pulse
  on GATE, both ramps of the table's slew (0-100 % = the slew / 0.6 of the
  kit's 20-80 % thresholds) reaching VDD and 0, after which Q ends within
  p % of VDD of D's new value; the greater over D's two edges is written.
  The narrowest full-swing pulse is one full ramp up and one down (width
  one full ramp at the kit's 50 % thresholds); where the latch takes the
  data already there, that floor is the value, as the kit's 833 and
  2500 ps at 0.5 and 1.5 ns are. The probes run at reltol=1e-3 (the cell
  deck's 1e-4 is for its picoamp leakage: at the nominal point this moved
  no constraint by more than 0.28 ps) and a largest time step of 20 ps,
  15 ps where GATE's ramp is over 1 ns: against 5 ps that moved no
  threshold by more than 0.25 ps at the nominal point and two training
  points. Measured there (2026-12-18, ngspice-45, CPU-s user+sys): the
  nominal point 26.6 CPU-s, 15 rounds, 383 probes (the bisection at 5 ps
  before: 88.5 to 95.3 CPU-s, 638 probes), a seeded point 16 to 20 CPU-s,
  11 or 12 rounds, about 295 probes (before: 62 to 82 CPU-s, 13 rounds,
  569 probes), so a point costs 0.21 to 0.32 of what it did; every setup
  and hold value stayed within 0.44 ps of the bisection's (the report,
  "Latch constraints at every design point").
  The constraints are Eq. (1) responses like the rest (each table entry,
  and each of D's edges of min_pulse_width, the change from nominal,
  weighted by the delay limit; src/predict/constraint_model.rs), fitted on
  their own training design (doe::CONSTRAINT_DESIGN, C21+F12+L96+V16: 145
  points and the nominal run, about 18 CPU-s a point), the largest of the
  four designs `irsmith study --constraints` compares on the selection set
  (doe::CONSTRAINT_CANDIDATES, 33 to 145 points; none brought
  setup_falling within 0.8 of the limit there, reports/irsmith.md). Their
  held-out verdicts (entries `constraint D
  setup_falling`, `constraint D hold_falling`, `constraint GATE
  min_pulse_width`, under the delay limit) are judged with the rest at the
  20 held-out points, the four dVth pair corners and the 64 box vertices; a group whose verdict
  misses is left out of a variant's library and listed on UNMET.md.
- Widths: nfet_01v8 and pfet_01v8 have no model bin below W = 0.42 um at
  L = 0.15 um, so the devices the kit draws at 0.42 um and its three
  special_nfet_01v8 at 0.36 um are drawn at 0.47 um (SPEC.md, "The widths
  of dlxtp_1").

## Sign-off gates (`irsmith check`)

Each gate prints its report and writes it to out/reports/check/<gate>.txt
(the held-out, corner and vertices gates their SVG histograms beside it, the coverage
gate the compass it generates as out/reports/check/coverage.md). No
product writes into out/reports/check/ (a product's report is a file
directly in out/reports/, such as `irsmith pairs`' pairs.txt or `irsmith
coverage`'s coverage.md), so a gate never replaces a report it reads, and
a gate passes as often as it is run on the same outputs.

| gate | what it does |
|---|---|
| netlists | our netlists against the kit cells' pins, W, L and finger counts; against the kit cell's netlist device by device up to internal node names (type, model, gate, {drain, source}, body, W, L); and, at switch level, the output for every input vector against the cell's function (a floating, conflicting or unresolved output is a miss) |
| cache | for each of the six variables, inv_4 at the point that differs from the nominal point in that variable only, run through a cache that first held the nominal result, gives exactly (every record equal) what it gives with an empty cache |
| verdicts | the entries whose verdict (out/verdicts.json, made for the present model.json) misses against UNMET.md's table "Left out of the written library", both ways: an entry on one side only fails, named with its verdict; each listed miss's measured figures (worst error with its unit, ratio to the limit, and where the row names them its table, grid point, predicted and direct values and point) against its verdict's, to the digits the row prints: a difference fails, naming the row's line, the listed and the measured values and the row as measured; a row whose figures do not read, or whose unit is not of its entry's kind, fails as not run; a row of a cell the run does not model (the CI sample) is named as not judged; and every verdict's row as `irsmith validate` prints it (its figures and its limit) read back against the verdict (below, "Printed figures"), so a row printed at a wrong scale fails on a run where nothing misses |
| liberty | OpenSTA reads every Liberty written for the user with no error or warning, and our reader checks voltage_map, pg_pin voltage names and related power/ground pins: every .lib under out/lib and under each folder of out/lib-variants as found when the gate runs (per-cell files and merged libraries: the sample variant that `make` writes and any folder `predict` wrote at another point), and the variant library at the first held-out point (written by the gate under out/check/variant/ with the verdicts' exclusions, merged as irsmith_hold00_tt_025C_1v80); a merged library is told from a per-cell file by the note `irsmith merge` writes at its top, not by its name; each line names its folder, the file and whether it is merged. A folder with Liberty but no merged library among it is a miss naming the folder (the merged library is what `make` writes in every folder and what a tool is given; without it the synth gate has nothing to map there), its files still read; an empty folder of out/lib-variants, or no out/lib-variants, is named; with out/lib missing, or holding no .lib, the gate cannot run (a failure). Not read, and named in the report with their count per folder and why: the other .lib files under out, which are not written for a user: the per-point copies that `validate` (out/check/validate) and the accuracy gates, one per verdict set (the holdout, corners and vertices gates: out/check/holdout, out/check/corners, out/check/vertices; they run after this gate), write at each point they judge and read back with the project's reader to compare with the direct runs (no area, library `irsmith_<cell>`, from the same writer as the files read), and the Liberty of the hvt copies of our netlists that the kit gate and `coverage` write and read back to compare with the kit's tables (out/check/kit, out/check/coverage; library `irsmith_hvt_<cell>`) |
| synth | Yosys maps tests/cases/signoff.v onto every merged library written (out/lib's and each out/lib-variants folder's, found as the liberty gate finds them) and onto the merged variant library at the first held-out point: the design's transparent latch (Yosys's own `$_DLATCH_P_`, read with `-icells`: an inferred latch draws Yosys's inference warning) by `dfflibmap` onto dlxtp_1 from its latch group, the logic by abc with an explicit script (an inverted 2:1 mux onto mux2i_1); the mapped netlist must use every cell the library defines (a cell never used fails, named), and OpenSTA links and times each with no warning, the latch's enable `g` a clock (tests/cases/chain.sdc); a variant library with a cell whose output holds no timing group (every arc of it left out, its verdicts missing: on the CI sample every timing group of inv_4, nand2_1 and xnor2_1, on the run of every cell those of nand3_1 and o21ai_1 and dlxtp_1's too, README "The ends of the range") is mapped, by area (abc `map -a`) where such a cell is a logic cell abc maps, as abc has no delay of it to map by (by delay abc left o21ai_1 unused on the full variant of 2026-12-20), and linked with its SDC with no warning but not timed, as no path through that cell has a delay; its line says so and names the cells (sta/link_design.tcl); the nominal library keeps every group, and a cell without timing there is a miss; each line names its library and the mapped cell counts, a library that cannot be read or mapped is a miss on its own line; a folder with Liberty but no merged library is a miss naming it; a library with no latch cell (a CI run's variant libraries, which hold the sample's cells only) is mapped with tests/cases/signoff.v with its latch instance made a wire from D to Q (written at run time). On a CI run three libraries (the nominal, the sample variant and hold-00): on out-ci of the CI sample (8 cores under a load of 13 to 17) the gate took 2.6 to 3.1 s of wall time against 2.0 to 2.3 s with the nominal and hold-00 alone, and the liberty gate 2.4 to 3.0 s for its 16 files against 1.9 to 2.4 s for 12 |
| holdout | predicted Liberty at the 20 held-out points against direct runs, with the verdicts' exclusions: the specification's limits, with a histogram per arc class; its direct runs must be exactly the declared held-out points, none a training or selection point; every cell of the cell set and every class must be judged (a class whose every entry is left out is judged in those entries, measured with nothing left out); a latch's constraint groups are judged like the rest; the cells judged are the model's sample (every cell, or the CI sample, which the model must hold exactly), and the report names the cells not judged |
| corners | the same at the four corners of the dVth P x dVth N pair (its runs must be exactly those four points) |
| vertices | the same at the 64 vertices of the coded box, every variable at an end of its range (its runs must be exactly those 64 points; some are training points of a design with all-corner groups, and none is called held out): below, "The ends of the range" |
| kit | medians against the shipped tt tables at the nominal point, per cell (delay and transition tables, output power tables) and per table class, the input-pin power classes and a latch's constraint classes (setup_falling, hold_falling, min_pulse_width; 25 %) included; every arc's timing_type and timing_sense, and a latch's `when`, against the kit cell's groups read at run time (a mismatch is a miss naming the arc) (each holding vector against the kit's one input-pin group of its pin); each of our arcs against the kit's group of its pin and sense (the kit writes no `when`), with a median per arc in the report; also characterises hvt copies of our netlists (below), prints both medians per class and runs the input-pin power convention study, whose printed values are read back against its points (below, "Printed figures"); ours is the nominal library as written (out/lib), which holds every cell on every run |
| entries | each entry type of the nominal Liberty (including cell_leakage_power, max_capacitance and input-pin power) against an independent deck that measures it another way on the kit's own transistor netlist of the cell (pfet_01v8_hvt as pfet_01v8), every arc at its own side vector (both senses) and every holding vector, so a netlist of ours that differs from the kit cell shows as a value; every written `when` (leakage_power, input-pin internal_power, a latch's hidden power) evaluated on the states the gate's own decks named (a leakage state by the vector applied, or the latch's write sequence, and the output read back; a holding vector by the vector applied and the output seen to hold; an arc's edge by the output seen to move): a `when` that no such state satisfies (a state the cell cannot hold), or that holds where the pin's toggling moved the output, is a miss naming it, and the values are matched to the written groups by that evaluation, not by name; an input pin's group whose written `when` names no holding vector the decks saw is judged by value as well: the same input-pin power bench toggles the pin under the vector that `when` names (a latch's data with the enable kept high when it names the enable high), and the written rise_power and fall_power must be within the specification's energy limit (5 % or 1 fJ) of the supply's energy over each edge at each checked slew, the output's switching included where it follows the pin (a `when` that names no one vector the bench can apply, or under which the bench does not find the cell before either edge, is a miss with no value); an arc's `when` must hold where the decks saw its pin move the output; a latch's setup_falling against the least captured setup; a latch's min_pulse_width with decks of its own at each written slew: a full-swing enable pulse (ramps of the table's slew reaching VDD and 0) of the written width takes the data on both of D's edges (Q within the kit's violation_delay_degrade_pct of VDD of the new value) and one 2 ps narrower misses at least one; a written value below one full ramp (the narrowest full-swing pulse) names no full-swing pulse and misses; at one full ramp, or within 2 ps above it, it must take both edges |
| path | two paths of the mapped tests/cases/signoff.v: the longest that crosses at least one o21ai_1 and one xnor2_1 arc, and the longest through the latch's D pin in its transparent phase (`g` held high), each sensitised by the first side vector in binary order: OpenSTA's arrival (side inputs held by set_case_analysis) against ngspice on the transistor netlists, both input edges of both paths within the specification's 10 % over the whole path; the report names each arc taken (pin, `when`, sense) |
| pairs | the pair fits (out/reports/pairs.json) judged again from the file: every cell of the model's pair sample holds a fit of every response of its nominal run on each pair; each fit's coefficients as written, evaluated at its plane's check points from the nominal run's value, against those ngspice runs under the specification's held-out limits (a fit in the tables that misses fails; a fit left out must miss and stand on UNMET.md's "Pair fits left out" with the figures measured here, as printed, and every row there must be such a fit); each written difference from the six-variable model and each named sign difference must follow from the coefficients and standard errors written; every line of pairs.txt and pairs.md read back against pairs.json (below, "Printed figures"), and fit.txt's energy drawn through VPB per edge against model.json's nominal runs; and the VPB figures this README quotes ("How it works", item "The supply") and UNMET.md's "at most" of them, against fit.txt and model.json's nominal leakage records for the cells the run modelled (the list must name every committed cell once, and the greatest each names must be the greatest of the list and of the run's cells; the cells the run did not model are named as not compared): a figure outside its printed digits in the unit the report names (an energy in pJ under the label fJ, or twice what it is) fails, naming the cell, the response (arc and table), the figure, the printed value, the value it should print and the ratio; a line that does not read fails as not run |
| coverage | the committed compass, reports/coverage.md, is the one this run generates (`irsmith coverage`), line for line; on a run of the CI sample, the lines of the sample's cells and the pair-fit rows of its pair cell (nand2_1), in order, and the report names the lines not compared |
| samples | the committed samples/ (the merged nominal library and the merged library of the sample variant) against this run's, value by value; on a run of the CI sample the variant library holds the sample's cells only: its items are matched in the sample by name and compared, and the sample's items it lacks (the other cells, and the templates and defines only they use) are named as not compared |

### Printed figures

Every report that prints an energy in a prefixed unit prints it in fJ,
scaled in one place (src/units.rs: so are the pair-fit reports' times and
currents, the UNMET.md rows' figures and the limits' terms), each figure
beside its unit or under a heading that names it. The gates read what a
report prints back against the figure's source (src/readback.rs), with SI
prefixes of their own (not the scales the reports print with): each
number, in the unit the report names, must be the source's value to half
a unit of its last printed digit. A MISS line names the group (a cell's
response, a verdict's entry), the report, the figure, the printed value,
the value it should print, their ratio and the error against that half
unit; an energy printed in pJ under the label fJ is 1000 times off.
Read back:

| report | against | gate |
|---|---|---|
| out/reports/pairs.txt (every line: coefficients coded and physical, standard errors, the six-variable comparison, nominal values, direct check figures, the limits, the summary) and pairs.md (its tables, the paper's columns included, and the summary; of its prose, the unit each table's units line names) | pairs.json, whose fits the gate judges against the direct runs | pairs |
| out/reports/fit.txt, the energy drawn through VPB per edge | model.json's nominal runs (no independent deck measures the VPB part: UNMET.md) | pairs |
| this README's item "The supply" (each cell's greatest energy through VPB per output edge, the greatest of them, the greatest VPB part of the leakage) and UNMET.md's "at most" of that energy | out/reports/fit.txt's VPB lines and model.json's nominal leakage records, for the cells the run modelled (a CI run: the CI sample's; the others named as not compared) | pairs |
| each verdict's UNMET.md row as `irsmith validate` prints it (figures and limit) | out/verdicts.json, whose figures the held-out, corner and vertices gates measure against direct runs | verdicts |
| the kit gate's input-pin power study, values at the middle slew | the study's points: the nominal hold records ((a) is what the characterisation writes, which the entries gate compares with its independent decks) and the kit's Liberty | kit |

The other reports print no energy in a prefixed unit: the gates' figures
and `irsmith validate`'s verdict lines are in SI with an exponent
(`2.000e-15`, and `J` where a unit is named), coverage.md and the gates'
medians print ratios and percentages. The limits the reports name (`5 %
or 1 fJ`) are written from crate::limits through src/units.rs and read
back where they are printed: pairs.txt's heading, the held-out and corner
gates' limits line, the entries gate's section on written `when`s, and
each UNMET.md row's limit column.

The Liberty written for a variant point leaves out exactly the entries whose
verdict misses: a leakage state takes its leakage_power group and the cell's
cell_leakage_power; `arc <arc> timing` its timing group; `arc <arc>
internal_power` its internal_power group; `pin <pin> when <vector>
internal_power` the input pin's group; a missed pin capacitance leaves the
whole cell out of the written library (a cell without its pin capacitance is
not usable), and a latch's missed enable arc (`arc GATE timing`) takes its
data arc's timing group (D -> Q) with it, whatever that one's verdict: OpenSTA
finds no latch enable for D -> Q without it (its Warning 1121, seen on the
run of 2026-12-20 when GATE's timing was left out alone), and the data arc
alone times no latch (validate::entry::left_out_why; the accuracy gates
report such an entry as left out with its enable arc). Each written file names each left-out entry and its verdict in
the comment block at its top. At the nominal point nothing is left out: the
prediction there is the characterised run (the verdicts are still read and
checked). UNMET.md must list exactly the entries whose verdict misses (the
`verdicts` gate). The held-out, corner and vertices gates judge everything written and
report each left-out entry with its error at their points; one that misses
there and is not on UNMET.md's list fails the gate, and so does a listed one
measured there past the ratio its row gives (beyond the row's printed
digits): the row states the entry's worst over every point its verdict
judged, so a larger error at one of them is a value the list does not
account for (the model or the writer changed since the row was written).

### The ends of the range

`predict` takes every point of the ranges above, the ends included, and
what it writes there must be within the specification's limits of a
direct run or left out. The held-out points (a Latin hypercube) and the
four dVth pair corners (the other variables nominal) never come near the
corners of the six-variable box, where the quadratic's error is greatest:
the issue "Predicted Liberty past the held-out limits near the ends of the
variant range" found written entries of all three CI cells past their
limits at points with every coordinate at +-0.97 (its case,
tests/fixtures/c-corners). So every verdict is also judged at the 64
vertices of the coded box (the set `vertices`, doe::box_vertices: every
variable at an end of its range), and an entry that misses there is left
out of every variant library and listed on UNMET.md like any other miss;
the `vertices` gate judges the written libraries there. Some vertices are
training points of designs with an all-corner group (C21, D15): they are
judged all the same (a fit's residual at a point it saw is an error of
what it writes there), their runs come from the cache, and none is called
held out.

What it costs and what it leaves out. On the run of every cell (`make
samples JOBS=6`, 2026-12-20, ngspice-45) 45 of the 133 entries miss, all
but dlxtp_1's setup_falling at a vertex: every timing group of inv_4,
nand2_1, nand3_1, o21ai_1 and xnor2_1, dlxtp_1's enable arc (and so its
data arc, above) and one of mux2i_1's six arcs, the slowest-slew
fall_power of 9 arcs, leakage states of every cell but inv_4, and the
latch's hold_falling (UNMET.md lists each with its figures). The vertex
set costs 64 points a cell (512 ngspice jobs over the seven cells, the latch two a point; those at training points of the
designs with an all-corner group come from the cache) and 64 constraint
searches of the latch (760 ngspice jobs in 14 rounds, 735 s of wall time
on 4 workers). On the CI sample (`make test`, 2026-12-20): 192 vertex
decks, 63 of them training points from the cache, 302 s of wall time on
6 workers on a loaded 8-core host; 12 of the 31 entries of the three
cells miss at a vertex, most at
vert-05 (dVth P and N -100 mV, L ratio P 1.00 and N 1.10, W ratio P
0.90 and N 1.10): every timing group of inv_4, nand2_1 and xnor2_1 (the
slowest-slew cell_fall or cell_rise, 1.12 to 2.69 times the limit), the
internal_power of inv_4's arc and nand2_1's two arcs (fall_power at the
slowest slew, 1.04 to 1.81 times), and one leakage state each of nand2_1
and xnor2_1 (1.01 and 1.19 times). So the variant libraries of those
cells keep no timing group: Eq. (1)'s quadratic does not follow the
slowest-slew delays over the whole box (the surrogate study found a full
cubic within 0.53 ps of nand3_1's cell_fall where the quadratic misses by
6.2 ps: reports/irsmith.md, "Surrogate study"), and the specification
keeps only Eq. (1) fits and leaves out what misses. The case c-corners
(`make test`, stage `cases`: tests/case_corners.rs) predicts at its four
points and runs the cell decks there: every entry written is within its
limit, and each one it found past its limit is left out and listed.

## Input-pin power

What is written: every input pin gets one internal_power group per holding
vector (the other inputs set so that the output holds; `when` is that
vector), on the kit's power_inputs_1 template, one table over the input
transition (the kit cell's index_1), related_pg_pin VPWR. rise_power is the
energy of a rising input edge, fall_power of a falling one: VDD times the
charge VPWR and VPB deliver over that edge (decks/hold_point.sp,
src/sim/result.rs), with the output held, so no load share is subtracted;
the charge the input source gives the pin is not counted (it is the input
net's switching energy, its driver's). A negative value is charge the
supply takes back: a rising input turns the pin's PMOS off and its channel
and gate charge returns into VPWR and the n-well; a falling input draws it
again. inv_4 and xnor2_1 have no holding vector (every input edge switches
the output) and so no input-pin power groups.

The sign and size: the kit's own input-pin tables are what this is compared
with (o21ai_1 A1: rise_power about -4.0 fJ, fall_power about +4.0 fJ, nearly
flat in slew). The kit gate's report has a study of four conventions
computed from the same nominal hold records (the plain netlists' nominal
decks, run through the characterisation's plan and pool), each against the
kit's input-pin rise_power/fall_power looked up at our index_1, over every
holding vector of every cell, both edges and all seven slews (392 points on
the run of 2026-12-18: nand2_1 2 vectors, nand3_1 9, o21ai_1 7, mux2i_1 6,
dlxtp_1 4):

| convention | median relative error | sign agrees |
|---|---|---|
| (a) VDD x charge of VPWR and VPB (what is written) | 16.8 % | 390 of 392 |
| (b) VDD x charge of VPWR only | 30.0 % | 376 of 392 |
| (c) (a) plus the input driver's energy less the pin's C V^2 / 2 | 88.2 % | 322 of 392 |
| (d) (a) with the pin's C V^2 / 2 the other way round | 54.9 % | 381 of 392 |

The two points where (a)'s sign differs are mux2i_1 S rising at the
0.65 ns slew: the kit's S rise_power crosses zero between 0.65 and 1.5 ns,
ours between 0.28 and 0.65 ns. On the five combinational cells of the run
of 2026-12-17 (252 points) (a) agreed in sign at every point (16.1 %).

(c) counts the input net's driver as well, less the pin's own switching
energy: the hold deck records the input source's charge, not its energy, so
the driver is taken as one fed from VDD (it draws VDD times the pin's charge
on the rising edge, nothing on the falling one) and C is the pin's charge
over VDD; both edges come to (a) - VDD q_in / 2. (d) is taken from no
reference: it is the mirror of (c), there to show which edge the pin's own
share would belong to. The Liberty reference's own text on input-pin
internal_power was not read for this: the stored copies of the Liberty User
Guide and Reference Manual that the search reached gave their opening pages
only. (a) reproduces the
kit best, in sign at all but the two points above and in size: at the
middle slew o21ai_1 A1 (when !A2&!B1) gives -3.55 and +3.55 fJ against the
kit's -3.97 and +3.99 fJ, where (b) gives -2.97 and +2.97 fJ. On the five
combinational cells of 2026-12-17, per cell, pin and edge (a) was the least
of the four everywhere but on o21ai_1 B1 rising, where (b) is at 7.6 % and
(a) at 15.5 %; on the latch's pins (c) or (d) is nearer on some edges (the
kit gate's report gives each). The written convention stays (a), one for
every cell.

The kit writes one input-pin group per pin with no `when`; each of our
holding vectors of a pin is compared with it. Two vectors sit far from it:
nand3_1 A when B&!C rising (-1.16 fJ against the kit's -3.71 fJ; its fall
is +4.08 fJ like the other vectors of A) and o21ai_1 A2 when A1&B1 (-1.62
and +1.62 fJ against -4.24 and +4.24 fJ; there the A1 PMOS is off between
VPWR and the A2 PMOS, and VPWR alone delivers 0.00 fJ: the whole edge goes
through the n-well). The kit's table is closest to the vectors whose
toggling PMOS sits on VPWR with no stack node in between.

The kit gate judges these tables as two classes of their own,
input_rise_power and input_fall_power (two, not one: the kit's tables have
opposite signs on the two edges, and one median over both would let a wrong
sign or size on one edge hide behind the other), against the
specification's 40 % power median. They are not in a cell's pooled power
median: that stays the median over the output pin's power tables, the same
set of tables for every cell. A cell without a holding vector has no row in
these classes, which the report says (neither a pass nor a zero). Medians
on the run below (input_rise_power, input_fall_power; hvt copies in
brackets): nand2_1 12.2 % and 14.7 % (19.5 %, 21.5 %), nand3_1 16.1 % and
16.2 % (23.3 %, 23.4 %), o21ai_1 16.1 % and 16.2 % (22.3 %, 23.3 %); all
pass.

The run: the five-cell flow of 2026-12-17 at commit 66da30d (out/ of that
run, ngspice-45), then `irsmith --out out --cache <its cache> check kit -j
3`; the study's five nominal decks all came from the cache.

## The compass and the samples

reports/coverage.md is the specification's compass: one row per cell, arc
type (timing by type and sense, output internal_power, input-pin
internal_power, leakage_power per state, pin capacitance), corner
(tt_025C_1v80, the one written) and format (Liberty) of which the variant
library holds at least one entry. Its "entries written" counts those
entries against the class's entries in the nominal library, and its figure
is the worst held-out error over the written entries as a fraction of the
specification's limit (out/verdicts.json); the timing and power rows add
the cell's pooled median against the shipped tables. An entry that misses
is left out of the written library and of the row's figure, and it is
listed under the table by name (and on UNMET.md), as is each entry left out
with another (a latch's data arc with its enable arc, every entry of a
cell whose pin capacitance misses). A class of which no entry is written
has no row; it is listed with its kit figure. What is written is what
`irsmith predict` leaves in at a variant point (the same function,
validate::entry::left_out_why, decides both). `irsmith coverage` writes it
from the run's own files; `make samples` copies it to reports/coverage.md,
and the `coverage` gate fails when the committed one differs from the fresh
one. The case c-compass (`make cases`: tests/case_compass.rs) reads the
run's compass against every merged variant library it wrote, and the
committed compass against the committed variant sample, class by class
and entry by entry, from the Liberty groups alone.

samples/ holds the merged nominal library (irsmith_tt_025C_1v80.lib) and the
merged library of one variant point, `--dvth-p 50mV --l-n 1.05`
(irsmith_tt_025C_1v80_vtp50_vtn0_lp1_ln1p05_wp1_wn1.lib, named as the per-cell files of a variant are), each with the comment block of
the run that made it (model SHA-256, seeds, ngspice). The `samples` gate
reads both and this run's, item by item: names, strings and group structure
must be equal, and numbers within 1e-4 relative (plus 1e-9 in the file's
units). Why that tolerance: the same ngspice on the same decks gives the
same records (the clean-clone run of 2026-12-18 at HEAD d41a495, on
another machine of this kind than the one whose `make samples` wrote them,
wrote both merged libraries byte for byte as committed, apart from the
samples' first comment line), but another host's libm may round a last bit
otherwise and ngspice's time-step control (reltol 1e-4) can carry it into a
delay at that size; any change of a deck, a model or the fit moves values
far more. A change that is meant is committed with `make samples`, so it
shows in review.

## Conditional arcs: what OpenSTA and Yosys/abc see

Every timing group our writer emits for a cell with side inputs carries a
`when` (and the same condition as `sdf_cond`); there is no unconditional
group. Measured on the merged nominal library of the five-cell run
(out/lib/irsmith_tt_025C_1v80.lib, 2026-12-17, OpenSTA 3.1.0, Yosys 0.69),
with the SDC of the path gate (tests/cases/chain.sdc: 0.05 ns input
transition, 0.01 pF load):

- OpenSTA without case analysis keeps every conditional arc of a pin and
  `report_checks -path_delay max` takes the slowest per edge (`-path_delay
  min` the fastest). o21ai_1 B1 -> Y, one cell between ports: with no case
  analysis 88.97 ps (Y falling) and 109.45 ps (Y rising), the arc `when
  A1&!A2`; with set_case_analysis A1=1 A2=0 the same; A1=0 A2=1 80.17 ps and
  108.72 ps; A1=1 A2=1 67.71 ps and 108.24 ps (min paths with no case
  analysis: 67.71 ps and 108.24 ps). For the non-unate xnor2_1 the slowest arc
  may be of the other sense, so the output edge changes too: A -> Y with no
  case analysis gives A rising -> Y rising 114.74 ps (the positive arc `when
  B`) and A falling -> Y rising 176.10 ps; with B=0 it is A rising -> Y
  falling 94.33 ps.
- The path gate therefore holds every side input of the timed path by
  set_case_analysis at the value the ngspice bench drives (sta/path_arrival.tcl
  reads them from the check), and checks that OpenSTA's report walks the
  same pins with the edge at each pin that the selected arcs give. On the
  signoff design (path c1 -> y, 7 cells, through xnor2_1 `B when !A` and
  o21ai_1 `B1 when A1&!A2`) the falling input without case analysis is timed
  through the positive xnor2_1 arc `B when A`: OpenSTA reports the output
  falling at 330.66 ps, where the sensitised path has it rising at
  301.83 ps (ngspice 295.90 ps). The rising input gives the same arcs and
  327.81 ps either way.
- OpenSTA reads the library with no warning (the liberty gate fails on any):
  it reads `when` in timing groups and in the internal_power groups on input
  pins (which have no related_pin) as a logic function of the cell's ports,
  and accepts `sdf_cond`, a Liberty attribute of timing groups. Checked by
  experiment on xnor2_1.lib: a `when` that names a port the cell lacks gives
  "Warning 1130: ... when references unknown port Q" (for the timing group
  and for the input-pin power group), while the same unknown port in
  `sdf_cond` reads with no message: OpenSTA's reading does not check
  `sdf_cond`, and a clean read says nothing about it.
- Yosys hands the Liberty to abc, which reads it as its SCL library (the
  Yosys log shows `read_scl`). As abc's Liberty reader is written
  (Scl_LibertyReadSclStr, Scl_LibertyComputeWorstCase), it takes every
  timing group of a related pin and, table by table (cell_rise, cell_fall,
  rise_transition, fall_transition), the pointwise maximum over the groups
  with the same index vectors, and the timing_sense of the first group;
  `map` then gives each pin one delay from those tables. Checked with
  `yosys-abc` (`read_lib -w`, `dump_genlib -G 100`) on a scalar library
  whose three B1 groups of o21ai_1 have 60, 64 and 68 ps: B1 gets 68 ps, and
  500 ps when the third group is set to 500 ps (the timing_sense part was
  read in the source, not tested). So abc maps with the slowest of every
  pin's arcs, point by point of the tables, much as OpenSTA times a max path
  with no case analysis (OpenSTA takes one arc per path).
- The per-pin delays `dump_genlib -G 100` prints for the nominal library
  (average slew 53 ps): nand2_1 A 34.0, B 41.1 ps; nand3_1 41.0 to 52.8 ps;
  inv_4 25.5 ps; o21ai_1 A1 65.1, A2 55.6, B1 42.3 ps; xnor2_1 A 94.8,
  B 87.3 ps. In the designs tried on this library (4-bit adders with and
  without flags, the AND-OR chain of the earlier test design, parity trees
  with an OR-AND-invert) abc put no xnor2_1 on the longest path (the XORs
  there became nand2_1 and inv_4), and an o21ai_1 only in the parity-tree
  designs: on tests/cases/signoff.v the longest path, a0 -> y,
  8 cells, crosses o21ai_1 A2 and no xnor2_1. So the path gate times the
  longest path that crosses both (src/check/path.rs, longest_path_through:
  c1 -> y, 7 cells); a mapped netlist with no such path fails the gate,
  naming the missing cell.

## Our netlists and the kit's

The new cells of 2026-12-18 (`irsmith check kit`, the run in
reports/irsmith.md): mux2i_1's pooled delay and transition median is
19.4 % (hvt copy 9.5 %), its cell_rise 31.8 % (hvt 8.2 %); dlxtp_1's pooled
median is 28.9 % (hvt copy 18.2 %): every stage of the latch has a PMOS,
its D -> Q cell_rise at (0,0) is 174 ps against the kit's 290 ps. The
latch's arcs are judged as a class of their own under a wider pooled bound
of 35 % (SPEC.md, "A wider kit bound for the latch's pooled delay
median"); its cell_rise (36.3 %), cell_fall (34.5 %), input-pin rise power
(53.2 %) and its five constraint classes (39.1 to 80.9 %) miss and are on
UNMET.md with their reasons, as are mux2i_1's fall_power (73.9 %) and
input-pin rise power (42.9 %). dlxtp_1's devices at 0.47 um where the kit
draws 0.42 and 0.36 um (SPEC.md, "The widths of dlxtp_1"): the same cell
drawn at 0.42 um (its W ratio range then could not go below 1.00) has a
pooled median of 27.9 %, one point closer to the kit (a one-off run of
`irsmith characterise --set nominal` on a copy, 2026-12-18), and 18.2 %
with hvt for both.

The specification names sky130_fd_pr__pfet_01v8; the kit's cells use
pfet_01v8_hvt. Ours follow the specification. Measured at the nominal point
(run of 2026-12-17, `irsmith check kit`, ngspice-45): against the shipped tt
tables our cell_rise is faster, median error 31.4 % (inv_4), 18.7 %
(nand2_1), 26.9 % (nand3_1), 23.8 % (o21ai_1) and 29.3 % (xnor2_1), while
cell_fall and fall_transition of the one-stage cells (NMOS only) sit at 4.8
to 16.2 %. Over each cell's delay and transition tables the medians are
19.6 %, 9.0 %, 15.3 %, 17.0 % and 25.2 %. xnor2_1 is the one cell whose
output falls through a PMOS stage too (its positive-unate arcs: the
internal node rises first), so its cell_fall (20.6 %) and its pooled median
move with the PMOS model. Leakage of the states with every PMOS off is
127 to 272 times the kit's (inv_4 `A`: 2.02 nW against 0.0074 nW); the
states with an NMOS off are within a factor of 0.58 to 2.5. Our netlists
also have no wiring parasitics and no diffusion areas.

The kit gate measures how much of this is the PMOS model on every run: it
builds copies of our netlists with sky130_fd_pr__pfet_01v8_hvt in place of
pfet_01v8 (nothing else changed; the committed netlists stay as they are),
characterises them at the nominal point (five decks) and compares both with
the shipped tables per table class. On 2026-12-17 the hvt copies put
cell_rise at 2.8 % (inv_4), 10.0 % (nand2_1), 6.9 % (nand3_1), 7.8 %
(o21ai_1) and 14.2 % (xnor2_1), and xnor2_1's pooled delay and transition
median at 13.0 % (25.2 % with pfet_01v8). These measured shifts are the
reasons for the wider bounds, fixed figures of SPEC.md each derived once
from its named run: 33 % for the cell_rise class (SPEC.md, "A wider kit
bound for cell_rise"), 26 % for a cell's pooled delay and transition median
(SPEC.md, "A wider kit bound for the pooled delay median") and 35 % for a
latch cell's (SPEC.md, "A wider kit bound for the latch's pooled delay
median"). The gate applies each to a cell where that cell's own hvt copy,
re-measured on the run, is within the specification's 25 %, and nowhere
else: a cell's verdict reads its own measurements and these figures only,
so a cell added to cells/ (or removed) changes no other cell's verdict.
The classes that miss without such a reason fail the gate unless UNMET.md
lists them with their median (section "Kit agreement per table class"):
nand3_1 fall_power 58.1 %, o21ai_1 fall_power 42.3 % and xnor2_1
fall_power 68.8 % (their hvt copies are worse: the device does not explain
them) and xnor2_1 rise_transition 26.0 % (hvt 10.5 %; no figure was set
for rise_transition, as another cell's shift in that class was negative in
the named run).

## Numbers

reports/irsmith.md gives the figures of the last full run, with the command,
seeds, date and ngspice version that made them. UNMET.md lists what is not
met and what is not built.
