* A faulty copy of cells/nand2_1.spice, kept as a test case: the drain of
* PMOS X0 (gate A) is moved from Y to the node dangle, which nothing else
* touches. Every device keeps its type, gate, W and L, so a comparison of
* sizes alone finds nothing; with A=0 and B=1 no device drives Y.
.subckt nand2_1 A B VGND VNB VPB VPWR Y
X0 dangle A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X2 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nand2_1
