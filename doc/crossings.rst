Crossings
=========

The crossings are the corners that the specification's ranges allow beyond its five locked corners: fast and hot at low supply, slow at low supply with low passives, and fast and cold with high passives. Each block runs its shortest benches there once, outside CI, with ``make long``, which calls ``signoff sim signoff/ota_crossings.toml BENCH --schematic --corner CORNER``. signoff/ota_crossings.toml adds the crossings as corners to signoff/ota.toml.

OTA
---

The OTA ran on its schematic with ``make long`` and on its extracted netlist with ``signoff sim signoff/ota_crossings.toml BENCH --corner CORNER``, both at commit 52a68c7, with the supply, loop and ramp benches. Every row holds at every crossing on both netlists, so no crossing was added to signoff/ota.toml. The margin and DC gain are ranges over the four loads of the loop bench.

=============== ======= ===== ==== ======== ========= =========== ============== ============= ============
Crossing        Process vdd   Temp Passives Netlist   Supply (mA) Margin (deg)   DC gain (dB)  Startup (mV)
=============== ======= ===== ==== ======== ========= =========== ============== ============= ============
ff_hot_3v0_low  ff      3.0 V 85 C low      schematic 0.642       88.1 to 98.9   64.0 to 109.0 18.5
\                                           layout    0.644       86.1 to 96.3   64.0 to 109.0 18.2
ff_hot_3v0_high ff      3.0 V 85 C high     schematic 0.641       103.2 to 114.3 64.2 to 101.4 18.5
\                                           layout    0.643       100.9 to 111.4 64.2 to 101.3 18.2
ss_cold_low     ss      3.0 V 0 C  low      schematic 0.662       90.1 to 102.7  69.3 to 109.6 17.0
\                                           layout    0.659       87.4 to 99.1   69.3 to 109.6 17.4
ss_hot_low      ss      3.0 V 85 C low      schematic 0.659       87.0 to 98.0   65.7 to 110.0 23.8
\                                           layout    0.657       84.8 to 95.2   65.7 to 110.0 24.3
ff_cold_high    ff      3.6 V 0 C  high     schematic 0.645       107.1 to 119.5 69.1 to 101.7 10.7
\                                           layout    0.648       103.5 to 114.1 69.1 to 101.7 10.5
=============== ======= ===== ==== ======== ========= =========== ============== ============= ============

At ff_cold_high the supply bench on the schematic first settled on a state that draws 15.4 mA, and it now starts the OTA's nodes near the operating point (Sizes that the layout changed, in the ota manual).

The filter's crossings wait for the filter.
