* two-integrator loop of R 100 kOhm and C 1 pF, Q = Rq / R = 1 and DC gain Rf / Rin = 2, worked out in tests/test_tf.py
.subckt ota inp inn outp outn vcm bias vdd vss
.ends ota
.subckt biquad inp inn outp outn vcm vdd vss
xota1 sn1 sp1 op1 on1 vcm vss vdd vss ota
xota2 sn2 sp2 outp outn vcm vss vdd vss ota
c1p sp1 op1 1p
c1n sn1 on1 1p
c2p sp2 outp 1p
c2n sn2 outn 1p
rinp inn sp1 50k
rinn inp sn1 50k
rqp op1 sp1 100k
rqn on1 sn1 100k
rfp outp sp1 100k
rfn outn sn1 100k
r2p on1 sp2 100k
r2n op1 sn2 100k
.ends biquad
