ota
===

ota is the fully differential two-stage Miller OTA with common-mode feedback from which each integrator of lpf6 is built. It is not drawn yet. Its sizes will come from the synthesis module and its rows are those of signoff/ota.limits.toml.

Requirements
------------

The OTA must start from every state that a supply ramp can leave. A start-up path pulls the first-stage outputs down while the output common mode is low, so that the NMOS pairs and the PMOS second stages turn on when every filter output begins at vss. The path must be off in normal operation.

A testbench ramps vdd from zero state at every corner, without rshunt, and requires every filter output to settle at vcm. It is a binding row of the project's own configuration.
