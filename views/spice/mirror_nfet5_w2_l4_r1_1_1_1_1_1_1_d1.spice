* made by longleaf.netlist from params/lpf6_top.toml
.subckt mirror_nfet5_w2_l4_r1_1_1_1_1_1_1_d1 in o1 o2 o3 o4 o5 o6 s b
XI0 in in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XI1 in in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO1_0 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO1_1 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO2_0 o2 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO2_1 o2 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO3_0 o3 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO3_1 o3 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO4_0 o4 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO4_1 o4 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO5_0 o5 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO5_1 o5 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO6_0 o6 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XO6_1 o6 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XD0 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XD1 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XD2 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
XD3 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
.ends
