* nand3_1: Y = !(A & B & C). Sized like sky130_fd_sc_hd__nand3_1: NMOS stack
* C (at VGND) - B - A (at Y), W=0.65 L=0.15; three parallel PMOS W=1.0 L=0.15.
* PMOS is sky130_fd_pr__pfet_01v8 as the specification names it.
.subckt nand3_1 A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VGND C n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n2 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VPWR C Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends nand3_1
