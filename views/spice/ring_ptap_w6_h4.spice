* made by longleaf.netlist from params/primitives.toml
.subckt ring_ptap_w6_h4 b
.ends
