* made by longleaf.netlist from params/primitives.toml
.subckt pfet5_w4_l0p5_nf2_m1 d g s b
XM0 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
.ends
