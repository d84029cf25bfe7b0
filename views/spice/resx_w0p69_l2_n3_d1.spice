* made by longleaf.netlist from params/primitives.toml
.subckt resx_w0p69_l2_n3_d1 p n b
XR0 p j1 b sky130_fd_pr__res_xhigh_po_0p69 L=2
XR1 j1 j2 b sky130_fd_pr__res_xhigh_po_0p69 L=2
XR2 j2 n b sky130_fd_pr__res_xhigh_po_0p69 L=2
XD0 b b b sky130_fd_pr__res_xhigh_po_0p69 L=2
XD1 b b b sky130_fd_pr__res_xhigh_po_0p69 L=2
.ends
