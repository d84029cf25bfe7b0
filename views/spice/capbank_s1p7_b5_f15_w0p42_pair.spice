* made by longleaf.netlist from params/primitives.toml
.subckt capbank_s1p7_b5_f15_w0p42 in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XN0_0 plate0 t0 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XO0_0 plate0 tb0 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XP0_0 plate0 t0 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XN1_0 plate1 t1 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XO1_0 plate1 tb1 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XP1_0 plate1 t1 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XN2_0 plate2 t2 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XO2_0 plate2 tb2 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XP2_0 plate2 t2 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XN3_0 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=0.5
XO3_0 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=0.5
XP3_0 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.36 L=0.5
XN4_0 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=6.72 L=0.5
XO4_0 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=6.72 L=0.5
XP4_0 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=6.72 L=0.5
.ends
.subckt capbank_s1p7_b5_f15_w0p42_pair in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b
X0 in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 b capbank_s1p7_b5_f15_w0p42
X1 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b capbank_s1p7_b5_f15_w0p42
.ends
