# UNMET: what is not met and what is not built

The one list of unmet figures of the irsmith specification and of what it
asks for that is not built yet. It is empty only when all are met and built;
no release while it holds a row. `make test` prints it at its end.

## Left out of the written library

Entries whose Eq. (1) surrogate misses the specification's held-out limits
(section "Proof") at the 20 held-out points or at the four dVth pair corners:
exactly the entries whose verdict in out/verdicts.json (`irsmith validate`)
misses, which the `verdicts` gate checks both ways. The entry column uses the
verdicts' names: `leakage when <state>`, `arc <pin> timing`, `arc <pin>
internal_power`, `pin <pin> capacitance`. `irsmith predict` leaves each of
them out of the Liberty it writes for a variant point (a left-out leakage
state takes the cell's cell_leakage_power with it; a left-out timing or
internal_power entry its group; a left-out pin capacitance the whole cell),
and the held-out and corner gates report their measured error on every run.
The library written at the nominal point keeps them: there the prediction is
the characterised run itself, not the surrogate. A variant library without
the nand3_1 B and C timing groups cannot be mapped by Yosys's abc ("ABC
failed with status 6": a pin with no delay), so the `synth` gate fails on the
variant library at the first held-out point while these two entries miss.
Figures from the run of 2026-12-17 (reports/irsmith.md), before the held-out
set was redrawn; they are to be refreshed from the next full run.

| cell | entry | measured worst error | limit |
|---|---|---|---|
| inv_4 | leakage when A | 9.6 % held-out (1.92 x the limit), 7.1 % at the dVth corners | 5 % or 1 pA |
| nand2_1 | leakage when A&B | 9.6 % held-out (1.92 x), 7.1 % at the dVth corners | 5 % or 1 pA |
| nand3_1 | leakage when A&B&C | 9.6 % held-out (1.92 x), 7.1 % at the dVth corners | 5 % or 1 pA |
| nand3_1 | arc B timing | cell_fall at (1.5 ns, 1.3 fF): 2.21 ps at the dVth corners (1.11 x); 1.90 ps held-out | 5 % or 2 ps |
| nand3_1 | arc C timing | cell_fall at (1.5 ns, 0.5 fF): 2.13 ps held-out (1.06 x), 2.39 ps at the dVth corners (1.20 x) | 5 % or 2 ps |

Why, for leakage: these are the states with every PMOS off, whose leakage
spans a factor of about 600 over the design space; ln(I) there needs third-order terms in
dVth P and L P, which Eq. (1) does not have: in an offline trial on the
design-comparison runs of 2026-12-17, adding x1^2 x3, x1^3 and x1 x3^2 to the
fit took the held-out worst from 8.6 % to 3.3 %. Why, for nand3_1 B and C:
their cell_fall at the slowest input slew and the smallest loads sits near
0 ps, so the 2 ps floor is the limit there, and the quadratic's error over the
+-150 ps swing of that delay across the design space is about 2 ps.

## Not built yet

From the specification, in its order; each is a row until it is built and
checked.

| item | what | section |
|---|---|---|
| cell o21ai_1 | netlist, decks, fit, Liberty | item 1 |
| cell xnor2_1 | netlist, decks (non-unate arcs), fit, Liberty | item 1 |
| cell mux2i_1 | netlist, decks, fit, Liberty | item 1 |
| cell dlxtp_1 | netlist, latch decks (D->Q, GATE->Q, setup/hold), fit, Liberty | item 1 |
| hidden power | mux2i_1 select toggling with the output held; dlxtp_1 D toggling with GATE low | item 2 |
| input-pin power | internal_power groups on input pins | item 2 |
| latch group | the Liberty `latch` group of dlxtp_1 | item 4 |
| pair fits | the one-variable-pair fits after the paper's Tables 4 and 5 | item 3 |
| Lagrange search | Eqs. (9) and (10): the P/N L and W shift that keeps delay and minimises leakage, checked by direct runs | next release |
| ss and ff corners | characterisation, fits and Liberty at ss and ff | next release |
| SPEF and SDF | none is written, so none is read by OpenSTA | CI |
| surrogate playback | the fitted model (out/model.json) is read by neither tool and is not yet played back in ngspice against the transistor netlist | CI |
| extracted netlists | only plain netlists; the 10 % kit median for extracted netlists is not attempted | CI |
| the compass | the specification leaves missed cells out of "the written library and the compass"; no compass is built | CI |
| faults on o21ai_1 and xnor2_1 | the specification's forms (rise/fall power swapped on the xnor2 arc, one NMOS length doubled in o21ai_1) come with those cells; the same faults run today on nand2_1 | Proof |

## Figures met only in part

| figure | what is met | why not all |
|---|---|---|
| L up to +-10 % (item 3) | L ratio 1.00 to 1.10 | the kit has no model bin below L = 0.15 um, where our cells are drawn; a deck at 0.135 um stops with "could not find a valid modelname" (tests/l_below_bin.rs) |
| beta_ij caught at +-3-level corners (Proof) | caught at the four +-1 coded corners of the dVth P x dVth N pair (+-100 mV, the ends of the range) | the coded range has no level beyond +-1 |
| held-out spread | 20 uniform points, as drawn from the fixed seed | no held-out point has x4 (L ratio N) below -0.46 (L ratio N under 1.027) or x3 (L ratio P) below -0.64 (under 1.018): the shortest channels, where the kit cells sit, are checked only at the nominal point |
| rise/fall capacitance swap | caught for a factor of 2 | rise_capacitance and fall_capacitance of our cells differ by at most 2 %, under the independent check's 2 % tolerance, so a swap of the two cannot be seen |
