bank: two 5-bit banks, each driven at its output
Xone in_one out_one t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s1p85_b5_f15_w0p5_st
Xtwo in_two out_two t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank_s2p35_b5_f15_w0p7_st
.end
