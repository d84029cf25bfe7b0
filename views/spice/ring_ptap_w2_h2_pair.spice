* made by longleaf.netlist from params/primitives.toml
.subckt ring_ptap_w2_h2 b
.ends
.subckt ring_ptap_w2_h2_pair b
X0 b ring_ptap_w2_h2
X1 b ring_ptap_w2_h2
.ends
