set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
# the top schematic is written as a .subckt of its own ports
set top_is_subckt 1
set spiceprefix 1
# device lines without the symbols' area expressions, which signoff's hspice-compatible run scales wrongly
set lvs_netlist 1
