* made by longleaf.netlist from params/lpf6.toml
.subckt capbank_s2p58_b5_f15_w0p73_st in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE3 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE4 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE5 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE6 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE7 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE8 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE9 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE10 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE11 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE12 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE13 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE14 out in sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE15 out plate0 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE16 out plate1 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE17 out plate1 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE18 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE19 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE20 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE21 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE22 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE23 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE24 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE25 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE26 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE27 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE28 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE29 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE30 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE31 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE32 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE33 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE34 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE35 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE36 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE37 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE38 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE39 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE40 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE41 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE42 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE43 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE44 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE45 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE46 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE47 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE48 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE49 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE50 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE51 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE52 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE53 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE54 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE55 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE56 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE57 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE58 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE59 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE60 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE61 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE62 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE63 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE64 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE65 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE66 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58
XE67 out out sky130_fd_pr__cap_mim_m3_2 W=2.58 L=2.58
XN0_0 plate0 t0 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.73 L=0.5
XO0_0 plate0 tb0 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.73 L=0.5
XP0_0 plate0 t0 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.73 L=0.5
XN1_0 plate1 t1 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.46 L=0.5
XO1_0 plate1 tb1 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.46 L=0.5
XP1_0 plate1 t1 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.46 L=0.5
XN2_0 plate2 t2 in b sky130_fd_pr__nfet_g5v0d10v5 W=2.92 L=0.5
XO2_0 plate2 tb2 out b sky130_fd_pr__nfet_g5v0d10v5 W=2.92 L=0.5
XP2_0 plate2 t2 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.92 L=0.5
XN3_0 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=5.84 L=0.5
XO3_0 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=5.84 L=0.5
XP3_0 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=5.84 L=0.5
XN4_0 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=11.68 L=0.5
XO4_0 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=11.68 L=0.5
XP4_0 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=11.68 L=0.5
.ends
.subckt capbank_s2p58_b5_f15_w0p73_st_pair in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b
X0 in0 out0 t00 t10 t20 t30 t40 tb00 tb10 tb20 tb30 tb40 vdd0 b capbank_s2p58_b5_f15_w0p73_st
X1 in1 out1 t01 t11 t21 t31 t41 tb01 tb11 tb21 tb31 tb41 vdd1 b capbank_s2p58_b5_f15_w0p73_st
.ends
