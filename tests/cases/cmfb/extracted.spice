* an OTA as extraction writes it: outputs and sense in pieces joined by parasitic resistors,
* sense strings of three segments in either orientation, a feed-forward capacitor and parasitic ones from the
* outputs into the sense network, and a nulling resistor that touches no output
.subckt ota inp inn outp outn vcm bias vdd vss
X9 outp__1 x1n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X10 outn__2 x1p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
R3 outp outp__1 1.2
R4 outn outn__2 1.5
X7 n_a1 outp__1 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
X8 n_a2 n_a1 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
X14 sense n_a2 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
X12 outn n_b1 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
X13 n_b1 n_b2 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
X15 n_b2 sense__1 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
R5 sense sense__1 2.0
X16 cm sense ctail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X17 z1 x1n vss sky130_fd_pr__res_xhigh_po_0p69 l=0.75
X18 z1 outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
X19 sense outp__1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
C1 outp vss 1e-15
Cw2 n_a1 sense 1e-17
Cw3 outp n_b1 2e-17
Cw4 outp x1n 1e-15
.ends
