lpf6
====

lpf6 is the fully differential 6th-order Butterworth active-RC low-pass filter with 3 MHz and 4 MHz modes and a 5-bit capacitor trim. It is not drawn yet. Its rows are those of signoff/lpf6.limits.toml.

Requirements
------------

Each capacitor bit has its bottom plate, which carries the larger parasitic to the substrate, on the OTA output. Its switched plate goes to the OTA input when the bit is on, and through the bit's off switch to its own OTA output when the bit is off. An off capacitor is then shorted and holds no charge, and a code step moves no common-mode charge onto the virtual ground. No bank plate is tied to vcm or vss. The vcm port drives only gates and carries no signal current, so a resistive divider of up to 50 kOhm can set it.

A testbench steps the input common mode at code 0 with vcm fed through a 50 kOhm source, and requires the outputs to settle without ringing. A second testbench steps the trim code from 15 to 16, from 16 to 15 and from 7 to 8 in both modes at every corner.
