ramp: vdd from 0 to its corner value in 10 us from zero state, code 31 in the 4 MHz mode, vcm from a divider
Vdd vdd 0 pwl(0 0 10u {vdd})
* vcm from a divider of 50 kOhm, as a source outside the block would set it
Rtop vdd vcm 100k
Rbottom vcm 0 100k
Iref vdd iref 10u
* the inputs at half of vdd from the stage before, which follows the ramp
Ecommon common 0 vdd 0 0.5
Vinp inp common 0
Vinn inn common 0
* the heaviest load on every OTA: all bank units on and the lower resistance of the 4 MHz mode
Xdut inp inn outp outn vcm iref vdd vdd vdd vdd vdd vdd vdd 0 lpf6
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
* no rshunt and no nodeset: a shunt or a start near the operating point would start a latched OTA by itself
.control
tran 20n 30u uic
meas tran middle find v(vcm) at=30u
let worst = 0
foreach output xdut.op1 xdut.on1 xdut.op2 xdut.on2 xdut.op3 xdut.on3 xdut.op4 xdut.on4 xdut.op5 xdut.on5 outp outn
  meas tran level find v($output) at=30u
  let distance = abs(level - middle)
  if distance > worst
    let worst = distance
  end
end
let startup_mv = 1000 * worst
print startup_mv
.endc
.end
