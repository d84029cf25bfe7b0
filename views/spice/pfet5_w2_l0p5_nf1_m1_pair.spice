* made by longleaf.netlist from params/lpf6_top.toml
.subckt pfet5_w2_l0p5_nf1_m1 d g s b
XM0 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
.ends
.subckt pfet5_w2_l0p5_nf1_m1_pair d0 g0 s0 d1 g1 s1 b
X0 d0 g0 s0 b pfet5_w2_l0p5_nf1_m1
X1 d1 g1 s1 b pfet5_w2_l0p5_nf1_m1
.ends
