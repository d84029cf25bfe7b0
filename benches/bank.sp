bank: capacitance of the 5-bit banks at every code, input held at vcm, output driven
Vdd vdd 0 {vdd}
Vin in 0 dc {vdd/2}
Vout out 0 dc {vdd/2} ac 1
Vin2 in2 0 dc {vdd/2}
Vout2 out2 0 dc {vdd/2} ac 1
Xsmall in out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s1p55_b5_f15_w0p42_st
Xlarge in2 out2 t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s3p5_b5_f15_w1_st
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vtb0 tb0 0 {vdd}
Vtb1 tb1 0 {vdd}
Vtb2 tb2 0 {vdd}
Vtb3 tb3 0 {vdd}
Vtb4 tb4 0 {vdd}
.control
op
let supply = v(vdd)
set supply = "$&supply"

* each code in one start: set the trim bits and their complements, then one AC point
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = floor($code / 1) - 2 * floor($code / 2)
  let high = bit * $supply
  let low = (1 - bit) * $supply
  alter vt0 dc = $&high
  alter vtb0 dc = $&low
  let bit = floor($code / 2) - 2 * floor($code / 4)
  let high = bit * $supply
  let low = (1 - bit) * $supply
  alter vt1 dc = $&high
  alter vtb1 dc = $&low
  let bit = floor($code / 4) - 2 * floor($code / 8)
  let high = bit * $supply
  let low = (1 - bit) * $supply
  alter vt2 dc = $&high
  alter vtb2 dc = $&low
  let bit = floor($code / 8) - 2 * floor($code / 16)
  let high = bit * $supply
  let low = (1 - bit) * $supply
  alter vt3 dc = $&high
  alter vtb3 dc = $&low
  let bit = floor($code / 16) - 2 * floor($code / 32)
  let high = bit * $supply
  let low = (1 - bit) * $supply
  alter vt4 dc = $&high
  alter vtb4 dc = $&low
  ac lin 1 1e6 1e6

  * the current that each bank passes from its driven output into its held input
  let real_small = real(i(vin))
  let imag_small = imag(i(vin))
  let real_large = real(i(vin2))
  let imag_large = imag(i(vin2))
  echo $code 1e6 $&real_small $&imag_small >> bank_small.txt
  echo $code 1e6 $&real_large $&imag_large >> bank_large.txt

  * the current that each driven output delivers, which off bits held at vss would raise
  let real_small = -real(i(vout))
  let imag_small = -imag(i(vout))
  let real_large = -real(i(vout2))
  let imag_large = -imag(i(vout2))
  echo $code 1e6 $&real_small $&imag_small >> load_small.txt
  echo $code 1e6 $&real_large $&imag_large >> load_large.txt
end
.endc
.end
