* made by longleaf.netlist from params/lpf6.toml
.subckt capbank_s2p815_b5_f15_w0p8_st in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC3 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE3 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC4 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE4 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC5 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE5 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC6 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE6 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC7 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE7 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC8 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE8 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC9 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE9 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC10 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE10 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC11 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE11 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC12 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE12 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC13 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE13 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC14 in out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE14 out in sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC15 plate0 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE15 out plate0 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC16 plate1 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE16 out plate1 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC17 plate1 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE17 out plate1 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC18 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE18 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC19 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE19 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC20 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE20 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC21 plate2 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE21 out plate2 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC22 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE22 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC23 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE23 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC24 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE24 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC25 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE25 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC26 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE26 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC27 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE27 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC28 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE28 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC29 plate3 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE29 out plate3 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC30 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE30 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC31 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE31 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC32 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE32 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC33 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE33 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC34 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE34 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC35 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE35 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC36 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE36 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC37 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE37 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC38 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE38 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC39 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE39 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC40 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE40 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC41 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE41 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC42 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE42 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC43 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE43 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC44 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE44 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC45 plate4 out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE45 out plate4 sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC46 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE46 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC47 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE47 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC48 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE48 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC49 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE49 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC50 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE50 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC51 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE51 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC52 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE52 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC53 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE53 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC54 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE54 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC55 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE55 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC56 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE56 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC57 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE57 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC58 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE58 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC59 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE59 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC60 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE60 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC61 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE61 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC62 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE62 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC63 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE63 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC64 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE64 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC65 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE65 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC66 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE66 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XC67 out out sky130_fd_pr__cap_mim_m3_1 W=2.815 L=2.815
XE67 out out sky130_fd_pr__cap_mim_m3_2 W=2.815 L=2.815
XN0_0 plate0 t0 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.8 L=0.5
XO0_0 plate0 tb0 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.8 L=0.5
XP0_0 plate0 t0 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.8 L=0.5
XN1_0 plate1 t1 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.6 L=0.5
XO1_0 plate1 tb1 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.6 L=0.5
XP1_0 plate1 t1 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.6 L=0.5
XN2_0 plate2 t2 in b sky130_fd_pr__nfet_g5v0d10v5 W=3.2 L=0.5
XO2_0 plate2 tb2 out b sky130_fd_pr__nfet_g5v0d10v5 W=3.2 L=0.5
XP2_0 plate2 t2 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.2 L=0.5
XN3_0 plate3 t3 in b sky130_fd_pr__nfet_g5v0d10v5 W=6.4 L=0.5
XO3_0 plate3 tb3 out b sky130_fd_pr__nfet_g5v0d10v5 W=6.4 L=0.5
XP3_0 plate3 t3 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=6.4 L=0.5
XN4_0 plate4 t4 in b sky130_fd_pr__nfet_g5v0d10v5 W=12.8 L=0.5
XO4_0 plate4 tb4 out b sky130_fd_pr__nfet_g5v0d10v5 W=12.8 L=0.5
XP4_0 plate4 t4 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=12.8 L=0.5
.ends
