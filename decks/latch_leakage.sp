* irsmith latch leakage deck: {{TITLE}}
* One instance of the cell per consistent state, each on supplies of its
* own; the held states start from .nodeset on the cell's storage nodes
* (the pass that holds them is released before the operating point is
* solved), and each state's output is recorded to be checked against it.
{{MODELS}}
.option temp={{TEMP}} tnom={{TEMP}}
.option gmin=1e-18 abstol=1e-15 reltol=1e-4 vntol=1e-7 trtol=1 chgtol=1e-17
* The cell deck's tolerances (decks/cell.sp gives their reason).

{{NETLIST}}
{{INSTANCES}}

.control
set noaskquit
set num_threads=1
{{DELVTO}}
op
{{STATES}}
.endc
.end
