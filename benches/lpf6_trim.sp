trim: best code of each mode by bisection on the banks, one AC sweep for each code tried
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iref vdd iref 10u
Vinp inp vcm dc 0 ac 0.5
Vinn inn vcm dc 0 ac 0.5 180
Vmode mode 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 mode vdd 0 lpf6
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
.include $ROOT/benches/lpf6_nodesets.inc
* a shunt, so that a node left open by a layout fault still solves and the fault is judged by its figures
.option rshunt=1e12
.control
op
.include $ROOT/benches/lpf6_nets.inc
let supply = v(vdd)
set supply = "$&supply"

* the search's own vectors live in the const plot, which every AC plot sees
setplot const
destroy all
foreach mode 3 4
  let high = ($mode - 3) * $supply
  alter vmode dc = $&high
  .include $ROOT/benches/lpf6_search.inc
end
.endc
.end
