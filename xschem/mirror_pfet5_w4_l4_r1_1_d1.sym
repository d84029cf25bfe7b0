v {xschem version=3.4.5 file_version=1.2 made by longleaf.views.symbol from params/lpf6.toml and params/lpf6_top.toml}
G {}
K {type=primitive
format="@name @pinlist mirror_pfet5_w4_l4_r1_1_d1"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in dir=inout}
T {in} -56 -14 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=o1 dir=inout}
T {o1} -56 6 0 0 0.15 0.15 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=s dir=inout}
T {s} 56 -14 0 1 0.15 0.15 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=b dir=inout}
T {b} 56 6 0 1 0.15 0.15 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
T {mirror_pfet5_w4_l4_r1_1_d1} -60 35 0 0 0.15 0.15 {}
