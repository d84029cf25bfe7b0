* made by longleaf.netlist from params/primitives.toml
.subckt pfet5_w10_l1_nf4_m2 d g s b
XM0 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=1
XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=1
XM2 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=1
XM3 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=1
XM4 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=1
XM5 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=1
XM6 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=1
XM7 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=1
.ends
.subckt pfet5_w10_l1_nf4_m2_pair d0 g0 s0 d1 g1 s1 b
X0 d0 g0 s0 b pfet5_w10_l1_nf4_m2
X1 d1 g1 s1 b pfet5_w10_l1_nf4_m2
.ends
