* made by longleaf.netlist from params/primitives.toml
.subckt capbank_s1_b2_f1_w0p42 in out t0 t1 tb0 tb1 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC1 plate0 out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC2 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4 out out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5 out out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC6 out out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC7 out out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC8 out out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC9 out out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC10 out out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC11 out out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XN0_0 plate0 t0 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XO0_0 plate0 tb0 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XP0_0 plate0 t0 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XN1_0 plate1 t1 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XO1_0 plate1 tb1 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XP1_0 plate1 t1 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
.ends
.subckt capbank_s1_b2_f1_w0p42_pair in0 out0 t00 t10 tb00 tb10 vdd0 in1 out1 t01 t11 tb01 tb11 vdd1 b
X0 in0 out0 t00 t10 tb00 tb10 vdd0 b capbank_s1_b2_f1_w0p42
X1 in1 out1 t01 t11 tb01 tb11 vdd1 b capbank_s1_b2_f1_w0p42
.ends
