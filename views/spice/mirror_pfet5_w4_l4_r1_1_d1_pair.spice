* made by longleaf.netlist from params/lpf6_top.toml
.subckt mirror_pfet5_w4_l4_r1_1_d1 in o1 s b
XI0 in in s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XI1 in in s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XO1_0 o1 in s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XO1_1 o1 in s b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XD0 b b b b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XD1 b b b b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XD2 b b b b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XD3 b b b b sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
.ends
.subckt mirror_pfet5_w4_l4_r1_1_d1_pair in0 o10 s0 in1 o11 s1 b
X0 in0 o10 s0 b mirror_pfet5_w4_l4_r1_1_d1
X1 in1 o11 s1 b mirror_pfet5_w4_l4_r1_1_d1
.ends
