* made by longleaf.netlist from params/primitives.toml
.subckt mirror_pfet5_w2_l1_r1_1_2_4_d1 in o1 o2 o3 s b
XI0 in in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XI1 in in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO1_0 o1 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO1_1 o1 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO2_0 o2 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO2_1 o2 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO2_2 o2 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO2_3 o2 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO3_0 o3 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO3_1 o3 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO3_2 o3 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO3_3 o3 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO3_4 o3 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO3_5 o3 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO3_6 o3 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XO3_7 o3 in s b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XD0 b b b b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XD1 b b b b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XD2 b b b b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XD3 b b b b sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
.ends
