# UNMET: what is not met and what is not built

The one list of unmet figures of the irsmith specification and of what it
asks for that is not built yet. It is empty only when all are met and built;
no release while it holds a row. `make test` prints it at its end.

## Left out of the written library

Entries whose Eq. (1) surrogate misses the specification's held-out limits
(section "Proof") at the 20 held-out points or at the four dVth pair corners.
`irsmith predict` leaves each of them out of the Liberty it writes for a
variant point (a left-out leakage state takes the cell's cell_leakage_power
with it; a left-out arc its timing and internal_power groups), and the
held-out and corner gates report their measured error on every run. The
library written at the nominal point keeps them: there the prediction is the
characterised run itself, not the surrogate. A variant library without the
nand3_1 B and C arcs cannot be mapped by Yosys's abc (it asserts on a pin
with no delay). Figures from the run of 2026-12-17 (reports/irsmith.md).

| cell | entry | measured worst error | limit |
|---|---|---|---|
| inv_4 | leakage when A | 9.6 % held-out (1.92 x the limit), 7.1 % at the dVth corners | 5 % or 1 pA |
| nand2_1 | leakage when A&B | 9.6 % held-out (1.92 x), 7.1 % at the dVth corners | 5 % or 1 pA |
| nand3_1 | leakage when A&B&C | 9.6 % held-out (1.92 x), 7.1 % at the dVth corners | 5 % or 1 pA |
| nand3_1 | arc B | cell_fall at (1.5 ns, 1.3 fF): 2.21 ps at the dVth corners (1.11 x); 1.90 ps held-out | 5 % or 2 ps |
| nand3_1 | arc C | cell_fall at (1.5 ns, 0.5 fF): 2.13 ps held-out (1.06 x), 2.39 ps at the dVth corners (1.20 x) | 5 % or 2 ps |

Why: these are the states with every PMOS off, whose leakage spans a factor
of about 600 over the design space; ln(I) there needs third-order terms in
dVth P and L P (adding x1^2 x3, x1^3 and x1 x3^2 to a trial fit took the
held-out worst from 8.6 % to 3.3 %), which Eq. (1) does not have. The C->Y
cell_fall at the slowest input slew and smallest load sits near 0 ps, so the
2 ps floor is the limit there, and the quadratic's error over a +-150 ps swing
of that delay is about 2 ps.
