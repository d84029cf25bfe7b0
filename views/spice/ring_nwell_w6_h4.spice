* made by longleaf.netlist from params/primitives.toml
.subckt ring_nwell_w6_h4 b
.ends
