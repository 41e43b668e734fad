# irsmith

A command-line tool for library and timing engineers on the open sky130
process. It characterises standard cells with ngspice 45 in batch mode, fits
the full quadratic response surface of Eq. (1) of "An Approach for Reducing
Leakage Current Variation due to Manufacturing Variability" in six variables
(dVth of P and N through BSIM4 delvto, L ratio and W ratio of P and N) from a
few dozen runs, and writes the predicted Liberty delay, internal-power and
leakage tables of a cell variant before it is simulated in full.

## Two commands

    make         # the main job: characterise inv_4, nand2_1, nand3_1, fit, write out/lib/*.lib
    make test    # every test; .ci/run calls this

`make` runs `irsmith characterise --set all`, `irsmith fit`, `irsmith predict`
(the nominal point) and `irsmith merge` into
`out/lib/irsmith_tt_025C_1v80.lib`. `make test` runs the unit and integration
tests (`cargo test`), the main job, every sign-off gate (`irsmith check all`),
the planted faults (`tests/faults/run.sh`) and prints UNMET.md.

Needs: Rust stable (rayon, nalgebra, clap, nom; also sha2, serde and
serde_json), ngspice 45, OpenSTA (`sta`), Yosys, and the sky130A kit under
$PDK_ROOT, read in place. `.ci/run` installs the Debian packages it uses and
fails on a missing tool.

## The CLI

    irsmith characterise --set nominal|train|holdout|corners|all [--cells inv_4,...] [-j N]
    irsmith fit
    irsmith predict [--point x1,x2,x3,x4,x5,x6] [--lib-dir DIR]
    irsmith merge -o OUT.lib IN.lib...
    irsmith check all|netlists|cache|liberty|synth|holdout|corners|kit|entries|path [-j N]

Global options: `--kit` (default sky130A, under $PDK_ROOT), `--out`
(default out), `--cache` (default cache), `--root` (the project folder).
A point is given in coded units [-1, 1]: x1 dVth P, x2 dVth N (+-100 mV; a
positive shift raises |Vth|), x3 L ratio P, x4 L ratio N (1.00..1.10), x5 W
ratio P, x6 W ratio N (0.90..1.10). The nominal point is (0, 0, -1, -1, 0, 0).

## How it works

- `cells/`: our own transistor netlists, one subcircuit per file, sized like
  the kit's sky130_fd_sc_hd cells (pins, widths, lengths, finger counts; the
  `netlists` gate compares them with the kit's netlist at run time).
- `decks/`: SPICE deck templates. One ngspice process per (cell, design
  point) loads the kit's combined/sky130.lib.spice once (about 6 s), adds the
  point's delvto to every device, finds leakage per `when` state by operating
  point, and loops every arc over the cell's 7x7 grid (the kit cell's own
  index_1/index_2, read from the shipped tt Liberty) with `alter`, measuring
  cell_rise/cell_fall (50 %), rise/fall_transition (20-80 %, with
  slew_derate_from_library), the supply charge of each edge and the input
  charge. Internal energy per transition = VDD x the VPWR charge of that edge
  - C V^2 / 2 (switching_power_split_model is true in the kit header).
- `src/sim`: the job pool (rayon, one single-threaded ngspice per worker, each
  in its own run folder, `-n` so no user .spiceinit applies) and the cache
  (key = SHA-256 of the full deck text and the `ngspice -v` output; entries
  written by rename and checked against their own checksum before use).
  Every failure names the cell, the design point, the record (arc, edge, grid
  point), the deck path, the exit status and the tail of stderr.
- `src/doe`: the training design (69 points: the 21 corner points of a
  D-optimal 3-level design and a 48-point maximin Latin hypercube, fixed
  seeds; see src/doe/design.rs for why) and 20 held-out points from another
  fixed seed, never used by a fit.
- `src/fit`: the 28-term quadratic, fitted by QR least squares for every
  response at once: delay change Td1 - Td0 (Eq. (4)), transitions, internal
  energy at each table point, pin capacitances, and ln(I_leak / I_leak0) per
  state (Eq. (8)). Predictions are anchored at the characterised nominal run.
- `src/liberty`: a nom reader (generic group/attribute tree whose Display is
  the writer, and a typed layer for the header and cells) used both to read
  the kit at run time and to read back everything written.
- `src/predict`: the Liberty writer (pg_pin, voltage_map, leakage_power per
  state with when and related_pg_pin, cell_leakage_power, pin capacitances,
  function, timing with timing_sense, internal_power with related_pin and
  related_pg_pin), one file per cell.
- `src/check` and `sta/`: the sign-off gates (below).

## Sign-off gates (`irsmith check`)

| gate | what it does |
|---|---|
| netlists | our netlists against the kit cells' pins, W, L and finger counts |
| cache | for each of the six variables, inv_4 at the point that differs from the nominal point in that variable only, run through a cache that first held the nominal result, gives exactly (every record equal) what it gives with an empty cache |
| liberty | OpenSTA reads every Liberty written with no warning; our reader checks voltage_map, pg_pin voltage names and related power/ground pins |
| synth | Yosys (abc with an explicit script) maps tests/cases/chain.v onto the merged library; OpenSTA links and times it with no warning |
| holdout | predicted Liberty at the 20 held-out points against direct runs: the specification's limits, with a histogram per arc class |
| corners | the same at the four corners of the dVth P x dVth N pair |
| kit | medians against the shipped tt tables at the nominal point |
| entries | each entry type of the nominal Liberty (including cell_leakage_power and max_capacitance) against an independent deck that measures it another way on the kit's own transistor netlist of the cell (pfet_01v8_hvt as pfet_01v8), so a netlist of ours that differs from the kit cell shows as a value |
| path | OpenSTA's arrival over an 8-cell path of the mapped design against ngspice on the transistor netlists |

Entries whose surrogate misses are listed in UNMET.md and left out of the
Liberty written for a variant point; the gates judge everything written and
report the left-out entries with their error.

## Our netlists and the kit's

The specification names sky130_fd_pr__pfet_01v8; the kit's cells use
pfet_01v8_hvt. Ours follow the specification. Measured at the nominal point
(run of 2026-12-17, `make`, ngspice-45): against the shipped tt tables our
cell_rise is faster, median error 31.4 % (inv_4), 18.7 % (nand2_1) and
26.9 % (nand3_1), and rise_transition 21.6 %, 7.7 % and 16.3 %, while
cell_fall and fall_transition (NMOS only) sit at 4.8-9.3 %; over each cell's
four delay tables the medians are 19.6 %, 9.0 % and 15.3 %, inside the
specification's 25 % for plain netlists. Leakage of the states with every
PMOS off is 127 to 272 times the kit's (inv_4 `A`: 2.02 nW against
0.0074 nW); the states with an NMOS off are within a factor of 0.58 to 2.5.
Our netlists also have no wiring parasitics and no diffusion areas.

## Numbers

reports/irsmith.md gives the figures of the last full run, with the command,
seeds, date and ngspice version that made them. UNMET.md lists what is not
met and what is not built.
