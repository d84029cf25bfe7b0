* the best code of the mode in the control variable mode, with vmode already set: both ends first, then halve the
* codes between the last two whose corners lie either side of the target; each solution is appended to trim.txt and
* the trim inputs are left at the code whose corner is nearest the target, the lower on a tie
let target = $mode * 1e6
let stop = 2 * target
let step = 0
let low = 0
let top = 31
let searching = 1
while searching > 0
  let code = floor((low + top) / 2)
  if step = 0
    let code = 0
  end
  if step = 1
    let code = 31
  end
  .include $ROOT/benches/lpf6_code.inc

  * the -3 dB corner and the stopband below the gain at the lowest frequency, which is the passband gain
  ac dec 100 1e5 2e7
  let gain = db(v(outp) - v(outn))
  let reference = gain[0]
  let corner_level = reference - 3.0103
  meas ac corner when gain=$&corner_level fall=1
  meas ac stopband find gain at=$&stop
  let peaking = vecmax(gain) - reference
  let attenuation = reference - stopband
  echo {$mode}m $&code $&corner $&peaking $&attenuation $&reference >> trim.txt
  let above = corner >= target
  set above = "$&above"
  set corner = "$&corner"
  setplot const
  destroy all

  if step = 0
    let low_corner = $corner
  end
  if step = 1
    let top_corner = $corner
  end
  if step > 1
    if $above > 0
      let low = code
      let low_corner = $corner
    else
      let top = code
      let top_corner = $corner
    end
  end
  let step = step + 1
  if step > 1
    if top - low <= 1
      let searching = 0
    end
  end
end

let code = top
if abs(low_corner - target) <= abs(top_corner - target)
  let code = low
end
.include $ROOT/benches/lpf6_code.inc
