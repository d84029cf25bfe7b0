* made by longleaf.netlist from params/lpf6.toml
.subckt capbank_s2p695_b5_f15_w0p76_st in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE3 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE4 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE5 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE6 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE7 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE8 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE9 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE10 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE11 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE12 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE13 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE14 out in sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE15 out plate0 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE16 out plate1 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE17 out plate1 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE18 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE19 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE20 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE21 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE22 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE23 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE24 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE25 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE26 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE27 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE28 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE29 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE30 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE31 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE32 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE33 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE34 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE35 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE36 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE37 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE38 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE39 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE40 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE41 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE42 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE43 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE44 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE45 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE46 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE47 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE48 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE49 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE50 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE51 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE52 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE53 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE54 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE55 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE56 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE57 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE58 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE59 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE60 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE61 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE62 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE63 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE64 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE65 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE66 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE67 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC68 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE68 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC69 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE69 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC70 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE70 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC71 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE71 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC72 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE72 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC73 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE73 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC74 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE74 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC75 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE75 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC76 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE76 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC77 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE77 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC78 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE78 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XC79 out out sky130_fd_pr__cap_mim_m3_1 W=2.695 L=2.695
XE79 out out sky130_fd_pr__cap_mim_m3_2 W=2.695 L=2.695
XN0_0 plate0 t0 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.76 L=0.5
XO0_0 plate0 tb0 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.76 L=0.5
XP0_0 plate0 t0 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.76 L=0.5
XN1_0 plate1 t1 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.52 L=0.5
XO1_0 plate1 tb1 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.52 L=0.5
XP1_0 plate1 t1 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.52 L=0.5
XN2_0 plate2 t2 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XO2_0 plate2 tb2 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XP2_0 plate2 t2 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.04 L=0.5
XN3_0 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XN3_1 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XO3_0 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XO3_1 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XP3_0 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.04 L=0.5
XP3_1 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.04 L=0.5
XN4_0 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XN4_1 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XN4_2 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XN4_3 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XO4_0 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XO4_1 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XO4_2 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XO4_3 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.04 L=0.5
XP4_0 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.04 L=0.5
XP4_1 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.04 L=0.5
XP4_2 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.04 L=0.5
XP4_3 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.04 L=0.5
.ends
.subckt capbank_s2p695_b5_f15_w0p76_st_pair in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b
X0 in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 b capbank_s2p695_b5_f15_w0p76_st
X1 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b capbank_s2p695_b5_f15_w0p76_st
.ends
