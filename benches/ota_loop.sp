ota differential loop gain in its integrators, Tian's probe at both outputs
* loads from params/lpf6.toml: the banks of integrators 3 and 6 at codes 0 and 31 in kit MIM units (m= on the kit's
* own subcircuit), their wire and plate, and one-hot legs of res_xhigh_po segments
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
Vxp_i3code0 ap_i3code0 op_i3code0 dc 0 ac 0
Ixp_i3code0 0 op_i3code0 dc 0 ac 0
XCp_i3code0 in_i3code0 op_i3code0 sky130_fd_pr__cap_mim_m3_1 W=3.705 L=3.705 m=15
XEp_i3code0 op_i3code0 in_i3code0 sky130_fd_pr__cap_mim_m3_2 W=3.705 L=3.705 m=15
Cwp_i3code0 in_i3code0 op_i3code0 71.4f
Cop_i3code0 op_i3code0 0 284.3f
.nodeset v(op_i3code0)={vdd/2} v(in_i3code0)={vdd/2}
XIp0_i3code0 in_i3code0 vcm leg3m
XIp1_i3code0 in_i3code0 vcm leg3m
XOp0_i3code0 op_i3code0 vcm leg3m
XOp1_i3code0 op_i3code0 vcm leg3m
Vxn_i3code0 an_i3code0 on_i3code0 dc 0 ac 0
Ixn_i3code0 0 on_i3code0 dc 0 ac 0
XCn_i3code0 ip_i3code0 on_i3code0 sky130_fd_pr__cap_mim_m3_1 W=3.705 L=3.705 m=15
XEn_i3code0 on_i3code0 ip_i3code0 sky130_fd_pr__cap_mim_m3_2 W=3.705 L=3.705 m=15
Cwn_i3code0 ip_i3code0 on_i3code0 71.4f
Con_i3code0 on_i3code0 0 284.3f
.nodeset v(on_i3code0)={vdd/2} v(ip_i3code0)={vdd/2}
XIn0_i3code0 ip_i3code0 vcm leg3m
XIn1_i3code0 ip_i3code0 vcm leg3m
XOn0_i3code0 on_i3code0 vcm leg3m
XOn1_i3code0 on_i3code0 vcm leg3m
* i3code31: 46 stacked units of 3.705 um, 202.7 fF of wire and 284.3 fF to ground on each side
Ib_i3code31 vdd b_i3code31 10u
Xd_i3code31 ip_i3code31 in_i3code31 ap_i3code31 an_i3code31 vcm b_i3code31 vdd 0 ota
Vxp_i3code31 ap_i3code31 op_i3code31 dc 0 ac 0
Ixp_i3code31 0 op_i3code31 dc 0 ac 0
XCp_i3code31 in_i3code31 op_i3code31 sky130_fd_pr__cap_mim_m3_1 W=3.705 L=3.705 m=46
XEp_i3code31 op_i3code31 in_i3code31 sky130_fd_pr__cap_mim_m3_2 W=3.705 L=3.705 m=46
Cwp_i3code31 in_i3code31 op_i3code31 202.7f
Cop_i3code31 op_i3code31 0 284.3f
.nodeset v(op_i3code31)={vdd/2} v(in_i3code31)={vdd/2}
XIp0_i3code31 in_i3code31 vcm leg3m
XIp1_i3code31 in_i3code31 vcm leg3m
XOp0_i3code31 op_i3code31 vcm leg3m
XOp1_i3code31 op_i3code31 vcm leg3m
Vxn_i3code31 an_i3code31 on_i3code31 dc 0 ac 0
Ixn_i3code31 0 on_i3code31 dc 0 ac 0
XCn_i3code31 ip_i3code31 on_i3code31 sky130_fd_pr__cap_mim_m3_1 W=3.705 L=3.705 m=46
XEn_i3code31 on_i3code31 ip_i3code31 sky130_fd_pr__cap_mim_m3_2 W=3.705 L=3.705 m=46
Cwn_i3code31 ip_i3code31 on_i3code31 202.7f
Con_i3code31 on_i3code31 0 284.3f
.nodeset v(on_i3code31)={vdd/2} v(ip_i3code31)={vdd/2}
XIn0_i3code31 ip_i3code31 vcm leg3m
XIn1_i3code31 ip_i3code31 vcm leg3m
XOn0_i3code31 on_i3code31 vcm leg3m
XOn1_i3code31 on_i3code31 vcm leg3m
* i6code31: 46 stacked units of 1.435 um, 76.6 fF of wire and 655.3 fF to ground on each side
Ib_i6code31 vdd b_i6code31 10u
Xd_i6code31 ip_i6code31 in_i6code31 ap_i6code31 an_i6code31 vcm b_i6code31 vdd 0 ota
Vxp_i6code31 ap_i6code31 op_i6code31 dc 0 ac 0
Ixp_i6code31 0 op_i6code31 dc 0 ac 0
XCp_i6code31 in_i6code31 op_i6code31 sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435 m=46
XEp_i6code31 op_i6code31 in_i6code31 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435 m=46
Cwp_i6code31 in_i6code31 op_i6code31 76.6f
Cop_i6code31 op_i6code31 0 655.3f
.nodeset v(op_i6code31)={vdd/2} v(in_i6code31)={vdd/2}
XIp0_i6code31 in_i6code31 vcm leg3m
XOp0_i6code31 op_i6code31 vcm leg3m
XFp0_i6code31 op_i6code31 in_i6code31 leg3m
Vxn_i6code31 an_i6code31 on_i6code31 dc 0 ac 0
Ixn_i6code31 0 on_i6code31 dc 0 ac 0
XCn_i6code31 ip_i6code31 on_i6code31 sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435 m=46
XEn_i6code31 on_i6code31 ip_i6code31 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435 m=46
Cwn_i6code31 ip_i6code31 on_i6code31 76.6f
Con_i6code31 on_i6code31 0 655.3f
.nodeset v(on_i6code31)={vdd/2} v(ip_i6code31)={vdd/2}
XIn0_i6code31 ip_i6code31 vcm leg3m
XOn0_i6code31 on_i6code31 vcm leg3m
XFn0_i6code31 on_i6code31 ip_i6code31 leg3m
* i6mode4: 46 stacked units of 1.435 um, 76.6 fF of wire and 655.3 fF to ground on each side
Ib_i6mode4 vdd b_i6mode4 10u
Xd_i6mode4 ip_i6mode4 in_i6mode4 ap_i6mode4 an_i6mode4 vcm b_i6mode4 vdd 0 ota
Vxp_i6mode4 ap_i6mode4 op_i6mode4 dc 0 ac 0
Ixp_i6mode4 0 op_i6mode4 dc 0 ac 0
XCp_i6mode4 in_i6mode4 op_i6mode4 sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435 m=46
XEp_i6mode4 op_i6mode4 in_i6mode4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435 m=46
Cwp_i6mode4 in_i6mode4 op_i6mode4 76.6f
Cop_i6mode4 op_i6mode4 0 655.3f
.nodeset v(op_i6mode4)={vdd/2} v(in_i6mode4)={vdd/2}
XIp0_i6mode4 in_i6mode4 vcm leg4m
XOp0_i6mode4 op_i6mode4 vcm leg4m
XFp0_i6mode4 op_i6mode4 in_i6mode4 leg4m
Vxn_i6mode4 an_i6mode4 on_i6mode4 dc 0 ac 0
Ixn_i6mode4 0 on_i6mode4 dc 0 ac 0
XCn_i6mode4 ip_i6mode4 on_i6mode4 sky130_fd_pr__cap_mim_m3_1 W=1.435 L=1.435 m=46
XEn_i6mode4 on_i6mode4 ip_i6mode4 sky130_fd_pr__cap_mim_m3_2 W=1.435 L=1.435 m=46
Cwn_i6mode4 ip_i6mode4 on_i6mode4 76.6f
Con_i6mode4 on_i6mode4 0 655.3f
.nodeset v(on_i6mode4)={vdd/2} v(ip_i6mode4)={vdd/2}
XIn0_i6mode4 ip_i6mode4 vcm leg4m
XOn0_i6mode4 on_i6mode4 vcm leg4m
XFn0_i6mode4 on_i6mode4 ip_i6mode4 leg4m
.control
set noaskquit
alter @vxp_i3code0[acmag] = 1
alter @vxn_i3code0[acmag] = 1
alter @vxn_i3code0[acphase] = 180
alter @vxp_i3code31[acmag] = 1
alter @vxn_i3code31[acmag] = 1
alter @vxn_i3code31[acphase] = 180
alter @vxp_i6code31[acmag] = 1
alter @vxn_i6code31[acmag] = 1
alter @vxn_i6code31[acphase] = 180
alter @vxp_i6mode4[acmag] = 1
alter @vxn_i6mode4[acmag] = 1
alter @vxn_i6mode4[acphase] = 180
ac dec 50 10 3e9
alter @vxp_i3code0[acmag] = 0
alter @vxn_i3code0[acmag] = 0
alter @ixp_i3code0[acmag] = 1
alter @ixn_i3code0[acmag] = 1
alter @ixn_i3code0[acphase] = 180
alter @vxp_i3code31[acmag] = 0
alter @vxn_i3code31[acmag] = 0
alter @ixp_i3code31[acmag] = 1
alter @ixn_i3code31[acmag] = 1
alter @ixn_i3code31[acphase] = 180
alter @vxp_i6code31[acmag] = 0
alter @vxn_i6code31[acmag] = 0
alter @ixp_i6code31[acmag] = 1
alter @ixn_i6code31[acmag] = 1
alter @ixn_i6code31[acphase] = 180
alter @vxp_i6mode4[acmag] = 0
alter @vxn_i6mode4[acmag] = 0
alter @ixp_i6mode4[acmag] = 1
alter @ixn_i6mode4[acmag] = 1
alter @ixn_i6mode4[acphase] = 180
ac dec 50 10 3e9
let tv_i3code0 = -ac1.v(ap_i3code0)/ac1.v(op_i3code0)
let ti_i3code0 = -ac2.i(vxp_i3code0)/(1 + ac2.i(vxp_i3code0))
let t_i3code0 = (tv_i3code0*ti_i3code0 - 1)/(tv_i3code0 + ti_i3code0 + 2)
let tdb_i3code0 = db(t_i3code0)
let tph_i3code0 = 180/pi*cph(t_i3code0)
meas ac ugf_i3code0 when tdb_i3code0=0 fall=last
meas ac phase_i3code0 find tph_i3code0 at=ugf_i3code0
let turned_i3code0 = 180 + phase_i3code0
let pm_deg = turned_i3code0 - 360*floor((turned_i3code0 + 180)/360)
print pm_deg
let ugf_mhz = ugf_i3code0/1e6
print ugf_mhz
let gain_i3code0 = (ac1.v(ap_i3code0)-ac1.v(an_i3code0))/(ac1.v(ip_i3code0)-ac1.v(in_i3code0))
let dc_gain_db = db(gain_i3code0[0])
print dc_gain_db
let tv_i3code31 = -ac1.v(ap_i3code31)/ac1.v(op_i3code31)
let ti_i3code31 = -ac2.i(vxp_i3code31)/(1 + ac2.i(vxp_i3code31))
let t_i3code31 = (tv_i3code31*ti_i3code31 - 1)/(tv_i3code31 + ti_i3code31 + 2)
let tdb_i3code31 = db(t_i3code31)
let tph_i3code31 = 180/pi*cph(t_i3code31)
meas ac ugf_i3code31 when tdb_i3code31=0 fall=last
meas ac phase_i3code31 find tph_i3code31 at=ugf_i3code31
let turned_i3code31 = 180 + phase_i3code31
let pm_deg = turned_i3code31 - 360*floor((turned_i3code31 + 180)/360)
print pm_deg
let ugf_mhz = ugf_i3code31/1e6
print ugf_mhz
let gain_i3code31 = (ac1.v(ap_i3code31)-ac1.v(an_i3code31))/(ac1.v(ip_i3code31)-ac1.v(in_i3code31))
let dc_gain_db = db(gain_i3code31[0])
print dc_gain_db
let tv_i6code31 = -ac1.v(ap_i6code31)/ac1.v(op_i6code31)
let ti_i6code31 = -ac2.i(vxp_i6code31)/(1 + ac2.i(vxp_i6code31))
let t_i6code31 = (tv_i6code31*ti_i6code31 - 1)/(tv_i6code31 + ti_i6code31 + 2)
let tdb_i6code31 = db(t_i6code31)
let tph_i6code31 = 180/pi*cph(t_i6code31)
meas ac ugf_i6code31 when tdb_i6code31=0 fall=last
meas ac phase_i6code31 find tph_i6code31 at=ugf_i6code31
let turned_i6code31 = 180 + phase_i6code31
let pm_deg = turned_i6code31 - 360*floor((turned_i6code31 + 180)/360)
print pm_deg
let ugf_mhz = ugf_i6code31/1e6
print ugf_mhz
let gain_i6code31 = (ac1.v(ap_i6code31)-ac1.v(an_i6code31))/(ac1.v(ip_i6code31)-ac1.v(in_i6code31))
let dc_gain_db = db(gain_i6code31[0])
print dc_gain_db
let tv_i6mode4 = -ac1.v(ap_i6mode4)/ac1.v(op_i6mode4)
let ti_i6mode4 = -ac2.i(vxp_i6mode4)/(1 + ac2.i(vxp_i6mode4))
let t_i6mode4 = (tv_i6mode4*ti_i6mode4 - 1)/(tv_i6mode4 + ti_i6mode4 + 2)
let tdb_i6mode4 = db(t_i6mode4)
let tph_i6mode4 = 180/pi*cph(t_i6mode4)
meas ac ugf_i6mode4 when tdb_i6mode4=0 fall=last
meas ac phase_i6mode4 find tph_i6mode4 at=ugf_i6mode4
let turned_i6mode4 = 180 + phase_i6mode4
let pm_deg = turned_i6mode4 - 360*floor((turned_i6mode4 + 180)/360)
print pm_deg
let ugf_mhz = ugf_i6mode4/1e6
print ugf_mhz
let gain_i6mode4 = (ac1.v(ap_i6mode4)-ac1.v(an_i6mode4))/(ac1.v(ip_i6mode4)-ac1.v(in_i6mode4))
let dc_gain_db = db(gain_i6mode4[0])
print dc_gain_db
.endc
.end
