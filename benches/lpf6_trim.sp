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
* a shunt, so that a node left open by a layout fault still solves and the fault is judged by its figures
.option rshunt=1e12
.control
op
let supply = v(vdd)
set supply = "$&supply"

* the search's own vectors live in the const plot, which every AC plot sees
setplot const
destroy all
foreach mode 3 4
  let high = ($mode - 3) * $supply
  alter vmode dc = $&high
  let target = $mode * 1e6
  let stop = 2 * target

  * both ends first, then halve the codes between the last two whose corners lie either side of the target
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

    let rest = code
    let bit = rest - 2 * floor(rest / 2)
    let level = bit * $supply
    alter vtrim0 dc = $&level
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let level = bit * $supply
    alter vtrim1 dc = $&level
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let level = bit * $supply
    alter vtrim2 dc = $&level
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let level = bit * $supply
    alter vtrim3 dc = $&level
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let level = bit * $supply
    alter vtrim4 dc = $&level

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
    setplot const
    destroy all

    if step > 1
      if $above > 0
        let low = code
      else
        let top = code
      end
    end
    let step = step + 1
    if step > 1
      if top - low <= 1
        let searching = 0
      end
    end
  end
end
.endc
.end
