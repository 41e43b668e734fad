* irsmith cell deck: {{TITLE}}
* One ngspice process per (cell, design point): leakage per state by
* operating point, then every sensitising arc over the 7x7 grid, then every
* input edge with the output held (input-pin power), by `alter` in .control.
{{MODELS}}
.option temp={{TEMP}} tnom={{TEMP}}
.option gmin=1e-18 abstol=1e-15 reltol=1e-4 vntol=1e-7 trtol=1 chgtol=1e-17
* Tolerances fine enough for 1 pA of leakage: the default gmin (1e-12 S)
* alone would put 1.8 pA across each junction at 1.8 V, and 1e-15 S still
* moved the 30-100 fA states of the NAND stacks by up to 10 % against an
* independent run (1e-21 S gives the same values as 1e-18 S). trtol=1 with
* reltol=1e-4 keeps delays and slews within 0.3 % of a 0.05 ps fixed-step
* run at a tenth of its cost.

{{NETLIST}}
* Testbench: VPWR and VPB on supplies of their own at the same voltage
* (the energy and leakage written count both, as one rail; the VPB part is
* recorded apart), VGND and VNB at ground.
vvpwr vdd 0 {{VDD}}
vvpb vpb 0 {{VDD}}
Xdut {{DUT_PORTS}} {{CELL}}
{{INPUT_SOURCES}}
cload {{OUTPUT}} 0 1f

.control
set noaskquit
* one thread per ngspice run (ngspice's OpenMP default is two)
set num_threads=1
{{DELVTO}}
{{LEAKAGE}}
{{ARCS}}
{{HOLDS}}
.endc
.end
