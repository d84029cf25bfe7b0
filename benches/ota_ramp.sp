ota start-up: vdd from 0 in 10 us from zero state, in an integrator whose inputs see only its own outputs
* bank 6 at code 31 with its feedback leg and no input leg; vcm is half of vdd; no rshunt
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
Vdd vdd 0 pwl(0 0 10u {vdd})
Ecm vcm 0 vdd 0 0.5
* i6code31: 46 stacked units of 1.435 um, 76.6 fF of wire and 655.3 fF to ground on each side
Ib_i6code31 vdd b_i6code31 10u
Xd_i6code31 ip_i6code31 in_i6code31 ap_i6code31 an_i6code31 vcm b_i6code31 vdd 0 ota
Vxp_i6code31 ap_i6code31 op_i6code31 dc 0
XCp_i6code31 in_i6code31 op_i6code31 sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435 m=46
XEp_i6code31 op_i6code31 in_i6code31 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435 m=46
Cwp_i6code31 in_i6code31 op_i6code31 76.6f
Cop_i6code31 op_i6code31 0 655.3f
XFp0_i6code31 op_i6code31 in_i6code31 leg3m
Vxn_i6code31 an_i6code31 on_i6code31 dc 0
XCn_i6code31 ip_i6code31 on_i6code31 sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435 m=46
XEn_i6code31 on_i6code31 ip_i6code31 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435 m=46
Cwn_i6code31 ip_i6code31 on_i6code31 76.6f
Con_i6code31 on_i6code31 0 655.3f
XFn0_i6code31 on_i6code31 ip_i6code31 leg3m
.control
tran 20n 30u uic
meas tran outp find v(op_i6code31) at=30u
meas tran outn find v(on_i6code31) at=30u
meas tran middle find v(vcm) at=30u
let startup_mv = 1000*max(abs(outp - middle), abs(outn - middle))
print startup_mv
.endc
.end
