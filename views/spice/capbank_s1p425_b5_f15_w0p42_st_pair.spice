* made by longleaf.netlist from params/lpf6.toml
.subckt capbank_s1p425_b5_f15_w0p42_st in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE3 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE4 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE5 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE6 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE7 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE8 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE9 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE10 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE11 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE12 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE13 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE14 out in sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE15 out plate0 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE16 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE17 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE18 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE19 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE20 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE21 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE22 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE23 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE24 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE25 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE26 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE27 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE28 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE29 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE30 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE31 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE32 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE33 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE34 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE35 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE36 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE37 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE38 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE39 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE40 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE41 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE42 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE43 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE44 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE45 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE46 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE47 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE48 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE49 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE50 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE51 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE52 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE53 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE54 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE55 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE56 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE57 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE58 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE59 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE60 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE61 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE62 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE63 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE64 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE65 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE66 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE67 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC68 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE68 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
XC69 out out sky130_fd_pr__cap_mim_m3_1 W=1.425 L=1.425
XE69 out out sky130_fd_pr__cap_mim_m3_2 W=1.425 L=1.425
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
.subckt capbank_s1p425_b5_f15_w0p42_st_pair in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b
X0 in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 b capbank_s1p425_b5_f15_w0p42_st
X1 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b capbank_s1p425_b5_f15_w0p42_st
.ends
