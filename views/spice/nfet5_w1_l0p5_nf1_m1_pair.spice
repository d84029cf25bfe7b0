* made by longleaf.netlist from params/lpf6_top.toml
.subckt nfet5_w1_l0p5_nf1_m1 d g s b
XM0 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends
.subckt nfet5_w1_l0p5_nf1_m1_pair d0 g0 s0 d1 g1 s1 b
X0 d0 g0 s0 b nfet5_w1_l0p5_nf1_m1
X1 d1 g1 s1 b nfet5_w1_l0p5_nf1_m1
.ends
