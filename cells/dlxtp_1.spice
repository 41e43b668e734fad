* dlxtp_1: positive transparent latch, Q = D while GATE is high, held while
* GATE is low. Device for device after sky130_fd_sc_hd__dlxtp_1: GATE
* inverted to clkn and again to clkp; D inverted to dn; an input tri-state
* (PMOS dn-clkn stack, NMOS dn-clkp stack) drives the storage node m (IQ)
* while GATE is high; m drives mn (IQ_N) through an inverter (PMOS W=1.0,
* NMOS W=0.65); a feedback tri-state from mn (PMOS mn-clkp stack, NMOS
* mn-clkn stack) holds m while GATE is low; Q is mn inverted (PMOS W=1.0,
* NMOS W=0.65). L=0.15 throughout. PMOS is sky130_fd_pr__pfet_01v8 as the
* specification names it (the kit cell's pfet_01v8_hvt), NMOS
* sky130_fd_pr__nfet_01v8 throughout (the kit cell draws three NMOS of the
* tri-states as special_nfet_01v8 at W=0.36). Neither nfet_01v8 nor
* pfet_01v8 has a model bin below W=0.42 at L=0.15, so the devices the kit
* draws at 0.42 or 0.36 are drawn at W=0.47 here: 0.47 x 0.90 = 0.423 keeps
* the whole W ratio range of the design (0.90 to 1.10) inside the bins
* (README, "dlxtp_1: the widths below the model bins").
.subckt dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 m clkp pf VPB sky130_fd_pr__pfet_01v8 w=0.47 l=0.15
X1 mn m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X2 m clkn nf VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X3 pi clkn m VPB sky130_fd_pr__pfet_01v8 w=0.47 l=0.15
X4 VPWR dn pi VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X5 pf mn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.47 l=0.15
X6 mn m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 dn D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X8 VGND mn Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 VGND dn ni VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X10 nf mn VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X11 VGND clkn clkp VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X12 clkn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X13 clkn GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X14 VPWR clkn clkp VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X15 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X16 ni clkp m VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
X17 VPWR mn Q VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends dlxtp_1
