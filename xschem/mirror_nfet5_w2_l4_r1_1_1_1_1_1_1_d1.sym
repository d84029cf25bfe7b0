v {xschem version=3.4.5 file_version=1.2 made by longleaf.views.symbol from params/lpf6.toml and params/lpf6_top.toml}
G {}
K {type=primitive
format="@name @pinlist mirror_nfet5_w2_l4_r1_1_1_1_1_1_1_d1"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=inout}
T {in} -56 -44 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=o1 dir=inout}
T {o1} -56 -24 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=o2 dir=inout}
T {o2} -56 -4 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=o3 dir=inout}
T {o3} -56 16 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=o4 dir=inout}
T {o4} -56 36 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=o5 dir=inout}
T {o5} 56 -44 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=o6 dir=inout}
T {o6} 56 -24 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=s dir=inout}
T {s} 56 -4 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=b dir=inout}
T {b} 56 16 0 1 0.15 0.15 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {mirror_nfet5_w2_l4_r1_1_1_1_1_1_1_d1} -60 65 0 0 0.15 0.15 {}
