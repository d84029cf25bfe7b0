v {xschem version=3.4.5 file_version=1.2 made by longleaf.views.symbol from params/lpf6.toml and params/lpf6_top.toml}
G {}
K {type=primitive
format="@name @pinlist capbank_s2p58_b5_f15_w0p73_st"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=in dir=inout}
T {in} -56 -64 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=out dir=inout}
T {out} -56 -44 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t0 dir=inout}
T {t0} -56 -24 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=t1 dir=inout}
T {t1} -56 -4 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t2 dir=inout}
T {t2} -56 16 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t3 dir=inout}
T {t3} -56 36 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t4 dir=inout}
T {t4} -56 56 0 0 0.15 0.15 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=tb0 dir=inout}
T {tb0} 56 -64 0 1 0.15 0.15 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=tb1 dir=inout}
T {tb1} 56 -44 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=tb2 dir=inout}
T {tb2} 56 -24 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=tb3 dir=inout}
T {tb3} 56 -4 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=tb4 dir=inout}
T {tb4} 56 16 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
T {vdd} 56 36 0 1 0.15 0.15 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=b dir=inout}
T {b} 56 56 0 1 0.15 0.15 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
T {capbank_s2p58_b5_f15_w0p73_st} -60 85 0 0 0.15 0.15 {}
