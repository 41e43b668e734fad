* nand2_1: Y = !(A & B). Sized like sky130_fd_sc_hd__nand2_1: NMOS stack
* B (at VGND) - A (at Y), W=0.65 L=0.15; two parallel PMOS W=1.0 L=0.15.
* PMOS is sky130_fd_pr__pfet_01v8 as the specification names it.
.subckt nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X2 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nand2_1
