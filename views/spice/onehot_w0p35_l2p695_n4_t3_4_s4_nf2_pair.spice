* made by longleaf.netlist from params/lpf6.toml
.subckt onehot_w0p35_l2p695_n4_t3_4_s4_nf2 a v g3 g4 b
XR0 a j1 b sky130_fd_pr__res_xhigh_po_0p35 L=2.695
XR1 j1 j2 b sky130_fd_pr__res_xhigh_po_0p35 L=2.695
XR2 j2 j3 b sky130_fd_pr__res_xhigh_po_0p35 L=2.695
XR3 j3 j4 b sky130_fd_pr__res_xhigh_po_0p35 L=2.695
XD0 b b b sky130_fd_pr__res_xhigh_po_0p35 L=2.695
XD1 b b b sky130_fd_pr__res_xhigh_po_0p35 L=2.695
XS3_0 j3 g3 v b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XS3_1 j3 g3 v b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XS4_0 j4 g4 v b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XS4_1 j4 g4 v b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends
.subckt onehot_w0p35_l2p695_n4_t3_4_s4_nf2_pair a0 v0 g30 g40 a1 v1 g31 g41 b
X0 a0 v0 g30 g40 b onehot_w0p35_l2p695_n4_t3_4_s4_nf2
X1 a1 v1 g31 g41 b onehot_w0p35_l2p695_n4_t3_4_s4_nf2
.ends
