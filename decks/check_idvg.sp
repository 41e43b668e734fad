* irsmith Id-Vg check: {{TITLE}}
* One nfet_01v8 and one pfet_01v8 per geometry at |Vds| = 50 mV, gate swept
* over 0..VDD. The constant-current Vth of a device is the |Vgs| at which
* |Id| = 100 nA * W/L.
{{MODELS}}
.option temp={{TEMP}} tnom={{TEMP}}
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-7

{{NETLIST}}
Xdut {{DUT_PORTS}} {{SUBCKT}}
* Drains at +50 mV (NMOS) and -50 mV (PMOS); sources and bulks at 0 V.
{{DRAIN_SOURCES}}
vgn gn 0 0
* The PMOS gate follows the NMOS gate negated, so one sweep gives both
* Vgs(N) = v(gn) and Vgs(P) = -v(gn).
egp gp 0 gn 0 -1

.control
set noaskquit
set num_threads=1
{{DELVTO}}
dc vgn 0 {{VDD}} {{STEP}}
{{MEASURES}}
.endc
.end
