v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 200 -300 0 0 {name=Vdd value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l2 lab=0}
C {devices/vcvs.sym} 420 -300 0 0 {name=Ecm value=0.5}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l6 lab=0}
C {devices/isource.sym} 640 -300 0 0 {name=Ib_i6code31 value="10u"}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l8 lab=b_i6code31}
C {ota.sym} 860 -300 0 0 {name=Xd_i6code31}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l9 lab=ip_i6code31}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l10 lab=in_i6code31}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l11 lab=ap_i6code31}
C {devices/lab_pin.sym} 940 -260 0 0 {name=l12 lab=an_i6code31}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l14 lab=b_i6code31}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 1080 -300 0 0 {name=Vxp_i6code31 value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 1080 -330 0 0 {name=l17 lab=ap_i6code31}
C {devices/lab_pin.sym} 1080 -270 0 0 {name=l18 lab=op_i6code31}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=Cp_i6code31 model=cap_mim_m3_1 W=1.425 L=1.425 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l19 lab=in_i6code31}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l20 lab=op_i6code31}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1520 -300 0 0 {name=Ep_i6code31 model=cap_mim_m3_2 W=1.425 L=1.425 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l21 lab=op_i6code31}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l22 lab=in_i6code31}
C {devices/capa.sym} 1740 -300 0 0 {name=Cwp_i6code31 value=62.0f m=1}
C {devices/lab_pin.sym} 1740 -330 0 0 {name=l23 lab=in_i6code31}
C {devices/lab_pin.sym} 1740 -270 0 0 {name=l24 lab=op_i6code31}
C {devices/capa.sym} 1960 -300 0 0 {name=Cop_i6code31 value=646.9f m=1}
C {devices/lab_pin.sym} 1960 -330 0 0 {name=l25 lab=op_i6code31}
C {devices/lab_pin.sym} 1960 -270 0 0 {name=l26 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 -300 0 0 {name=Fp0_i6code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2180 -330 0 0 {name=l27 lab=op_i6code31}
C {devices/lab_pin.sym} 2180 -270 0 0 {name=l28 lab=XFp0_i6code31_j1}
C {devices/lab_pin.sym} 2160 -300 0 0 {name=l29 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -560 0 0 {name=Fp0_i6code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l30 lab=XFp0_i6code31_j1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l31 lab=XFp0_i6code31_j2}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l32 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 -560 0 0 {name=Fp0_i6code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -590 0 0 {name=l33 lab=XFp0_i6code31_j2}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l34 lab=XFp0_i6code31_j3}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l35 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 -560 0 0 {name=Fp0_i6code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -590 0 0 {name=l36 lab=XFp0_i6code31_j3}
C {devices/lab_pin.sym} 640 -530 0 0 {name=l37 lab=in_i6code31}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l38 lab=0}
C {devices/vsource.sym} 860 -560 0 0 {name=Vxn_i6code31 value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 860 -590 0 0 {name=l39 lab=an_i6code31}
C {devices/lab_pin.sym} 860 -530 0 0 {name=l40 lab=on_i6code31}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -560 0 0 {name=Cn_i6code31 model=cap_mim_m3_1 W=1.425 L=1.425 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -590 0 0 {name=l41 lab=ip_i6code31}
C {devices/lab_pin.sym} 1080 -530 0 0 {name=l42 lab=on_i6code31}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1300 -560 0 0 {name=En_i6code31 model=cap_mim_m3_2 W=1.425 L=1.425 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -590 0 0 {name=l43 lab=on_i6code31}
C {devices/lab_pin.sym} 1300 -530 0 0 {name=l44 lab=ip_i6code31}
C {devices/capa.sym} 1520 -560 0 0 {name=Cwn_i6code31 value=62.0f m=1}
C {devices/lab_pin.sym} 1520 -590 0 0 {name=l45 lab=ip_i6code31}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l46 lab=on_i6code31}
C {devices/capa.sym} 1740 -560 0 0 {name=Con_i6code31 value=646.9f m=1}
C {devices/lab_pin.sym} 1740 -590 0 0 {name=l47 lab=on_i6code31}
C {devices/lab_pin.sym} 1740 -530 0 0 {name=l48 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1960 -560 0 0 {name=Fn0_i6code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -590 0 0 {name=l49 lab=on_i6code31}
C {devices/lab_pin.sym} 1960 -530 0 0 {name=l50 lab=XFn0_i6code31_j1}
C {devices/lab_pin.sym} 1940 -560 0 0 {name=l51 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 -560 0 0 {name=Fn0_i6code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2180 -590 0 0 {name=l52 lab=XFn0_i6code31_j1}
C {devices/lab_pin.sym} 2180 -530 0 0 {name=l53 lab=XFn0_i6code31_j2}
C {devices/lab_pin.sym} 2160 -560 0 0 {name=l54 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -820 0 0 {name=Fn0_i6code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -850 0 0 {name=l55 lab=XFn0_i6code31_j2}
C {devices/lab_pin.sym} 200 -790 0 0 {name=l56 lab=XFn0_i6code31_j3}
C {devices/lab_pin.sym} 180 -820 0 0 {name=l57 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 -820 0 0 {name=Fn0_i6code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -850 0 0 {name=l58 lab=XFn0_i6code31_j3}
C {devices/lab_pin.sym} 420 -790 0 0 {name=l59 lab=ip_i6code31}
C {devices/lab_pin.sym} 400 -820 0 0 {name=l60 lab=0}
C {devices/code_shown.sym} 60 100 0 0 {name=control only_toplevel=true value="* bank 6 at code 31 with its feedback leg and no input leg; vcm is half of vdd; no rshunt
* i6code31: 46 stacked units of 1.435 um, 76.6 fF of wire and 655.3 fF to ground on each side
.control
tran 20n 30u uic
meas tran outp find v(op_i6code31) at=30u
meas tran outn find v(on_i6code31) at=30u
meas tran middle find v(vcm) at=30u
let startup_mv = 1000*max(abs(outp - middle), abs(outn - middle))
print startup_mv
.endc"}
