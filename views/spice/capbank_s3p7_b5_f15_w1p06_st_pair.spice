* made by longleaf.netlist from params/lpf6.toml
.subckt capbank_s3p7_b5_f15_w1p06_st in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE3 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE4 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE5 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE6 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE7 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE8 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE9 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE10 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE11 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE12 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE13 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE14 out in sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE15 out plate0 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE16 out plate1 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE17 out plate1 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE18 out plate2 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE19 out plate2 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE20 out plate2 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE21 out plate2 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE22 out plate3 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE23 out plate3 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE24 out plate3 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE25 out plate3 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE26 out plate3 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE27 out plate3 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE28 out plate3 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE29 out plate3 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE30 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE31 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE32 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE33 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE34 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE35 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE36 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE37 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE38 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE39 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE40 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE41 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE42 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE43 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE44 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE45 out plate4 sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE46 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE47 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE48 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE49 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE50 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE51 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE52 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE53 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE54 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE55 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE56 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE57 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE58 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE59 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE60 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE61 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE62 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE63 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE64 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE65 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE66 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE67 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC68 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE68 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC69 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE69 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC70 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE70 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC71 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE71 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC72 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE72 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC73 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE73 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC74 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE74 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC75 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE75 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC76 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE76 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC77 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE77 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC78 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE78 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XC79 out out sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XE79 out out sky130_fd_pr__cap_mim_m3_2 W=3.7 L=3.7
XN0_0 plate0 t0 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.06 L=0.5
XO0_0 plate0 tb0 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.06 L=0.5
XP0_0 plate0 t0 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.06 L=0.5
XN1_0 plate1 t1 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO1_0 plate1 tb1 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XP1_0 plate1 t1 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XN2_0 plate2 t2 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN2_1 plate2 t2 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO2_0 plate2 tb2 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO2_1 plate2 tb2 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XP2_0 plate2 t2 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP2_1 plate2 t2 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XN3_0 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN3_1 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN3_2 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN3_3 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO3_0 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO3_1 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO3_2 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO3_3 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XP3_0 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP3_1 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP3_2 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP3_3 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XN4_0 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN4_1 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN4_2 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN4_3 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN4_4 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN4_5 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN4_6 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XN4_7 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO4_0 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO4_1 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO4_2 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO4_3 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO4_4 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO4_5 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO4_6 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XO4_7 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.12 L=0.5
XP4_0 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP4_1 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP4_2 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP4_3 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP4_4 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP4_5 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP4_6 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
XP4_7 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.12 L=0.5
.ends
.subckt capbank_s3p7_b5_f15_w1p06_st_pair in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b
X0 in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 b capbank_s3p7_b5_f15_w1p06_st
X1 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b capbank_s3p7_b5_f15_w1p06_st
.ends
