lpf6
====

lpf6 is the fully differential 6th-order Butterworth active-RC low-pass filter with 3 MHz and 4 MHz modes and a 5-bit capacitor trim. It is not drawn yet. Its rows are those of signoff/lpf6.limits.toml.

Requirements
------------

The plate of a capacitor bit that is off is tied to vss, never to vcm. The vcm port then drives only gates and carries no signal current, so a resistive divider can set it.

A testbench steps the input common mode at code 0 with vcm fed through a 50 kOhm source, and requires the outputs to settle without ringing.
