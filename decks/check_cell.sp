* irsmith independent check deck: {{TITLE}}
* {{METHOD}}
{{MODELS}}
.option temp={{TEMP}} tnom={{TEMP}}
.option {{OPTIONS}}

{{NETLIST}}
* VPWR and VPB on one supply. VGND and VNB return through a 0 V source of
* their own, so the ground-side current is measured apart from the load's.
vvpwr vdd 0 {{VDD}}
vvgnd vss 0 0
{{INSTANCES}}
{{SOURCES}}

.control
set noaskquit
* one thread per ngspice run (ngspice's OpenMP default is two)
set num_threads=1
{{BODY}}
.endc
.end
