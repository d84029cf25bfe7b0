ota
===

ota is the fully differential two-stage Miller OTA with common-mode feedback from which each integrator of lpf6 is built. Its schematic is xschem/ota.sch on the kit's symbols, its sizes are in params/ota.toml, and longleaf.blocks.ota draws its layout, build/gds/ota.gds, from the same sizes. signoff/ota.toml runs every bench on the netlist that signoff extracts from the layout.

Design
------

An nfet_g5v0d10v5 pair (M1, M2) with pfet loads (M3, M4) drives a pfet common-source second stage (M5, M6) into nfet current sinks (M7, M8). Each side is compensated by a Miller capacitor (C1 with C1U, C2 with C2U) in series with a res_xhigh_po nulling resistor (RZ1, RZ2). The nulling resistor is larger than 1/gm of the second stage, so its zero lies in the left half plane near the unity-gain frequency and adds phase there. The 10 uA bias current flows into the port bias, through the diode MB0, which sets the tail (MT), the second-stage sinks and the CMFB's tail (MCT).

Two res_xhigh_po strings (RS1, RS2) sense the output common mode. The CMFB pair (M9, M10) compares it with vcm, and its diode loads (M11, M12) carry the difference. M11's gate drives the first-stage loads, so a rising output common mode turns the loads on harder, lifts the first-stage outputs and turns the second stage down. The feed-forward capacitors CF1 and CF2 bridge the sense strings, so that the sense node follows the outputs at high frequency, where the wiring on that node would otherwise add a pole to the common-mode loop.

The start-up path (MK1 to MK6) pulls the first-stage outputs down while the output common mode is low. The node kick is pulled up by a 2.4 uA copy of the bias and pulled down by MK4, whose gate is the sensed common mode. While the outputs sit below an nfet threshold, kick is high and MK5 and MK6 pull the first-stage outputs down, so the second stage turns on. In normal operation MK4 holds kick at 12 mV and the path draws 4.8 uA at tt.

========== ====================== ============= ======= =============
Device     Kind                   W / L (um)    Fingers Current at tt
========== ====================== ============= ======= =============
M1, M2     nfet                   20 / 1        4       49 uA each
M3, M4     pfet                   10 / 1        2       49 uA each
M5, M6     pfet                   50 / 0.5      5       251 uA each
M7, M8     nfet                   100 / 2       10      251 uA each
MT         nfet                   40 / 2        4       98 uA
MB0        nfet                   4 / 2         1       10 uA
MCT        nfet                   16 / 2        2       39 uA
M9, M10    nfet                   16 / 1        2       20 uA each
M11, M12   pfet                   4 / 1         1       20 uA each
C1, C2     cap_mim_m3_1           18 / 7.04
C1U, C2U   cap_mim_m3_2           18 / 7.04
RZ1, RZ2   res_xhigh_po_0p69      L 0.75        1
RS1, RS2   res_xhigh_po_0p35      L 5           8
CF1, CF2   cap_mim_m3_1           3 / 3
MK1, MK3   pfet                   1 / 4         1       2.4 uA each
MK2        nfet                   1 / 2         1       2.4 uA
MK4        nfet                   2 / 1         1       2.4 uA
MK5, MK6   nfet                   2 / 1         1       off
========== ====================== ============= ======= =============

The currents come from the operating point of the supply bench at tt on the schematic. The fingers of a resistor are its segments in series. The schematic also holds the dummies that the layout draws, each with all its terminals on vss: MD1 (four fingers of 5 um at L 1 um, the input pair's end units), RDS_0 and RDS_1 at the ends of the sense string, and RDZ1_0 to RDZ2_1 beside the nulling resistors.

Sizes that the layout changed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The nulling resistors were res_xhigh_po_0p35 at L 0.35 um, under the least body length of 0.5 um that the kit's device generator and longleaf.cells.resarray draw. res_xhigh_po_0p69 at L 0.75 um has the same resistance, about 2.6 kOhm with the model's end resistance, and is drawable. On the schematic it moved the loop's margins by at most 0.15 degree at every corner.

Each sense resistor, one res_xhigh_po_0p35 of L 40 um before, is eight segments of L 5 um in series, and the two strings are one array with sense between them. The segments' end resistance adds 4.1 kOhm to the 228 kOhm of each string. The res_xhigh_po body falls with the voltage across it by a term in the square of that voltage over L squared, so the short segments let the mc bench's operating point settle on a sense node near 316 V in one sample out of 30. The bench now starts the OTA's inner nodes near the operating point at tt (.nodeset of sense, tail, cm, x1n and x1p). The supply bench does the same, because at the crossing ff_cold_high its operating point on the schematic settled with both first-stage outputs at 0.33 V, drawing 15.4 mA. Whether that state holds in a transient was not settled, since a run from it did not finish within 300 s. The ramp bench, which starts from zero state, reaches the normal operating point there.

The CMFB pair is drawn in two fingers, so that its common source reaches the channel clear of the gate pad.

Each Miller capacitor, one cap_mim_m3_1 of 16 by 16 um before, is a cap_mim_m3_1 of 18 by 7.04 um under a cap_mim_m3_2 of the same size, 0.52 pF at tt as before. The stack fits over the second-stage sink of its own output.

CF1 and CF2 are new. Without them the common-mode loop's margin is 48.5 to 56.3 degrees on the schematic and 40.8 to 47.2 degrees after extraction, with CF1 and CF2 taken out of the netlists of the run below. The extraction puts about 12 fF of wiring on the sense node, which with the two strings in parallel makes a pole near 115 MHz. The cmfb bench on the extracted netlist at ff_cold gave 49.5 degrees with feed-forward capacitors of 5 fF, 56.2 with 10 fF and 65.2 with 20 fF, and a 3 by 3 um unit gives about 20 fF.

Ports
-----

====== ========= =============================================================
Port   Direction Description
====== ========= =============================================================
inp    input     non-inverting input, met2 at the left end of the channel
inn    input     inverting input, met2 at the right end
outp   output    output of the side of M5, met2 at the left end
outn   output    output of the side of M6, met2 at the right end
vcm    input     common-mode reference for the CMFB, met2 at the right end
bias   inout     10 uA into the diode MB0, met2 at the left end
vdd    inout     supply, the met1 rail over the top row
vss    inout     ground, the met1 strip under the bottom row
====== ========= =============================================================

Benches
-------

====== =============================== =====================================================================================================================================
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

The common-mode loop closes inside the OTA, between its outputs and its sense resistors, so no probe at the ports can break it. The cmfb bench therefore reads the netlist that signoff simulates, moves everything that joins an output to the sense network onto a new port, and puts Tian's probe between each output and its sense port, injected in common mode, on the loads of the loop bench. It follows each string from an output through joints that hold nothing but two segments to the one node that both strings reach. The first segment of each string moves, and so does every capacitor from the output to a joint or to that node, the feed-forward capacitor and the extracted coupling alike, so that the probe breaks the whole loop. A net split into pieces (outp, outp__1) or joined by parasitic resistors counts as one net, and a string that cannot be traced stops the bench with an error that names what is missing (tests/cases/cmfb/extracted.spice). Each margin is taken into one turn, because the unwrapped phase can start a whole turn away.

The probe's loop gain at 20 MHz was compared in tests/test_ota.py with the OTA's open-loop gain on the same load times the network's feedback factor, each simulated apart. At commit edd47c1 the two were 6.25 at -82.2 degrees and 6.39 at -81.8 degrees. The common-mode probe is compared there in the same way with the loop broken at the sense ports, which are held at the outputs' operating point through 1 GH and driven together through 1 F, on the schematic at tt. The two were 0.787 at -114.6 degrees and 0.788 at -114.6 degrees. The margin itself is compared on the load i6code31, whose margin is least at tt, with the loop broken the same way and swept from 1 MHz to 3 GHz. The cmfb bench's deck gave 68.89 degrees at 16.34 MHz and the broken loop 68.86 degrees at 16.34 MHz on the schematic at commit 0fff731.

Layout
------

longleaf.blocks.ota places the primitives in two rows about the vertical centre line and joins them through one routing channel between the rows. Every part of the right half is the mirror image of its twin on the left: M3 and M4, M5 and M6, M7 and M8, M11 and M12, RZ1 and RZ2, and the two Miller capacitors and feed-forward capacitors. The positions follow from the parts' sizes, so a new size in params/ota.toml gives a new layout.

The bottom row holds the nfets with their pins facing up. The input pair stands on the centre line inside its p-tap ring (longleaf.cells.pair, interdigitated with one dummy unit at each end), where its two sides share one centroid. The CMFB pair M9 and M10 stands beside it, then MK4 and MK5 on the left and MB0 and MK6 on the right, and the sinks M7 and M8 at the ends. The body strips of every cell and the ring's bottom side lie on one line and form the vss strip. Each Miller capacitor is stacked over its own sink, whose drain is the capacitor's bottom net, with its capm capm.11 below the sink's gate pin. Its met3 plate and the met5 over its capm2 are the output, and the met4 between them rises on met4 across the channel to the nulling resistor's pad.

The top row holds the pfets under one n-well, flipped so that their pins face down, and their body strips form the vdd rail. The sense string stands on the centre line with the feed-forward capacitors over it, capm.11 above its pads, their top plates joined on met4 above the string's middle. The loads and second stage follow outwards (MK1, M11, M3, M5 on the left and MK3, M12, M4, M6 on the right), then the nulling resistors beside the second stage they compensate, and at the ends the flipped nfets MT on the left and MCT and MK2 on the right, whose body strips reach vss through the channel.

The channel holds one met2 track for each of its 16 nets, and every pin reaches its track by a met3 stub (longleaf.blocks.route). Two tracks are left empty where a stub from above and one from below could not move apart. The channel is 9.64 um high, about 29 % of the area. The sizes below are those built at commit a3deeff.

================================ =========================== ============
Part                             Size (um)                   Area (um2)
================================ =========================== ============
ota                              91.03 x 32.89               2994.0
M7 or M8 with its capacitor      23.56 x 11.54               271.9
input pair in its ring           21.43 x 10.705              229.4
sense string with CF1, CF2       16.36 x 11.06               180.9
MT                               9.82 x 11.54                113.3
M5 or M6                         4.90 x 11.69                57.3
================================ =========================== ============

The plan's budget is 3,000 um2 for each OTA, and the drawn OTA takes 2994.0 um2. The first floorplan, with 16 um Miller capacitors beside the top row, took 4289 um2. Stacking each capacitor over its sink and moving MT, MCT and MK2 into the top row's ends brought it under the budget. The channel, the gaps of 0.7 um between nfet cells (hvi.2a and hvntm.2) and of 1 um around rings, and the corners that the shorter cells leave take the rest.

Results
-------

signoff run signoff/ota.toml at commit 307dbb8 on the extracted netlist (layout), and signoff sim --schematic of each bench at commit 52a68c7 and of the cmfb bench at 307dbb8 (schematic), at the five corners of the specification. Each loop and cmfb figure is the range over the four loads of the loop bench.

================================ ========= ============= ============== ============== ============= ============= ============
Row                              Netlist   tt            ss_cold        ss_hot         ff_cold       ff_hot        Limit
================================ ========= ============= ============== ============== ============= ============= ============
supply_current (mA)              schematic 0.654         0.661          0.659          0.645         0.645         at most 0.70
\                                layout    0.654         0.659          0.656          0.648         0.647
phase_margin_floor (deg)         schematic 98.1 to 110.6 106.2 to 119.6 102.1 to 113.2 91.7 to 104.5 88.5 to 99.5  at least 45
\                                layout    95.3 to 107.0 102.6 to 114.5 99.5 to 110.0  89.1 to 101.0 86.5 to 96.9
dc_gain, stretch (dB)            schematic 68.2 to 105.7 69.5 to 101.9  65.8 to 102.3  68.9 to 109.4 65.2 to 109.9 at least 60
\                                layout    68.2 to 105.7 69.5 to 101.9  65.9 to 102.3  68.9 to 109.3 65.1 to 109.8
unity_gain, stretch (MHz)        schematic 133 to 162    158 to 223     102 to 118     151 to 186    112 to 131
\                                layout    123 to 153    145 to 205     95 to 112      139 to 175    104 to 124
cmfb_phase_margin, stretch (deg) schematic 73.5 to 76.5  77.4 to 80.0   73.6 to 75.9   68.8 to 72.3  67.4 to 70.7
\                                layout    67.5 to 70.0  70.8 to 73.0   66.9 to 68.7   62.7 to 65.8  61.0 to 64.0
noise, stretch (nV/rtHz)         schematic 22.0          20.8           24.0           21.0          24.2
\                                layout    22.0          20.8           24.0           21.0          24.2
psrr, stretch (dB)               schematic 76.0          77.9           75.7           76.0          73.7
\                                layout    77.2          79.3           76.4           77.1          74.2
startup (mV)                     schematic 12.2          17.0           23.8           10.7          14.2          at most 50
\                                layout    12.2          17.4           24.3           10.5          13.9
================================ ========= ============= ============== ============== ============= ============= ============

Every binding row holds after extraction at every corner. The lowest DC gain belongs to bank 6, whose feedback leg loads the output. The wiring lowers the unity-gain frequency by 5 to 9 % and the differential margin by 2 to 5 degrees. At ss_hot the unity-gain frequency falls to 95 MHz after extraction, under the 100 MHz that the plan starts from at ss_cold, where it is 145 MHz. The startup figure is the output common-mode error once the ramp has settled. At tt the noise falls from 22 nV/rtHz at 1 MHz to a floor of 11.5 to 12.7 nV/rtHz above 10 MHz, 1.4 times the thermal noise of the pair and its loads alone, which points to flicker noise at 1 MHz.

The mismatch rows run 30 samples at tt with signoff's fixed seeds. On the schematic the offset is 3.68 mV (one standard deviation), and the output common-mode error misses its stretch row of 20 mV. The worst sample is 38.5 mV, and 8 of the 30 lie above 20 mV. After extraction the offset is 3.66 mV and the worst error 26.8 mV, with 4 of the 30 above 20 mV. The extracted netlist holds each finger as a device of its own, so its samples draw other mismatch than the schematic's, and the two sets are not the same 30 OTAs. Without mismatch the error is 12.2 mV at tt on both netlists (signoff sim mc --samples 0), likely because M3 and M11 mirror at unequal drain voltages, and the threshold mismatch of the CMFB pair (4 um by 1 um) adds to it. A CMFB pair of 16 um halved the systematic part but cut the common-mode margin to 21 degrees, with the earlier sizes and before CF1 and CF2, so the pair was kept. ``make long`` at commit 52a68c7 runs 60 samples on the schematic. The offset is 3.81 mV, and the worst common-mode error 43.5 mV, with 18 of the 60 above 20 mV. Its loop bench at 500 points a decade (benches/ota_loop_fine.sp) gives margins within 0.02 degree of those at 50 points at every corner. The crossings are in doc/crossings.rst.

CMFB pair widened
~~~~~~~~~~~~~~~~~

The table above holds a CMFB pair of 4 um. In the filter the output common mode then stood 10.8 to 24.2 mV above vcm at rest, over the 10 mV that the filter's trim_step row allows 2 us after a code step (the lpf6 manual, Time-domain figures). The pair was widened to 16 um in two fingers of 8 um, which the bottom row holds in the same width, so the OTA keeps its 2,976 um2. ``signoff run signoff/ota.toml`` at commit c672074, on the extracted netlist:

================================ ============= ============== ============= ============= ============
Row                              tt            ss_cold        ss_hot        ff_cold       ff_hot
================================ ============= ============== ============= ============= ============
phase_margin_floor (deg)         95.5 to 107.2 102.7 to 114.6 99.7 to 110.3 89.2 to 101.1 86.5 to 97.1
cmfb_phase_margin, stretch (deg) 59.8 to 63.3  67.2 to 70.6   62.0 to 65.0  52.9 to 56.8  49.5 to 53.3
psrr, stretch (dB)               87.3          87.9           86.4          87.1          84.9
startup (mV)                     4.5           2.9            3.3           4.8           6.4
================================ ============= ============== ============= ============= ============

The output common-mode error at rest falls from 12.2 mV to 4.5 mV at tt, and over the 30 mismatch samples the worst error is 19.5 mV, inside the stretch row of 20 mV, with an offset of 4.16 mV. The common-mode loop's margin falls by 7 to 12 degrees, to 49.5 degrees at ff_hot, because the pair's larger transconductance raises the loop's crossover. The supply current, DC gain, unity-gain frequency and noise move by under 1 %.

Requirements
------------

The OTA must start from every state that a supply ramp can leave. A start-up path pulls the first-stage outputs down while the output common mode is low, so that the NMOS pairs and the PMOS second stages turn on when every filter output begins at vss. The path must be off in normal operation.

A testbench ramps vdd from zero state at every corner, without rshunt, and requires every filter output to settle at vcm. It is a binding row of the project's own configuration.

Planted faults
--------------

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each is a [[fault]] of signoff/ota.toml. The predictions below were written before the faults were run.

======================== ================================================ ==================== ================
Fault                    Change, in schematic and layout alike            Must fail            Predicted
======================== ================================================ ==================== ================
guard_ring               the input pair's ring loses its tap and contacts ``make check-guard``   caught
second_stage_half_margin M7 and M8 halved to 50 um in 5 fingers           phase_margin_floor   not caught
miller_tenth_margin      C1, C1U, C2 and C2U cut to 3.6 by 3.52 um        phase_margin_floor   caught at ff_hot
startup_removed          MK1 to MK6 removed                               startup              not caught
======================== ================================================ ==================== ================

guard_ring keeps the ring's met1, which carries vss across the pair. The pair's body still reaches vss through the tap strips under its rows and through the substrate, so the faulty layout passes DRC and LVS (signoff run --only drc,lvs on a patched copy at commit 0fff731). Its extraction holds the same devices and nets, and 26 of the 204 wiring capacitances move by at most 1.0 %. LVS therefore holds a ring's connection, not its presence. The guard-ring rule (``make check-guard``, longleaf.rules.guard_ring) finds the input pair by its devices, two nfets or two pfets of one size on a common source that holds no tap, each gate on a labelled net of its own. It then asks for a closed ring of tap of the pair's body type whose hole holds both sides and, besides them, only devices whose gates are tied to a tapped net (the dummies). It judges the flattened shapes, so a flattened copy gets the same answer. It is predicted to print "no guard ring around the input pair" for ota and to pass every pair primitive.

The two margin faults were predicted in two ways. The synthesis module's half circuit (doc/lpf6_synthesis.rst, Faults) gives a least margin of 63.4 degrees with the sinks halved and 18.1 degrees with a tenth of the Miller capacitor, against 70.2 for the design. The second prediction starts from this OTA's measured figures. doc/fault_margins.py takes gm and gds of M1, M5 and M7 from the operating point of the loop bench's load i6code31 at ff_hot on the schematic, where the margin is least (88.5 degrees at 113 MHz). A three-node model of the two stages (the first-stage output, the node between RZ and the Miller capacitor, and the output) is fitted to those two figures by its feedback factor and load capacitance. The fit needs a feedback factor of 1.05, so the model is a lumped stand-in for the integrator and not its network. With the sinks halved, gds of M5 and M7 halves and gm of M5 follows the current to a power between 0.5 and 1, and the margin falls to between 61 and 76 degrees (72.5 at 0.6, which a gm/Id of 6 suggests). With a tenth of the Miller capacitor it falls to 20 degrees at about 300 MHz. second_stage_half_margin is therefore predicted to stay above 45 degrees at every corner, a listed miss, and miller_tenth_margin to fail at ff_hot, where the design's own margin is least. Cutting each plate to 3.6 by 3.52 um leaves a tenth of the area but more than a tenth of the edge, so the faulty capacitor is slightly above a tenth.

signoff run signoff/ota.toml at commit d105aa9 ran the faults on their extracted netlists at the five corners. The figures are the least margin over the four loads at each corner, in degrees.

======================== ====== ======= ====== ======= ====== =======================================
Fault                    tt     ss_cold ss_hot ff_cold ff_hot Result
======================== ====== ======= ====== ======= ====== =======================================
none (the design)        95.3   102.6   99.5   89.1    86.5
second_stage_half_margin 84.4   92.6    89.1   77.9    75.8   not caught, 96 MHz at ff_hot
miller_tenth_margin      21.2   24.0    24.5   18.6    19.5   caught at every corner, 304 MHz at ff_hot
======================== ====== ======= ====== ======= ====== =======================================

Both margin faults landed near the prediction from the measured figures, 75.8 against 72.5 degrees and 19.5 against 20 degrees at ff_hot. The halved second stage keeps a margin 31 degrees above the floor, so second_stage_half_margin stands in signoff/pending as ota:faults:second_stage_half_margin. ``make check-guard`` on the guard_ring copy printed "FAIL ota: no guard ring around the input pair on gates inp/inn, no p-tap ring encloses it" and passed every pair primitive.

startup_removed takes MK1 to MK6 out of the schematic, out of params/ota.toml and out of the floorplan, so that the extracted netlist loses them too. The plan expected it to fail at ss_cold, and it was run before any prediction of this design was written here. It passes the ramp at every corner after extraction, at the same figures as the design with the path, from 10.5 mV at ff_cold to 24.3 mV at ss_hot. The CMFB's diode M11 carries no current while the sensed common mode is below vcm, so the first-stage loads are off during the ramp. Nothing then pulls the first-stage outputs up, and the second stage turns on as soon as vdd passes its threshold. The fault therefore stands in signoff/pending as ota:faults:startup_removed. The start-up path is kept, because a state with the loads on and the pairs off would latch.
