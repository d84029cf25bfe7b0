im3: the 4 MHz mode's best code by the trim search, then two tones of 0.2 Vppd each on each side through a transient
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iref vdd iref 10u
* each tone is 0.4 Vppd between inp and inn
Vinp inp tonep dc 0 ac 0.5 sin(0 0.1 1.6meg)
Vinp2 tonep vcm dc 0 sin(0 0.1 2meg)
Vinn inn tonen dc 0 ac 0.5 180 sin(0 -0.1 1.6meg)
Vinn2 tonen vcm dc 0 sin(0 -0.1 2meg)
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
* a shunt, so that a node left open by a layout fault still solves and the fault is judged by its figures;
* reltol 1e-3 in this deck, because an OTA that rings in the filter took 8,243 time points and 13 minutes a corner at
* 1e-4, and 2,821 points and under 2 minutes at 1e-3, while the design's IM3 at tt reads the same to 1e-4 dB
.option rshunt=1e12 reltol=1e-3
.control
op
.include $ROOT/benches/lpf6_nets.inc
let supply = v(vdd)
set supply = "$&supply"

setplot const
destroy all
set mode = 4
alter vmode dc = $supply
.include $ROOT/benches/lpf6_search.inc
echo 4m $&code > code.txt
let code_4m = code
print code_4m

* 2.5 us of settling, then one common period of both tones (2.5 us), sampled every 5 ns
tran 5n 5u 0 5n
let out = v(outp) - v(outn)
linearize out
wrdata im3.txt out
.endc
.end
