* made by longleaf.netlist from params/lpf6.toml
.subckt capbank_s2p855_b5_f15_w0p81_st in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE3 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE4 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE5 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE6 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE7 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE8 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE9 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE10 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE11 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE12 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE13 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE14 out in sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE15 out plate0 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE16 out plate1 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE17 out plate1 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE18 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE19 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE20 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE21 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE22 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE23 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE24 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE25 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE26 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE27 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE28 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE29 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE30 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE31 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE32 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE33 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE34 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE35 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE36 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE37 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE38 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE39 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE40 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE41 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE42 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE43 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE44 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE45 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE46 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE47 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE48 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE49 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE50 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE51 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE52 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE53 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE54 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE55 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE56 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE57 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE58 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE59 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE60 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE61 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE62 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE63 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE64 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE65 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE66 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE67 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC68 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE68 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC69 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE69 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC70 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE70 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC71 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE71 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC72 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE72 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC73 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE73 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC74 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE74 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC75 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE75 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC76 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE76 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC77 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE77 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC78 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE78 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XC79 out out sky130_fd_pr__cap_mim_m3_1 W=2.855 L=2.855
XE79 out out sky130_fd_pr__cap_mim_m3_2 W=2.855 L=2.855
XN0_0 plate0 t0 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.81 L=0.5
XO0_0 plate0 tb0 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.81 L=0.5
XP0_0 plate0 t0 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.81 L=0.5
XN1_0 plate1 t1 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.62 L=0.5
XO1_0 plate1 tb1 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.62 L=0.5
XP1_0 plate1 t1 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.62 L=0.5
XN2_0 plate2 t2 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XO2_0 plate2 tb2 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XP2_0 plate2 t2 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.24 L=0.5
XN3_0 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XN3_1 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XO3_0 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XO3_1 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XP3_0 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.24 L=0.5
XP3_1 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.24 L=0.5
XN4_0 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XN4_1 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XN4_2 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XN4_3 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XO4_0 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XO4_1 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XO4_2 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XO4_3 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.24 L=0.5
XP4_0 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.24 L=0.5
XP4_1 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.24 L=0.5
XP4_2 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.24 L=0.5
XP4_3 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.24 L=0.5
.ends
