* nets of the extracted filter, whose inner OTA nets are named xotaK_NET; benches/lpf6_nets.inc fails a run in
* which one of them does not exist, because ngspice passes over a nodeset on a missing net
* start every OTA near its operating point, between the corners' values, because without it each operating point takes
* about 4 s of gmin stepping, which at ss_cold found a state with the OTAs latched in the 4 MHz mode
.nodeset v(xdut.xota1_sense)={vdd/2} v(xdut.xota1_tail)=0.4 v(xdut.xota1_cm)={vdd-1.5}
.nodeset v(xdut.xota1_x1n)={vdd-1.27} v(xdut.xota1_x1p)={vdd-1.27} v(xdut.sp1)={vdd/2} v(xdut.sn1)={vdd/2}
.nodeset v(xdut.xota2_sense)={vdd/2} v(xdut.xota2_tail)=0.4 v(xdut.xota2_cm)={vdd-1.5}
.nodeset v(xdut.xota2_x1n)={vdd-1.27} v(xdut.xota2_x1p)={vdd-1.27} v(xdut.sp2)={vdd/2} v(xdut.sn2)={vdd/2}
.nodeset v(xdut.xota3_sense)={vdd/2} v(xdut.xota3_tail)=0.4 v(xdut.xota3_cm)={vdd-1.5}
.nodeset v(xdut.xota3_x1n)={vdd-1.27} v(xdut.xota3_x1p)={vdd-1.27} v(xdut.sp3)={vdd/2} v(xdut.sn3)={vdd/2}
.nodeset v(xdut.xota4_sense)={vdd/2} v(xdut.xota4_tail)=0.4 v(xdut.xota4_cm)={vdd-1.5}
.nodeset v(xdut.xota4_x1n)={vdd-1.27} v(xdut.xota4_x1p)={vdd-1.27} v(xdut.sp4)={vdd/2} v(xdut.sn4)={vdd/2}
.nodeset v(xdut.xota5_sense)={vdd/2} v(xdut.xota5_tail)=0.4 v(xdut.xota5_cm)={vdd-1.5}
.nodeset v(xdut.xota5_x1n)={vdd-1.27} v(xdut.xota5_x1p)={vdd-1.27} v(xdut.sp5)={vdd/2} v(xdut.sn5)={vdd/2}
.nodeset v(xdut.xota6_sense)={vdd/2} v(xdut.xota6_tail)=0.4 v(xdut.xota6_cm)={vdd-1.5}
.nodeset v(xdut.xota6_x1n)={vdd-1.27} v(xdut.xota6_x1p)={vdd-1.27} v(xdut.sp6)={vdd/2} v(xdut.sn6)={vdd/2}
.nodeset v(xdut.op1)={vdd/2} v(xdut.on1)={vdd/2} v(xdut.op2)={vdd/2} v(xdut.on2)={vdd/2} v(xdut.op3)={vdd/2} v(xdut.on3)={vdd/2} v(xdut.op4)={vdd/2} v(xdut.on4)={vdd/2} v(xdut.op5)={vdd/2} v(xdut.on5)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
