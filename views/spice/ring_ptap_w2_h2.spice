* made by longleaf.netlist from params/primitives.toml
.subckt ring_ptap_w2_h2 b
.ends
