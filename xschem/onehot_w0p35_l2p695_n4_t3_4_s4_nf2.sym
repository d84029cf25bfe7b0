v {xschem version=3.4.5 file_version=1.2 made by longleaf.views.symbol from params/lpf6.toml and params/lpf6_top.toml}
G {}
K {type=primitive
format="@name @pinlist onehot_w0p35_l2p695_n4_t3_4_s4_nf2"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=inout}
T {a} -56 -24 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=v dir=inout}
T {v} -56 -4 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=g3 dir=inout}
T {g3} -56 16 0 0 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=g4 dir=inout}
T {g4} 56 -24 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=b dir=inout}
T {b} 56 -4 0 1 0.15 0.15 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {onehot_w0p35_l2p695_n4_t3_4_s4_nf2} -60 45 0 0 0.15 0.15 {}
