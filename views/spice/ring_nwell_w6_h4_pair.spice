* made by longleaf.netlist from params/primitives.toml
.subckt ring_nwell_w6_h4 b
.ends
.subckt ring_nwell_w6_h4_pair b
X0 b ring_nwell_w6_h4
X1 b ring_nwell_w6_h4
.ends
