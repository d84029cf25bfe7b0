* made by longleaf.netlist from params/primitives.toml
.subckt onehot_w0p35_l2p65_n8_t4_5_6_s1_nf2 a v g4 g5 g6 b
XR0 a j1 b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XR1 j1 j2 b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XR2 j2 j3 b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XR3 j3 j4 b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XR4 j4 j5 b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XR5 j5 j6 b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XR6 j6 j7 b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XR7 j7 j8 b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XD0 b b b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XD1 b b b sky130_fd_pr__res_xhigh_po_0p35 L=2.65
XS4_0 j4 g4 v b sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XS4_1 j4 g4 v b sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XS5_0 j5 g5 v b sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XS5_1 j5 g5 v b sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XS6_0 j6 g6 v b sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XS6_1 j6 g6 v b sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
.ends
.subckt onehot_w0p35_l2p65_n8_t4_5_6_s1_nf2_pair a0 v0 g40 g50 g60 a1 v1 g41 g51 g61 b
X0 a0 v0 g40 g50 g60 b onehot_w0p35_l2p65_n8_t4_5_6_s1_nf2
X1 a1 v1 g41 g51 g61 b onehot_w0p35_l2p65_n8_t4_5_6_s1_nf2
.ends
