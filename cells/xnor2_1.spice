* xnor2_1: Y = !(A ^ B). Sized like sky130_fd_sc_hd__xnor2_1: a NAND2 of
* A and B (PMOS W=1.0, NMOS stack W=0.65) drives node nab; Y is the
* OAI21 of (A | B) and nab: PMOS A-B series stack (W=1.0) parallel with
* PMOS nab (W=1.0) to Y; NMOS A || B (W=0.65) to n2, NMOS nab (W=0.65)
* n2-Y. L=0.15 throughout. PMOS is sky130_fd_pr__pfet_01v8 as the
* specification names it (the kit cell's pfet_01v8_hvt).
.subckt xnor2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X1 p1 B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X2 Y nab VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VGND B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 nab B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 VPWR B nab VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X7 nab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X8 VGND A n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 n2 nab Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends xnor2_1
