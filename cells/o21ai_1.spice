* o21ai_1: Y = !((A1 | A2) & B1). Sized like sky130_fd_sc_hd__o21ai_1: PMOS
* stack A1 (at VPWR) - A2 (at Y), W=1.0 L=0.15, beside one PMOS B1, W=0.7
* L=0.15; NMOS A1 and A2 in parallel from VGND to n1, then NMOS B1 from n1
* to Y, W=0.65 L=0.15.
* PMOS is sky130_fd_pr__pfet_01v8 as the specification names it.
.subckt o21ai_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 p1 A2 Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
X2 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VPWR A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X5 VGND A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends o21ai_1
