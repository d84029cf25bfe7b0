Crossings
=========

The crossings are the corners that the specification's ranges allow beyond its five locked corners: fast and hot at low supply, slow at low supply with low passives, and fast and cold with high passives. Each block runs its shortest benches there once, outside CI, with ``make long``, which calls ``signoff sim signoff/ota_crossings.toml BENCH --schematic --corner CORNER``. signoff/ota_crossings.toml adds the crossings as corners to signoff/ota.toml.

OTA
---

The OTA ran on its schematic at commit c7c47c8, with the supply, loop and ramp benches. Every row holds at every crossing, so no crossing was added to signoff/ota.toml. The margin and DC gain are ranges over the four loads of the loop bench.

=============== ======= ===== ==== ======== =========== ============== ============= ============
Crossing        Process vdd   Temp Passives Supply (mA) Margin (deg)   DC gain (dB)  Startup (mV)
=============== ======= ===== ==== ======== =========== ============== ============= ============
ff_hot_3v0_low  ff      3.0 V 85 C low      0.642       88.7 to 99.5   64.0 to 109.1 18.5
ff_hot_3v0_high ff      3.0 V 85 C high     0.641       103.7 to 115.0 64.2 to 101.4 18.5
ss_cold_low     ss      3.0 V 0 C  low      0.662       90.9 to 103.6  69.3 to 109.6 16.2
ss_hot_low      ss      3.0 V 85 C low      0.659       87.6 to 98.6   65.7 to 110.0 22.7
ff_cold_high    ff      3.6 V 0 C  high     0.645       107.5 to 120.3 69.1 to 101.7 10.8
=============== ======= ===== ==== ======== =========== ============== ============= ============

The filter's crossings wait for the filter.
