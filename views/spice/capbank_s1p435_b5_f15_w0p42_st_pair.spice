* made by longleaf.netlist from params/lpf6.toml
.subckt capbank_s1p435_b5_f15_w0p42_st in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE3 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE4 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE5 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE6 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE7 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE8 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE9 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE10 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE11 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE12 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE13 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE14 out in sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE15 out plate0 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE16 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE17 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE18 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE19 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE20 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE21 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE22 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE23 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE24 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE25 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE26 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE27 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE28 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE29 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE30 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE31 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE32 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE33 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE34 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE35 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE36 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE37 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE38 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE39 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE40 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE41 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE42 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE43 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE44 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE45 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE46 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE47 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE48 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE49 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE50 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE51 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE52 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE53 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE54 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE55 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE56 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE57 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE58 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE59 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE60 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE61 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE62 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE63 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE64 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE65 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE66 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE67 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC68 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE68 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC69 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE69 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC70 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE70 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC71 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE71 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC72 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE72 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC73 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE73 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC74 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE74 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC75 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE75 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC76 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE76 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC77 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE77 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC78 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE78 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XC79 out out sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435
XE79 out out sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435
XN0_0 plate0 t0 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XO0_0 plate0 tb0 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XP0_0 plate0 t0 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XN1_0 plate1 t1 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XO1_0 plate1 tb1 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XP1_0 plate1 t1 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XN2_0 plate2 t2 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XO2_0 plate2 tb2 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XP2_0 plate2 t2 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XN3_0 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XN3_1 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XO3_0 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XO3_1 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XP3_0 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XP3_1 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XN4_0 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XN4_1 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XN4_2 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XN4_3 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XO4_0 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XO4_1 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XO4_2 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XO4_3 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XP4_0 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XP4_1 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XP4_2 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XP4_3 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
.ends
.subckt capbank_s1p435_b5_f15_w0p42_st_pair in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b
X0 in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 b capbank_s1p435_b5_f15_w0p42_st
X1 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b capbank_s1p435_b5_f15_w0p42_st
.ends
