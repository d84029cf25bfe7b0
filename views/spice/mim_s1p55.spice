* made by longleaf.netlist from params/primitives.toml
.subckt mim_s1p55 top bottom
XC0 top bottom sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55
.ends
