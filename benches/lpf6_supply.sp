supply: current from vdd and iref at the operating point, in each mode
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iref vdd iref 10u
Vinp inp vcm 0
Vinn inn vcm 0
Vmode mode 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 0
Xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 mode vdd 0 lpf6
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
.include $ROOT/benches/lpf6_nodesets.inc
.control
op
.include $ROOT/benches/lpf6_nets.inc
let supply = v(vdd)
let idd_ma = -i(vdd) * 1000
print idd_ma
alter vmode dc = $&supply
op
let idd_ma = -i(vdd) * 1000
print idd_ma
.endc
.end
