* made by longleaf.netlist from params/lpf6.toml
.subckt capbank_s1p365_b5_f15_w0p42_st in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE3 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE4 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE5 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE6 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE7 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE8 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE9 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE10 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE11 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE12 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE13 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE14 out in sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE15 out plate0 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE16 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE17 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE18 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE19 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE20 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE21 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE22 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE23 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE24 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE25 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE26 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE27 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE28 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE29 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE30 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE31 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE32 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE33 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE34 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE35 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE36 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE37 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE38 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE39 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE40 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE41 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE42 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE43 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE44 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE45 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE46 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE47 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE48 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE49 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE50 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE51 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE52 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE53 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE54 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE55 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE56 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE57 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE58 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE59 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE60 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE61 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE62 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE63 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE64 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE65 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE66 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE67 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC68 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE68 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
XC69 out out sky130_fd_pr__cap_mim_m3_1 W=1.365 L=1.365
XE69 out out sky130_fd_pr__cap_mim_m3_2 W=1.365 L=1.365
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
