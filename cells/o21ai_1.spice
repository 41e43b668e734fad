* o21ai_1: Y = !((A1 | A2) & B1). Sized like sky130_fd_sc_hd__o21ai_1:
* PMOS A1-A2 series stack (W=1.0) from VPWR to Y, parallel with PMOS B1
* (W=0.7); NMOS A1 || A2 (W=0.65) from VGND to n1, NMOS B1 (W=0.65) n1-Y.
* L=0.15 throughout. PMOS is sky130_fd_pr__pfet_01v8 as the specification
* names it (the kit cell's pfet_01v8_hvt).
.subckt o21ai_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 p1 A2 Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
X2 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VPWR A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X5 VGND A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends o21ai_1
