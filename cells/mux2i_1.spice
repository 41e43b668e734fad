* mux2i_1: Y = !(S ? A1 : A0). Sized like sky130_fd_sc_hd__mux2i_1 (device
* for device, in the kit's order): an inverter of S (PMOS W=1.0, NMOS
* W=0.65) drives node sb; Y is pulled up through PMOS S-A0 (node p0) or
* PMOS sb-A1 (node p1) series stacks (W=1.0) and down through NMOS sb-A0
* (node n0) or NMOS S-A1 (node n1) series stacks (W=0.65). L=0.15
* throughout. PMOS is sky130_fd_pr__pfet_01v8 as the specification names
* it (the kit cell's pfet_01v8_hvt).
.subckt mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
X0 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X1 VPWR S p0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X2 p0 A0 Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X3 VGND S n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 p1 sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X5 n0 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X8 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 n0 A0 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends mux2i_1
