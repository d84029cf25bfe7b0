v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MB0
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=bias}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=bias}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=MT
L=2
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=bias}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=M1
L=1
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l9 lab=x1n}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=M2
L=1
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l13 lab=x1p}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M3
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l17 lab=x1n}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l18 lab=cm}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M4
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l21 lab=x1p}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l22 lab=cm}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=M5
L=0.5
W=50
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l26 lab=x1n}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=M6
L=0.5
W=50
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l30 lab=x1p}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -400 0 0 {name=M7
L=2
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l34 lab=bias}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -400 0 0 {name=M8
L=2
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l38 lab=bias}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 -400 0 0 {name=RZ1
L=0.75
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l41 lab=x1n}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l42 lab=z1}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 -400 0 0 {name=RZ2
L=0.75
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l44 lab=x1p}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l45 lab=z2}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=C1
model=cap_mim_m3_1
W=18
L=7.04
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l47 lab=z1}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l48 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C2
model=cap_mim_m3_1
W=18
L=7.04
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l49 lab=z2}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l50 lab=outn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -600 0 0 {name=MCT
L=2
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l57 lab=ctail}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l58 lab=bias}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -600 0 0 {name=M9
L=1
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l61 lab=cm}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l62 lab=sense}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l63 lab=ctail}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -600 0 0 {name=M10
L=1
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l65 lab=cr}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l67 lab=ctail}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -600 0 0 {name=M11
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l69 lab=cm}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l70 lab=cm}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -600 0 0 {name=M12
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l73 lab=cr}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l74 lab=cr}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -600 0 0 {name=MK1
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l77 lab=kp}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l78 lab=kp}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -600 0 0 {name=MK2
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l81 lab=kp}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l82 lab=bias}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -600 0 0 {name=MK3
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l85 lab=kick}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l86 lab=kp}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -800 0 0 {name=MK4
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 0 {name=l89 lab=kick}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l90 lab=sense}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -800 0 0 {name=MK5
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -830 0 0 {name=l93 lab=x1n}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l94 lab=kick}
C {devices/lab_pin.sym} 420 -770 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 -800 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -800 0 0 {name=MK6
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l97 lab=x1p}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l98 lab=kick}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -1000 0 0 {name=RS1_0
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -1030 0 0 {name=l101 lab=outp}
C {devices/lab_pin.sym} 200 -970 0 0 {name=l102 lab=rs1_1}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -1000 0 0 {name=RS1_1
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -1030 0 0 {name=l104 lab=rs1_1}
C {devices/lab_pin.sym} 400 -970 0 0 {name=l105 lab=rs1_2}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -1000 0 0 {name=RS1_2
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -1030 0 0 {name=l107 lab=rs1_2}
C {devices/lab_pin.sym} 600 -970 0 0 {name=l108 lab=rs1_3}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 -1000 0 0 {name=RS1_3
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -1030 0 0 {name=l110 lab=rs1_3}
C {devices/lab_pin.sym} 800 -970 0 0 {name=l111 lab=rs1_4}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -1000 0 0 {name=RS1_4
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -1030 0 0 {name=l113 lab=rs1_4}
C {devices/lab_pin.sym} 1000 -970 0 0 {name=l114 lab=rs1_5}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -1000 0 0 {name=RS1_5
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -1030 0 0 {name=l116 lab=rs1_5}
C {devices/lab_pin.sym} 1200 -970 0 0 {name=l117 lab=rs1_6}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -1000 0 0 {name=RS1_6
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -1030 0 0 {name=l119 lab=rs1_6}
C {devices/lab_pin.sym} 1400 -970 0 0 {name=l120 lab=rs1_7}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 -1000 0 0 {name=RS1_7
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -1030 0 0 {name=l122 lab=rs1_7}
C {devices/lab_pin.sym} 1600 -970 0 0 {name=l123 lab=sense}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -1200 0 0 {name=RS2_0
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -1230 0 0 {name=l125 lab=outn}
C {devices/lab_pin.sym} 200 -1170 0 0 {name=l126 lab=rs2_1}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -1200 0 0 {name=RS2_1
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -1230 0 0 {name=l128 lab=rs2_1}
C {devices/lab_pin.sym} 400 -1170 0 0 {name=l129 lab=rs2_2}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -1200 0 0 {name=RS2_2
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -1230 0 0 {name=l131 lab=rs2_2}
C {devices/lab_pin.sym} 600 -1170 0 0 {name=l132 lab=rs2_3}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 -1200 0 0 {name=RS2_3
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -1230 0 0 {name=l134 lab=rs2_3}
C {devices/lab_pin.sym} 800 -1170 0 0 {name=l135 lab=rs2_4}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -1200 0 0 {name=RS2_4
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -1230 0 0 {name=l137 lab=rs2_4}
C {devices/lab_pin.sym} 1000 -1170 0 0 {name=l138 lab=rs2_5}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -1200 0 0 {name=RS2_5
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -1230 0 0 {name=l140 lab=rs2_5}
C {devices/lab_pin.sym} 1200 -1170 0 0 {name=l141 lab=rs2_6}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -1200 0 0 {name=RS2_6
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -1230 0 0 {name=l143 lab=rs2_6}
C {devices/lab_pin.sym} 1400 -1170 0 0 {name=l144 lab=rs2_7}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 -1200 0 0 {name=RS2_7
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -1230 0 0 {name=l146 lab=rs2_7}
C {devices/lab_pin.sym} 1600 -1170 0 0 {name=l147 lab=sense}
C {devices/lab_pin.sym} 1580 -1200 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -1400 0 0 {name=MD1
L=1
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1430 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 180 -1400 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 220 -1370 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 220 -1400 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -1400 0 0 {name=RDS_0
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -1430 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 400 -1370 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 380 -1400 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 -1400 0 0 {name=RDZ1_0
L=0.75
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -1430 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 800 -1370 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 780 -1400 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 -1400 0 0 {name=RDZ2_0
L=0.75
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -1430 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1200 -1370 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1180 -1400 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -1400 0 0 {name=RDS_1
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -1430 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 600 -1370 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 -1400 0 0 {name=RDZ1_1
L=0.75
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -1430 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1000 -1370 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 980 -1400 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 -1400 0 0 {name=RDZ2_1
L=0.75
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -1430 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 1400 -1370 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1380 -1400 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1600 -1400 0 0 {name=C1U
model=cap_mim_m3_2
W=18
L=7.04
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600 -1430 0 0 {name=l200 lab=outp}
C {devices/lab_pin.sym} 1600 -1370 0 0 {name=l201 lab=z1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1800 -1400 0 0 {name=C2U
model=cap_mim_m3_2
W=18
L=7.04
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 -1430 0 0 {name=l202 lab=outn}
C {devices/lab_pin.sym} 1800 -1370 0 0 {name=l203 lab=z2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1400 0 0 {name=CF1
model=cap_mim_m3_1
W=3
L=3
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1430 0 0 {name=l210 lab=sense}
C {devices/lab_pin.sym} 2000 -1370 0 0 {name=l211 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1400 0 0 {name=CF2
model=cap_mim_m3_1
W=3
L=3
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1430 0 0 {name=l212 lab=sense}
C {devices/lab_pin.sym} 2200 -1370 0 0 {name=l213 lab=outn}
C {devices/ipin.sym} 60 -200 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} 60 -240 0 0 {name=p1 lab=inn}
C {devices/opin.sym} 60 -280 0 0 {name=p2 lab=outp}
C {devices/opin.sym} 60 -320 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} 60 -360 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} 60 -400 0 0 {name=p5 lab=bias}
C {devices/iopin.sym} 60 -440 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 -480 0 0 {name=p7 lab=vss}
