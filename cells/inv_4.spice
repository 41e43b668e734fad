* inv_4: Y = !A. Sized like sky130_fd_sc_hd__inv_4 (4 NMOS fingers W=0.65 L=0.15,
* 4 PMOS fingers W=1.0 L=0.15, um, with the kit's .option scale=1u).
* PMOS is sky130_fd_pr__pfet_01v8 as the specification names it; the kit cell
* uses pfet_01v8_hvt (README, "Our netlists and the kit's").
.subckt inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends inv_4
