* made by longleaf.netlist from params/primitives.toml
.subckt mim_s4 top bottom
XC0 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends
