* made by longleaf.netlist from params/primitives.toml
.subckt mirror_nfet5_w2_l1_r1_4_d1 in o1 s b
XI0 in in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XI1 in in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XO1_0 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XO1_1 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XO1_2 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XO1_3 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XO1_4 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XO1_5 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XO1_6 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XO1_7 o1 in s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XD0 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XD1 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XD2 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XD3 b b b b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
.ends
