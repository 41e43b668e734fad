* xnor2_1: Y = (!A & !B) | (A & B). Sized like sky130_fd_sc_hd__xnor2_1, two
* stages. First stage: nab = !(A & B), NMOS stack B (at nab) - A (at VGND)
* through n1, two parallel PMOS A and B. Output stage: PMOS stack A (at VPWR) -
* B (at Y) through p1, beside PMOS nab; NMOS A and B in parallel from VGND to
* n2, then NMOS nab from n2 to Y. Every NMOS W=0.65 L=0.15, every PMOS
* W=1.0 L=0.15.
* PMOS is sky130_fd_pr__pfet_01v8 as the specification names it.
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
