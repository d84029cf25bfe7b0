bank: capacitance of the 5-bit banks at every code, input held at vcm, output driven
Vdd vdd 0 {vdd}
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

* the two library sizes
Vin_small in_small 0 dc {vdd/2}
Vout_small out_small 0 dc {vdd/2} ac 1
Xsmall in_small out_small t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s1p55_b5_f15_w0p42_st
Vin_large in_large 0 dc {vdd/2}
Vout_large out_large 0 dc {vdd/2} ac 1
Xlarge in_large out_large t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s3p5_b5_f15_w1_st

* the filter's banks, integrators 1 to 6
Vin_i1 in_i1 0 dc {vdd/2}
Vout_i1 out_i1 0 dc {vdd/2} ac 1
Xi1 in_i1 out_i1 t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s1p365_b5_f15_w0p42_st
Vin_i2 in_i2 0 dc {vdd/2}
Vout_i2 out_i2 0 dc {vdd/2} ac 1
Xi2 in_i2 out_i2 t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s2p655_b5_f15_w0p75_st
Vin_i3 in_i3 0 dc {vdd/2}
Vout_i3 out_i3 0 dc {vdd/2} ac 1
Xi3 in_i3 out_i3 t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s3p64_b5_f15_w1p04_st
Vin_i4 in_i4 0 dc {vdd/2}
Vout_i4 out_i4 0 dc {vdd/2} ac 1
Xi4 in_i4 out_i4 t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s2p815_b5_f15_w0p8_st
Vin_i5 in_i5 0 dc {vdd/2}
Vout_i5 out_i5 0 dc {vdd/2} ac 1
Xi5 in_i5 out_i5 t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s2p58_b5_f15_w0p73_st
Vin_i6 in_i6 0 dc {vdd/2}
Vout_i6 out_i6 0 dc {vdd/2} ac 1
Xi6 in_i6 out_i6 t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s1p425_b5_f15_w0p42_st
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

  foreach bank small large i1 i2 i3 i4 i5 i6
    * the current that each bank passes from its driven output into its held input
    let real_in = real(i(vin_$bank))
    let imag_in = imag(i(vin_$bank))
    echo $code 1e6 $&real_in $&imag_in >> bank_{$bank}.txt

    * the current that each driven output delivers, which off bits held at vss would raise
    let real_out = -real(i(vout_$bank))
    let imag_out = -imag(i(vout_$bank))
    echo $code 1e6 $&real_out $&imag_out >> load_{$bank}.txt
  end
end
.endc
.end
