* made by longleaf.netlist from params/primitives.toml
.subckt pair_nfet5_w20_l1_nf4_cc_d1 da db ga gb s b
XA0 da ga s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XA1 da ga s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XA2 da ga s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XA3 da ga s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XB0 db gb s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XB1 db gb s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XB2 db gb s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XB3 db gb s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XD0 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XD1 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XD2 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XD3 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XD4 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XD5 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XD6 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
XD7 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
.ends
.subckt pair_nfet5_w20_l1_nf4_cc_d1_pair da0 db0 ga0 gb0 s0 da1 db1 ga1 gb1 s1 b
X0 da0 db0 ga0 gb0 s0 b pair_nfet5_w20_l1_nf4_cc_d1
X1 da1 db1 ga1 gb1 s1 b pair_nfet5_w20_l1_nf4_cc_d1
.ends
