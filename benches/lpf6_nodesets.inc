* start every OTA near its operating point, between the corners' values, because without it each operating point takes
* about 4 s of gmin stepping, which at ss_cold found a state with the OTAs latched in the 4 MHz mode
.nodeset v(xdut.xota1.sense)={vdd/2} v(xdut.xota1.tail)=0.4 v(xdut.xota1.cm)={vdd-1.5}
.nodeset v(xdut.xota1.x1n)={vdd-1.27} v(xdut.xota1.x1p)={vdd-1.27} v(xdut.sp1)={vdd/2} v(xdut.sn1)={vdd/2}
.nodeset v(xdut.xota2.sense)={vdd/2} v(xdut.xota2.tail)=0.4 v(xdut.xota2.cm)={vdd-1.5}
.nodeset v(xdut.xota2.x1n)={vdd-1.27} v(xdut.xota2.x1p)={vdd-1.27} v(xdut.sp2)={vdd/2} v(xdut.sn2)={vdd/2}
.nodeset v(xdut.xota3.sense)={vdd/2} v(xdut.xota3.tail)=0.4 v(xdut.xota3.cm)={vdd-1.5}
.nodeset v(xdut.xota3.x1n)={vdd-1.27} v(xdut.xota3.x1p)={vdd-1.27} v(xdut.sp3)={vdd/2} v(xdut.sn3)={vdd/2}
.nodeset v(xdut.xota4.sense)={vdd/2} v(xdut.xota4.tail)=0.4 v(xdut.xota4.cm)={vdd-1.5}
.nodeset v(xdut.xota4.x1n)={vdd-1.27} v(xdut.xota4.x1p)={vdd-1.27} v(xdut.sp4)={vdd/2} v(xdut.sn4)={vdd/2}
.nodeset v(xdut.xota5.sense)={vdd/2} v(xdut.xota5.tail)=0.4 v(xdut.xota5.cm)={vdd-1.5}
.nodeset v(xdut.xota5.x1n)={vdd-1.27} v(xdut.xota5.x1p)={vdd-1.27} v(xdut.sp5)={vdd/2} v(xdut.sn5)={vdd/2}
.nodeset v(xdut.xota6.sense)={vdd/2} v(xdut.xota6.tail)=0.4 v(xdut.xota6.cm)={vdd-1.5}
.nodeset v(xdut.xota6.x1n)={vdd-1.27} v(xdut.xota6.x1p)={vdd-1.27} v(xdut.sp6)={vdd/2} v(xdut.sn6)={vdd/2}
.nodeset v(xdut.op1)={vdd/2} v(xdut.on1)={vdd/2} v(xdut.op2)={vdd/2} v(xdut.on2)={vdd/2} v(xdut.op3)={vdd/2} v(xdut.on3)={vdd/2} v(xdut.op4)={vdd/2} v(xdut.on4)={vdd/2} v(xdut.op5)={vdd/2} v(xdut.on5)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
