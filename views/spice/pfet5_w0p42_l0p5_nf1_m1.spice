* made by longleaf.netlist from params/primitives.toml
.subckt pfet5_w0p42_l0p5_nf1_m1 d g s b
XM0 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
.ends
