vcm_step: the input common mode steps by 100 mV at code 0 in each mode, vcm fed through 50 kOhm
Vdd vdd 0 {vdd}
Vreference reference 0 {vdd/2}
Rcm reference vcm 50k
Iref vdd iref 10u
* the input common mode: 100 mV up at 1 us, and vfinal in series for the operating point after the step
Vcommon common 0 pwl(0 {vdd/2} 1u {vdd/2} 1.01u {vdd/2 + 0.1})
Vfinal icm common 0
Vinp inp icm 0
Vinn inn icm 0
Vmode mode 0 0
Xdut inp inn outp outn vcm iref 0 0 0 0 0 mode vdd 0 lpf6
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
.include $ROOT/benches/lpf6_nodesets.inc
.control
op
.include $ROOT/benches/lpf6_nets.inc
let supply = v(vdd)
set supply = "$&supply"

* vectors of the const plot, which every plot sees: each OTA's final output common mode, and each mode's worst
setplot const
destroy all
let final = 0 * vector(7)
let distance = 0 * vector(7)
let settle = 0 * vector(2)
foreach mode 3 4
  let high = ($mode - 3) * $supply
  alter vmode dc = $&high

  * the final value from the operating point after the step
  alter vfinal dc = 0.1
  op
  foreach stage 1 2 3 4 5 6
    .include $ROOT/benches/lpf6_outputs.inc
    let final[$stage] = (v($positive) + v($negative)) / 2
  end
  setplot const
  destroy all

  * the distance from it 5 us after the step
  alter vfinal dc = 0
  tran 10n 6u
  foreach stage 1 2 3 4 5 6
    .include $ROOT/benches/lpf6_outputs.inc
    meas tran plus find v($positive) at=6u
    meas tran minus find v($negative) at=6u
    let distance[$stage] = abs((plus + minus) / 2 - final[$stage])
  end
  let settle[$mode - 3] = 1000 * vecmax(distance)
  setplot const
  destroy all
end
let settle_3m_mv = settle[0]
let settle_4m_mv = settle[1]
let settle_mv = vecmax(settle)
print settle_3m_mv settle_4m_mv settle_mv
.endc
.end
