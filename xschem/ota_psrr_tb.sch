v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 200 -300 0 0 {name=Vdd value="dc \{vdd\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 420 -300 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l4 lab=0}
C {devices/isource.sym} 640 -300 0 0 {name=Ib_i3code31 value="10u"}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l6 lab=b_i3code31}
C {ota.sym} 860 -300 0 0 {name=Xd_i3code31}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l7 lab=ip_i3code31}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l8 lab=in_i3code31}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l9 lab=ap_i3code31}
C {devices/lab_pin.sym} 940 -260 0 0 {name=l10 lab=an_i3code31}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l12 lab=b_i3code31}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 1080 -300 0 0 {name=Vxp_i3code31 value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 1080 -330 0 0 {name=l15 lab=ap_i3code31}
C {devices/lab_pin.sym} 1080 -270 0 0 {name=l16 lab=op_i3code31}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=Cp_i3code31 model=cap_mim_m3_1 W=3.64 L=3.64 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l17 lab=in_i3code31}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l18 lab=op_i3code31}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1520 -300 0 0 {name=Ep_i3code31 model=cap_mim_m3_2 W=3.64 L=3.64 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l19 lab=op_i3code31}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l20 lab=in_i3code31}
C {devices/capa.sym} 1740 -300 0 0 {name=Cwp_i3code31 value=178.1f m=1}
C {devices/lab_pin.sym} 1740 -330 0 0 {name=l21 lab=in_i3code31}
C {devices/lab_pin.sym} 1740 -270 0 0 {name=l22 lab=op_i3code31}
C {devices/capa.sym} 1960 -300 0 0 {name=Cop_i3code31 value=269.8f m=1}
C {devices/lab_pin.sym} 1960 -330 0 0 {name=l23 lab=op_i3code31}
C {devices/lab_pin.sym} 1960 -270 0 0 {name=l24 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 -300 0 0 {name=Ip0_i3code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2180 -330 0 0 {name=l25 lab=in_i3code31}
C {devices/lab_pin.sym} 2180 -270 0 0 {name=l26 lab=XIp0_i3code31_j1}
C {devices/lab_pin.sym} 2160 -300 0 0 {name=l27 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -560 0 0 {name=Ip0_i3code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l28 lab=XIp0_i3code31_j1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l29 lab=XIp0_i3code31_j2}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l30 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 -560 0 0 {name=Ip0_i3code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -590 0 0 {name=l31 lab=XIp0_i3code31_j2}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l32 lab=XIp0_i3code31_j3}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l33 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 -560 0 0 {name=Ip0_i3code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -590 0 0 {name=l34 lab=XIp0_i3code31_j3}
C {devices/lab_pin.sym} 640 -530 0 0 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l36 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -560 0 0 {name=Ip1_i3code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -590 0 0 {name=l37 lab=in_i3code31}
C {devices/lab_pin.sym} 860 -530 0 0 {name=l38 lab=XIp1_i3code31_j1}
C {devices/lab_pin.sym} 840 -560 0 0 {name=l39 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -560 0 0 {name=Ip1_i3code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -590 0 0 {name=l40 lab=XIp1_i3code31_j1}
C {devices/lab_pin.sym} 1080 -530 0 0 {name=l41 lab=XIp1_i3code31_j2}
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l42 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -560 0 0 {name=Ip1_i3code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -590 0 0 {name=l43 lab=XIp1_i3code31_j2}
C {devices/lab_pin.sym} 1300 -530 0 0 {name=l44 lab=XIp1_i3code31_j3}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l45 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1520 -560 0 0 {name=Ip1_i3code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 -590 0 0 {name=l46 lab=XIp1_i3code31_j3}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 1500 -560 0 0 {name=l48 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1740 -560 0 0 {name=Op0_i3code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1740 -590 0 0 {name=l49 lab=op_i3code31}
C {devices/lab_pin.sym} 1740 -530 0 0 {name=l50 lab=XOp0_i3code31_j1}
C {devices/lab_pin.sym} 1720 -560 0 0 {name=l51 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1960 -560 0 0 {name=Op0_i3code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -590 0 0 {name=l52 lab=XOp0_i3code31_j1}
C {devices/lab_pin.sym} 1960 -530 0 0 {name=l53 lab=XOp0_i3code31_j2}
C {devices/lab_pin.sym} 1940 -560 0 0 {name=l54 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 -560 0 0 {name=Op0_i3code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2180 -590 0 0 {name=l55 lab=XOp0_i3code31_j2}
C {devices/lab_pin.sym} 2180 -530 0 0 {name=l56 lab=XOp0_i3code31_j3}
C {devices/lab_pin.sym} 2160 -560 0 0 {name=l57 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -820 0 0 {name=Op0_i3code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -850 0 0 {name=l58 lab=XOp0_i3code31_j3}
C {devices/lab_pin.sym} 200 -790 0 0 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 180 -820 0 0 {name=l60 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 -820 0 0 {name=Op1_i3code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -850 0 0 {name=l61 lab=op_i3code31}
C {devices/lab_pin.sym} 420 -790 0 0 {name=l62 lab=XOp1_i3code31_j1}
C {devices/lab_pin.sym} 400 -820 0 0 {name=l63 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 -820 0 0 {name=Op1_i3code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -850 0 0 {name=l64 lab=XOp1_i3code31_j1}
C {devices/lab_pin.sym} 640 -790 0 0 {name=l65 lab=XOp1_i3code31_j2}
C {devices/lab_pin.sym} 620 -820 0 0 {name=l66 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -820 0 0 {name=Op1_i3code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -850 0 0 {name=l67 lab=XOp1_i3code31_j2}
C {devices/lab_pin.sym} 860 -790 0 0 {name=l68 lab=XOp1_i3code31_j3}
C {devices/lab_pin.sym} 840 -820 0 0 {name=l69 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -820 0 0 {name=Op1_i3code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -850 0 0 {name=l70 lab=XOp1_i3code31_j3}
C {devices/lab_pin.sym} 1080 -790 0 0 {name=l71 lab=vcm}
C {devices/lab_pin.sym} 1060 -820 0 0 {name=l72 lab=0}
C {devices/vsource.sym} 1300 -820 0 0 {name=Vxn_i3code31 value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 1300 -850 0 0 {name=l73 lab=an_i3code31}
C {devices/lab_pin.sym} 1300 -790 0 0 {name=l74 lab=on_i3code31}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -820 0 0 {name=Cn_i3code31 model=cap_mim_m3_1 W=3.64 L=3.64 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -850 0 0 {name=l75 lab=ip_i3code31}
C {devices/lab_pin.sym} 1520 -790 0 0 {name=l76 lab=on_i3code31}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1740 -820 0 0 {name=En_i3code31 model=cap_mim_m3_2 W=3.64 L=3.64 MF=46 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -850 0 0 {name=l77 lab=on_i3code31}
C {devices/lab_pin.sym} 1740 -790 0 0 {name=l78 lab=ip_i3code31}
C {devices/capa.sym} 1960 -820 0 0 {name=Cwn_i3code31 value=178.1f m=1}
C {devices/lab_pin.sym} 1960 -850 0 0 {name=l79 lab=ip_i3code31}
C {devices/lab_pin.sym} 1960 -790 0 0 {name=l80 lab=on_i3code31}
C {devices/capa.sym} 2180 -820 0 0 {name=Con_i3code31 value=269.8f m=1}
C {devices/lab_pin.sym} 2180 -850 0 0 {name=l81 lab=on_i3code31}
C {devices/lab_pin.sym} 2180 -790 0 0 {name=l82 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -1080 0 0 {name=In0_i3code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -1110 0 0 {name=l83 lab=ip_i3code31}
C {devices/lab_pin.sym} 200 -1050 0 0 {name=l84 lab=XIn0_i3code31_j1}
C {devices/lab_pin.sym} 180 -1080 0 0 {name=l85 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 -1080 0 0 {name=In0_i3code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -1110 0 0 {name=l86 lab=XIn0_i3code31_j1}
C {devices/lab_pin.sym} 420 -1050 0 0 {name=l87 lab=XIn0_i3code31_j2}
C {devices/lab_pin.sym} 400 -1080 0 0 {name=l88 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 -1080 0 0 {name=In0_i3code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -1110 0 0 {name=l89 lab=XIn0_i3code31_j2}
C {devices/lab_pin.sym} 640 -1050 0 0 {name=l90 lab=XIn0_i3code31_j3}
C {devices/lab_pin.sym} 620 -1080 0 0 {name=l91 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -1080 0 0 {name=In0_i3code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -1110 0 0 {name=l92 lab=XIn0_i3code31_j3}
C {devices/lab_pin.sym} 860 -1050 0 0 {name=l93 lab=vcm}
C {devices/lab_pin.sym} 840 -1080 0 0 {name=l94 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -1080 0 0 {name=In1_i3code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -1110 0 0 {name=l95 lab=ip_i3code31}
C {devices/lab_pin.sym} 1080 -1050 0 0 {name=l96 lab=XIn1_i3code31_j1}
C {devices/lab_pin.sym} 1060 -1080 0 0 {name=l97 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -1080 0 0 {name=In1_i3code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -1110 0 0 {name=l98 lab=XIn1_i3code31_j1}
C {devices/lab_pin.sym} 1300 -1050 0 0 {name=l99 lab=XIn1_i3code31_j2}
C {devices/lab_pin.sym} 1280 -1080 0 0 {name=l100 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1520 -1080 0 0 {name=In1_i3code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 -1110 0 0 {name=l101 lab=XIn1_i3code31_j2}
C {devices/lab_pin.sym} 1520 -1050 0 0 {name=l102 lab=XIn1_i3code31_j3}
C {devices/lab_pin.sym} 1500 -1080 0 0 {name=l103 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1740 -1080 0 0 {name=In1_i3code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1740 -1110 0 0 {name=l104 lab=XIn1_i3code31_j3}
C {devices/lab_pin.sym} 1740 -1050 0 0 {name=l105 lab=vcm}
C {devices/lab_pin.sym} 1720 -1080 0 0 {name=l106 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1960 -1080 0 0 {name=On0_i3code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -1110 0 0 {name=l107 lab=on_i3code31}
C {devices/lab_pin.sym} 1960 -1050 0 0 {name=l108 lab=XOn0_i3code31_j1}
C {devices/lab_pin.sym} 1940 -1080 0 0 {name=l109 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 -1080 0 0 {name=On0_i3code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2180 -1110 0 0 {name=l110 lab=XOn0_i3code31_j1}
C {devices/lab_pin.sym} 2180 -1050 0 0 {name=l111 lab=XOn0_i3code31_j2}
C {devices/lab_pin.sym} 2160 -1080 0 0 {name=l112 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -1340 0 0 {name=On0_i3code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -1370 0 0 {name=l113 lab=XOn0_i3code31_j2}
C {devices/lab_pin.sym} 200 -1310 0 0 {name=l114 lab=XOn0_i3code31_j3}
C {devices/lab_pin.sym} 180 -1340 0 0 {name=l115 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 -1340 0 0 {name=On0_i3code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -1370 0 0 {name=l116 lab=XOn0_i3code31_j3}
C {devices/lab_pin.sym} 420 -1310 0 0 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 400 -1340 0 0 {name=l118 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 -1340 0 0 {name=On1_i3code31_0
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -1370 0 0 {name=l119 lab=on_i3code31}
C {devices/lab_pin.sym} 640 -1310 0 0 {name=l120 lab=XOn1_i3code31_j1}
C {devices/lab_pin.sym} 620 -1340 0 0 {name=l121 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -1340 0 0 {name=On1_i3code31_1
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -1370 0 0 {name=l122 lab=XOn1_i3code31_j1}
C {devices/lab_pin.sym} 860 -1310 0 0 {name=l123 lab=XOn1_i3code31_j2}
C {devices/lab_pin.sym} 840 -1340 0 0 {name=l124 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -1340 0 0 {name=On1_i3code31_2
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -1370 0 0 {name=l125 lab=XOn1_i3code31_j2}
C {devices/lab_pin.sym} 1080 -1310 0 0 {name=l126 lab=XOn1_i3code31_j3}
C {devices/lab_pin.sym} 1060 -1340 0 0 {name=l127 lab=0}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -1340 0 0 {name=On1_i3code31_3
L=2.695
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -1370 0 0 {name=l128 lab=XOn1_i3code31_j3}
C {devices/lab_pin.sym} 1300 -1310 0 0 {name=l129 lab=vcm}
C {devices/lab_pin.sym} 1280 -1340 0 0 {name=l130 lab=0}
C {devices/code_shown.sym} 60 100 0 0 {name=control only_toplevel=true value="* the bank of the n half is 1 % larger (its wire capacitor takes the extra), so that the halves differ
* i3code31: 46 stacked units of 3.7 um, 202.4 fF of wire and 284.0 fF to ground on each side
.nodeset v(op_i3code31)=\{vdd/2\} v(in_i3code31)=\{vdd/2\}
.nodeset v(on_i3code31)=\{vdd/2\} v(ip_i3code31)=\{vdd/2\}
.control
ac lin 1 1e6 1e6
let psrr_1m_db = -db((v(op_i3code31) - v(on_i3code31))/v(vdd))
print psrr_1m_db
.endc"}
