* every net that benches/lpf6_nodesets.inc names, read after the first operating point: a missing one is an
* ngspice error, which voids the run
let named = v(xdut.xota1_sense) + v(xdut.xota1_tail) + v(xdut.xota1_cm) + v(xdut.xota1_x1n) + v(xdut.xota1_x1p) + v(xdut.sp1)
let named = v(xdut.sn1) + v(xdut.xota2_sense) + v(xdut.xota2_tail) + v(xdut.xota2_cm) + v(xdut.xota2_x1n) + v(xdut.xota2_x1p)
let named = v(xdut.sp2) + v(xdut.sn2) + v(xdut.xota3_sense) + v(xdut.xota3_tail) + v(xdut.xota3_cm) + v(xdut.xota3_x1n)
let named = v(xdut.xota3_x1p) + v(xdut.sp3) + v(xdut.sn3) + v(xdut.xota4_sense) + v(xdut.xota4_tail) + v(xdut.xota4_cm)
let named = v(xdut.xota4_x1n) + v(xdut.xota4_x1p) + v(xdut.sp4) + v(xdut.sn4) + v(xdut.xota5_sense) + v(xdut.xota5_tail)
let named = v(xdut.xota5_cm) + v(xdut.xota5_x1n) + v(xdut.xota5_x1p) + v(xdut.sp5) + v(xdut.sn5) + v(xdut.xota6_sense)
let named = v(xdut.xota6_tail) + v(xdut.xota6_cm) + v(xdut.xota6_x1n) + v(xdut.xota6_x1p) + v(xdut.sp6) + v(xdut.sn6)
let named = v(xdut.op1) + v(xdut.on1) + v(xdut.op2) + v(xdut.on2) + v(xdut.op3) + v(xdut.on3)
let named = v(xdut.op4) + v(xdut.on4) + v(xdut.op5) + v(xdut.on5) + v(outp) + v(outn)
