* made by longleaf.netlist from params/primitives.toml
.subckt mim_s4 top bottom
XC0 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends
.subckt mim_s4_pair top0 bottom0 top1 bottom1
X0 top0 bottom0 mim_s4
X1 top1 bottom1 mim_s4
.ends
