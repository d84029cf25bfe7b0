ota supply current at the operating point, in the integrator of bank 3 at code 0, iref from vdd
.subckt leg3m a b
XR0 a j1 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.755
XR1 j1 j2 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.755
XR2 j2 j3 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.755
XR3 j3 b 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.755
.ends
.subckt leg4m a b
XR0 a j1 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.755
XR1 j1 j2 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.755
XR2 j2 b 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.755
.ends
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
* i3code0: 15 stacked units of 3.705 um, 71.4 fF of wire and 284.3 fF to ground on each side
Ib_i3code0 vdd b_i3code0 10u
Xd_i3code0 ip_i3code0 in_i3code0 ap_i3code0 an_i3code0 vcm b_i3code0 vdd 0 ota
Vxp_i3code0 ap_i3code0 op_i3code0 dc 0
XCp_i3code0 in_i3code0 op_i3code0 sky130_fd_pr__cap_mim_m3_1 W=3.705 L=3.705 m=15
XEp_i3code0 op_i3code0 in_i3code0 sky130_fd_pr__cap_mim_m3_2 W=3.705 L=3.705 m=15
Cwp_i3code0 in_i3code0 op_i3code0 71.4f
Cop_i3code0 op_i3code0 0 284.3f
.nodeset v(op_i3code0)={vdd/2} v(in_i3code0)={vdd/2}
XIp0_i3code0 in_i3code0 vcm leg3m
XIp1_i3code0 in_i3code0 vcm leg3m
XOp0_i3code0 op_i3code0 vcm leg3m
XOp1_i3code0 op_i3code0 vcm leg3m
Vxn_i3code0 an_i3code0 on_i3code0 dc 0
XCn_i3code0 ip_i3code0 on_i3code0 sky130_fd_pr__cap_mim_m3_1 W=3.705 L=3.705 m=15
XEn_i3code0 on_i3code0 ip_i3code0 sky130_fd_pr__cap_mim_m3_2 W=3.705 L=3.705 m=15
Cwn_i3code0 ip_i3code0 on_i3code0 71.4f
Con_i3code0 on_i3code0 0 284.3f
.nodeset v(on_i3code0)={vdd/2} v(ip_i3code0)={vdd/2}
XIn0_i3code0 ip_i3code0 vcm leg3m
XIn1_i3code0 ip_i3code0 vcm leg3m
XOn0_i3code0 on_i3code0 vcm leg3m
XOn1_i3code0 on_i3code0 vcm leg3m
.control
op
let idd_ma = -i(vdd)*1000
print idd_ma
.endc
.end
