ota
===

ota is the fully differential two-stage Miller OTA with common-mode feedback from which each integrator of lpf6 is built. Its schematic is xschem/ota.sch on the kit's symbols, and its sizes are in params/ota.toml. It is not laid out yet, so signoff/ota.toml holds every row to the schematic (views/spice/ota.spice, written by ``make`` from the schematic).

Design
------

An nfet_g5v0d10v5 pair (M1, M2) with pfet loads (M3, M4) drives a pfet common-source second stage (M5, M6) into nfet current sinks (M7, M8). Each side is compensated by a cap_mim_m3_1 Miller capacitor (C1, C2) in series with a res_xhigh_po nulling resistor (RZ1, RZ2). The nulling resistor is larger than 1/gm of the second stage, so its zero lies in the left half plane near the unity-gain frequency and adds phase there. The 10 uA bias current flows into the port bias, through the diode MB0, which sets the tail (MT), the second-stage sinks and the CMFB's tail (MCT).

Two res_xhigh_po resistors (RS1, RS2) sense the output common mode. The CMFB pair (M9, M10) compares it with vcm, and its diode loads (M11, M12) carry the difference. M11's gate drives the first-stage loads, so a rising output common mode turns the loads on harder, lifts the first-stage outputs and turns the second stage down.

The start-up path (MK1 to MK6) pulls the first-stage outputs down while the output common mode is low. The node kick is pulled up by a 2.4 uA copy of the bias and pulled down by MK4, whose gate is the sensed common mode. While the outputs sit below an nfet threshold, kick is high and MK5 and MK6 pull the first-stage outputs down, so the second stage turns on. In normal operation MK4 holds kick at 12 mV and the path draws 4.8 uA at tt.

======== ================= ========== ======= =============
Device   Kind              W / L (um) Fingers Current at tt
======== ================= ========== ======= =============
M1, M2   nfet              20 / 1     4       49 uA each
M3, M4   pfet              10 / 1     2       49 uA each
M5, M6   pfet              50 / 0.5   5       251 uA each
M7, M8   nfet              100 / 2    10      251 uA each
MT       nfet              40 / 2     4       98 uA
MB0      nfet              4 / 2      1       10 uA
MCT      nfet              16 / 2     2       39 uA
M9, M10  nfet              4 / 1      1       20 uA each
M11, M12 pfet              4 / 1      1       20 uA each
C1, C2   cap_mim_m3_1      16 / 16
RZ1, RZ2 res_xhigh_po_0p35 L 0.35
RS1, RS2 res_xhigh_po_0p35 L 40
MK1, MK3 pfet              1 / 4      1       2.4 uA each
MK2      nfet              1 / 2      1       2.4 uA
MK4      nfet              2 / 1      1       2.4 uA
MK5, MK6 nfet              2 / 1      1       off
======== ================= ========== ======= =============

The currents come from the operating point of the supply bench at tt on the schematic.

Ports
-----

========== ========= =============================== =====================================================================================================================================
Bench  Deck or command                 Figures
====== =============================== =====================================================================================================================================
supply benches/ota_supply.sp           idd_ma, the current of vdd with iref, at the operating point
loop   benches/ota_loop.sp             pm_deg, ugf_mhz and dc_gain_db of the differential loop by Tian's probe at both outputs, for each of four loads
cmfb   python -m longleaf.measure.cmfb pm_deg of the common-mode loop for the same four loads
ramp   benches/ota_ramp.sp             startup_mv, the worse output's distance from vcm 20 us after vdd rises from zero in 10 us, bank 6 with its feedback leg, no rshunt
noise  benches/ota_noise.sp            vn_1m_nv, the differential input noise at 1 MHz, open loop on the load of bank 3 at code 31, held at its operating point through 1 GH
psrr   benches/ota_psrr.sp             psrr_1m_db, vdd to the differential output at 1 MHz in the integrator of bank 3 at code 31, whose n half has a 1 % larger bank
mc     benches/ota_mc.sp               offset_mv and cm_error_mv of one mismatch sample, the OTA a follower through the feedback leg of bank 6
====== =============================== =====================================================================================================================================

The common-mode loop closes inside the OTA, between its outputs and its sense resistors, so no probe at the ports can break it. The cmfb bench therefore reads the netlist that signoff simulates, moves the two sense resistors from the outputs onto two new ports, and puts Tian's probe between each output and its sense port, injected in common mode, on the loads of the loop bench. Each margin is taken into one turn, because the unwrapped phase can start a whole turn away.

The probe's loop gain at 20 MHz was compared in tests/test_ota.py with the OTA's open-loop gain on the same load times the network's feedback factor, each simulated apart. At commit edd47c1 the two were 6.25 at -82.2 degrees and 6.39 at -81.8 degrees.

Results
-------

signoff run signoff/ota.toml at commit eab671d, on the schematic, at the five corners of the specification. Each loop and cmfb figure is the range over the four loads of the loop bench.

================================ ============= ============== ============== ============= ============= ============
Row                              tt            ss_cold        ss_hot         ff_cold       ff_hot        Limit
================================ ============= ============== ============== ============= ============= ============
supply_current (mA)              0.654         0.661          0.659          0.645         0.645         at most 0.70
phase_margin_floor (deg)         98.7 to 111.5 106.7 to 120.5 102.5 to 113.8 92.4 to 105.4 89.1 to 100.2 at least 45
dc_gain, stretch (dB)            68.2 to 105.7 69.5 to 101.9  65.9 to 102.3  68.9 to 109.4 65.2 to 109.9 at least 60
unity_gain, stretch (MHz)        134 to 163    161 to 230     103 to 120     151 to 186    112 to 131
cmfb_phase_margin, stretch (deg) 53.8 to 57.4  52.7 to 55.7   54.5 to 57.2   50.1 to 54.2  53.6 to 57.5
noise, stretch (nV/rtHz)         22.0          20.8           24.0           21.0          24.2
psrr, stretch (dB)               76.0          78.0           75.8           75.8          73.5
startup (mV)                     12.1          16.2           22.7           10.8          14.4          at most 50
================================ ============= ============== ============== ============= ============= ============

The lowest DC gain belongs to bank 6, whose feedback leg loads the output. The startup figure is the output common-mode error once the ramp has settled. At tt the noise falls from 22 nV/rtHz at 1 MHz to a floor of 11.5 to 12.7 nV/rtHz above 10 MHz, 1.4 times the thermal noise of the pair and its loads alone, which points to flicker noise at 1 MHz.

The mismatch rows run 30 samples at tt with signoff's fixed seeds. The offset is 3.68 mV (one standard deviation). The output common-mode error misses its stretch row of 20 mV: the worst sample is 36.6 mV, and 5 of the 30 lie above 20 mV. Without mismatch the error is already 12.8 mV at tt, likely because M3 and M11 mirror at unequal drain voltages, and the threshold mismatch of the CMFB pair (4 um by 1 um) adds to it. A pair of 16 um halved the systematic part but cut the common-mode margin to 21 degrees, so the pair was kept. ``make long`` runs 60 samples: the offset is 3.81 mV, and the worst common-mode error 37.3 mV, with 9 of the 60 above 20 mV. It also runs the loop bench at 500 points a decade (benches/ota_loop_fine.sp), whose margins lie within 0.01 degree of those at 50 points at every corner and crossing. The crossings are in doc/crossings.rst.

Requirements
------------

The OTA must start from every state that a supply ramp can leave. A start-up path pulls the first-stage outputs down while the output common mode is low, so that the NMOS pairs and the PMOS second stages turn on when every filter output begins at vss. The path must be off in normal operation.

A testbench ramps vdd from zero state at every corner, without rshunt, and requires every filter output to settle at vcm. It is a binding row of the project's own configuration.

Planted fault
-------------

startup_removed (tests/faults/startup_removed.patch) takes MK1 to MK6 out of the schematic. The plan expected it to fail at ss_cold, and it was run before any prediction of this design was written here. It passes the ramp at every corner, within 23 mV, at the same settled figures as the design with the path. The CMFB's diode M11 carries no current while the sensed common mode is below vcm, so the first-stage loads are off during the ramp. Nothing then pulls the first-stage outputs up, and the second stage turns on as soon as vdd passes its threshold. The fault therefore stands in signoff/pending as ota:faults:startup_removed. The start-up path is kept, because a state with the loads on and the pairs off would latch.
