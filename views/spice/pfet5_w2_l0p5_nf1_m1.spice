* made by longleaf.netlist from params/lpf6_top.toml
.subckt pfet5_w2_l0p5_nf1_m1 d g s b
XM0 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
.ends
