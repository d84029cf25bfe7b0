* made by longleaf.netlist from params/primitives.toml
.subckt capbank_s1p55_b5_f15_w0p42_st in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE3 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE4 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE5 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE6 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE7 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE8 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE9 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE10 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE11 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE12 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE13 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE14 out in sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE15 out plate0 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE16 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE17 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE18 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE19 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE20 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE21 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE22 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE23 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE24 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE25 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE26 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE27 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE28 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE29 out plate3 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE30 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE31 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE32 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE33 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE34 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE35 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE36 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE37 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE38 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE39 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE40 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE41 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE42 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE43 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE44 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE45 out plate4 sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE46 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE47 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE48 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE49 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE50 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE51 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE52 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE53 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE54 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE55 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE56 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE57 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE58 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE59 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE60 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE61 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE62 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE63 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE64 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE65 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE66 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE67 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC68 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE68 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
XC69 out out sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
XE69 out out sky130_fd_pr__cap_mim_m3_2 W=1.55 L=1.55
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
