trim_step: codes 15 to 16 and back, and 7 to 8, in each mode; each OTA's output common mode against vcm
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iref vdd iref 10u
Vinp inp vcm 0
Vinn inn vcm 0
Vmode mode 0 0
* every trim input gets its steps from the control section
Vtrim0 trim0 0 pwl(0 0 1u 0)
Vtrim1 trim1 0 pwl(0 0 1u 0)
Vtrim2 trim2 0 pwl(0 0 1u 0)
Vtrim3 trim3 0 pwl(0 0 1u 0)
Vtrim4 trim4 0 pwl(0 0 1u 0)
Xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 mode vdd 0 lpf6
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
.include $ROOT/benches/lpf6_nodesets.inc
.control
op
.include $ROOT/benches/lpf6_nets.inc
let supply = v(vdd)
set supply = "$&supply"

* vectors of the const plot, which every plot sees: each OTA's distances, and each case's worst
setplot const
destroy all
let distance = 0 * vector(7)
let after = 0 * vector(7)
let moved = 0 * vector(7)
let worst = 0 * vector(4)
let settled = 0 * vector(4)
let movement = 0 * vector(4)
foreach mode 3 4
  let high = ($mode - 3) * $supply
  alter vmode dc = $&high
  foreach sequence 0 1
    * codes before the step at 0.5 us, after it, and after the step at 3 us
    let first = 15
    let second = 16
    let third = 15
    if $sequence = 1
      let first = 7
      let second = 8
      let third = 8
    end
    let codes = 0 * vector(3)
    let codes[0] = first
    let codes[1] = second
    let codes[2] = third
    let scale = 1
    foreach bit 0 1 2 3 4
      let before = (floor(first / scale) - 2 * floor(first / (2 * scale))) * $supply
      let between = (floor(second / scale) - 2 * floor(second / (2 * scale))) * $supply
      let later = (floor(third / scale) - 2 * floor(third / (2 * scale))) * $supply
      * braces, because $bit[pwl] would index a list variable, and no unit suffixes, which the vector drops
      alter @vtrim{$bit}[pwl] = [ 0 $&before 0.5e-6 $&before 0.501e-6 $&between 3e-6 $&between 3.001e-6 $&later ]
      let scale = 2 * scale
    end

    * the worst distance throughout, and the distance 2 us after each step
    tran 5n 5.5u

    * stop at a code that the trim inputs did not take, because an alter that fails is silent
    let seen = 0 * vector(3)
    foreach moment 0 1 2
      let scale = 1
      let instant = $moment * 2e-6 + 0.4e-6
      foreach bit 0 1 2 3 4
        meas tran level find v(trim$bit) at=$&instant
        * gt, because > in a let redirects its output to a file
        let seen[$moment] = seen[$moment] + scale * (level gt $supply / 2)
        let scale = 2 * scale
      end
    end
    if vecmax(abs(seen - codes)) > 0
      echo error: the trim inputs took codes $&seen, not $&codes
      quit 1
    end
    foreach stage 1 2 3 4 5 6
      .include $ROOT/benches/lpf6_outputs.inc
      let common = (v($positive) + v($negative)) / 2 - v(vcm)
      let distance[$stage] = vecmax(abs(common))
      let moved[$stage] = vecmax(abs(common - common[0]))
      meas tran first_after find common at=2.5u
      meas tran second_after find common at=5u
      let after[$stage] = abs(first_after)
      if abs(second_after) > abs(first_after)
        let after[$stage] = abs(second_after)
      end
    end
    let worst[2 * ($mode - 3) + $sequence] = vecmax(distance)
    let settled[2 * ($mode - 3) + $sequence] = vecmax(after)
    let movement[2 * ($mode - 3) + $sequence] = vecmax(moved)
    setplot const
    destroy all
  end
end
let worst_mv = 1000 * vecmax(worst)
let settled_mv = 1000 * vecmax(settled)
* how far the steps move the common mode from where it stood before them
let moved_mv = 1000 * vecmax(movement)
let share = 0 * vector(2)
let share[0] = worst_mv / 100
let share[1] = settled_mv / 10
let worst_share = vecmax(share)
print worst_mv settled_mv moved_mv worst_share
.endc
.end
