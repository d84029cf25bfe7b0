v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 200 -300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 420 -300 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l4 lab=0}
C {devices/isource.sym} 640 -300 0 0 {name=Ib_i6code31 value="10u"}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l6 lab=b_i6code31}
C {ota.sym} 860 -300 0 0 {name=Xd_i6code31}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l7 lab=ip_i6code31}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l8 lab=in_i6code31}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l9 lab=ap_i6code31}
C {devices/lab_pin.sym} 940 -260 0 0 {name=l10 lab=an_i6code31}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l12 lab=b_i6code31}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 1080 -300 0 0 {name=Vxp_i6code31 value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 1080 -330 0 0 {name=l15 lab=ap_i6code31}
C {devices/lab_pin.sym} 1080 -270 0 0 {name=l16 lab=op_i6code31}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=Cp_i6code31 model=cap_mim_m3_1 W=1.425 L=1.425 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l17 lab=in_i6code31}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l18 lab=op_i6code31}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1520 -300 0 0 {name=Ep_i6code31 model=cap_mim_m3_2 W=1.425 L=1.425 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l19 lab=op_i6code31}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l20 lab=in_i6code31}
C {devices/capa.sym} 1740 -300 0 0 {name=Cwp_i6code31 value=62.0f m=1}
C {devices/lab_pin.sym} 1740 -330 0 0 {name=l21 lab=in_i6code31}
C {devices/lab_pin.sym} 1740 -270 0 0 {name=l22 lab=op_i6code31}
C {devices/capa.sym} 1960 -300 0 0 {name=Cop_i6code31 value=646.9f m=1}
C {devices/lab_pin.sym} 1960 -330 0 0 {name=l23 lab=op_i6code31}
C {devices/lab_pin.sym} 1960 -270 0 0 {name=l24 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 -300 0 0 {name=Fp0_i6code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2180 -330 0 0 {name=l25 lab=op_i6code31}
C {devices/lab_pin.sym} 2180 -270 0 0 {name=l26 lab=XFp0_i6code31_j1}
C {devices/lab_pin.sym} 2160 -300 0 0 {name=l27 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -560 0 0 {name=Fp0_i6code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l28 lab=XFp0_i6code31_j1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l29 lab=XFp0_i6code31_j2}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l30 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 -560 0 0 {name=Fp0_i6code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -590 0 0 {name=l31 lab=XFp0_i6code31_j2}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l32 lab=XFp0_i6code31_j3}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l33 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 -560 0 0 {name=Fp0_i6code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -590 0 0 {name=l34 lab=XFp0_i6code31_j3}
C {devices/lab_pin.sym} 640 -530 0 0 {name=l35 lab=in_i6code31}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l36 lab=0}
C {devices/vsource.sym} 860 -560 0 0 {name=Vxn_i6code31 value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 860 -590 0 0 {name=l37 lab=an_i6code31}
C {devices/lab_pin.sym} 860 -530 0 0 {name=l38 lab=on_i6code31}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -560 0 0 {name=Cn_i6code31 model=cap_mim_m3_1 W=1.425 L=1.425 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -590 0 0 {name=l39 lab=ip_i6code31}
C {devices/lab_pin.sym} 1080 -530 0 0 {name=l40 lab=on_i6code31}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1300 -560 0 0 {name=En_i6code31 model=cap_mim_m3_2 W=1.425 L=1.425 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -590 0 0 {name=l41 lab=on_i6code31}
C {devices/lab_pin.sym} 1300 -530 0 0 {name=l42 lab=ip_i6code31}
C {devices/capa.sym} 1520 -560 0 0 {name=Cwn_i6code31 value=62.0f m=1}
C {devices/lab_pin.sym} 1520 -590 0 0 {name=l43 lab=ip_i6code31}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l44 lab=on_i6code31}
C {devices/capa.sym} 1740 -560 0 0 {name=Con_i6code31 value=646.9f m=1}
C {devices/lab_pin.sym} 1740 -590 0 0 {name=l45 lab=on_i6code31}
C {devices/lab_pin.sym} 1740 -530 0 0 {name=l46 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1960 -560 0 0 {name=Fn0_i6code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -590 0 0 {name=l47 lab=on_i6code31}
C {devices/lab_pin.sym} 1960 -530 0 0 {name=l48 lab=XFn0_i6code31_j1}
C {devices/lab_pin.sym} 1940 -560 0 0 {name=l49 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 -560 0 0 {name=Fn0_i6code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2180 -590 0 0 {name=l50 lab=XFn0_i6code31_j1}
C {devices/lab_pin.sym} 2180 -530 0 0 {name=l51 lab=XFn0_i6code31_j2}
C {devices/lab_pin.sym} 2160 -560 0 0 {name=l52 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -820 0 0 {name=Fn0_i6code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -850 0 0 {name=l53 lab=XFn0_i6code31_j2}
C {devices/lab_pin.sym} 200 -790 0 0 {name=l54 lab=XFn0_i6code31_j3}
C {devices/lab_pin.sym} 180 -820 0 0 {name=l55 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 -820 0 0 {name=Fn0_i6code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -850 0 0 {name=l56 lab=XFn0_i6code31_j3}
C {devices/lab_pin.sym} 420 -790 0 0 {name=l57 lab=ip_i6code31}
C {devices/lab_pin.sym} 400 -820 0 0 {name=l58 lab=0}
C {devices/code_shown.sym} 60 100 0 0 {name=control only_toplevel=true value="* no input leg, so at DC the outputs follow the inputs and their difference is the input-referred offset
* i6code31: 46 stacked units of 1.435 um, 76.6 fF of wire and 655.3 fF to ground on each side
* skip gmin stepping, whose overflow in a res_xhigh_po body voids a sample now and then
.nodeset v(op_i6code31)=\{vdd/2\} v(in_i6code31)=\{vdd/2\}
.nodeset v(on_i6code31)=\{vdd/2\} v(ip_i6code31)=\{vdd/2\}
* start the OTA's own nodes near the operating point at tt, because the sense strings' segments, whose
* res_xhigh_po bodies fall with the voltage across them, let the solver settle on a sense node far past vdd
.nodeset v(xd_i6code31.sense)=\{vdd/2\} v(xd_i6code31.tail)=0.49 v(xd_i6code31.cm)=1.83
.nodeset v(xd_i6code31.x1n)=2.08 v(xd_i6code31.x1p)=2.08
.options gminsteps=0
.control
op
let offset_mv = 1000*(v(op_i6code31) - v(on_i6code31))
let cm_error_mv = 1000*abs((v(op_i6code31) + v(on_i6code31))/2 - v(vcm))
print offset_mv
print cm_error_mv
.endc"}
