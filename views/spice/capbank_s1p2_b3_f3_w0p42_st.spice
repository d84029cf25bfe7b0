* made by longleaf.netlist from params/primitives.toml
.subckt capbank_s1p2_b3_f3_w0p42_st in out t0 t1 t2 tb0 tb1 tb2 vdd b
XC0 in out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE0 out in sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE1 out in sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC2 in out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE2 out in sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC3 plate0 out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE3 out plate0 sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC4 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE4 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC5 plate1 out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE5 out plate1 sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC6 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE6 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC7 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE7 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC8 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE8 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC9 plate2 out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE9 out plate2 sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC10 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE10 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC11 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE11 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC12 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE12 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC13 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE13 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC14 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE14 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC15 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE15 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC16 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE16 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC17 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE17 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC18 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE18 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC19 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE19 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XC20 out out sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
XE20 out out sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
XN0_0 plate0 t0 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XO0_0 plate0 tb0 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XP0_0 plate0 t0 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XN1_0 plate1 t1 in b sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XO1_0 plate1 tb1 out b sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XP1_0 plate1 t1 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XN2_0 plate2 t2 in b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XO2_0 plate2 tb2 out b sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XP2_0 plate2 t2 out vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
.ends
