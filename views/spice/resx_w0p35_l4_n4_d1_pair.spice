* made by longleaf.netlist from params/primitives.toml
.subckt resx_w0p35_l4_n4_d1 p n b
XR0 p j1 b sky130_fd_pr__res_xhigh_po_0p35 L=4
XR1 j1 j2 b sky130_fd_pr__res_xhigh_po_0p35 L=4
XR2 j2 j3 b sky130_fd_pr__res_xhigh_po_0p35 L=4
XR3 j3 n b sky130_fd_pr__res_xhigh_po_0p35 L=4
XD0 b b b sky130_fd_pr__res_xhigh_po_0p35 L=4
XD1 b b b sky130_fd_pr__res_xhigh_po_0p35 L=4
.ends
.subckt resx_w0p35_l4_n4_d1_pair p0 n0 p1 n1 b
X0 p0 n0 b resx_w0p35_l4_n4_d1
X1 p1 n1 b resx_w0p35_l4_n4_d1
.ends
