* made by longleaf.netlist from params/primitives.toml
.subckt pfet5_w28p6_l20_nf2_m1 d g s b
XM0 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=14.3 L=20
XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=14.3 L=20
.ends
