lpf6
====

lpf6 is the fully differential 6th-order Butterworth active-RC low-pass filter with 3 MHz and 4 MHz modes and a 5-bit capacitor trim. It is laid out from its primitives, clean in DRC and LVS, and its rows are judged on its extracted netlist. Its rows are those of signoff/lpf6.limits.toml, and its values come from the synthesis module.

Top level
---------

The schematic xschem/lpf6.sch is written by ``python -m longleaf.blocks.lpf6`` from params/lpf6.toml and params/lpf6_top.toml. Each integrator is one OTA with a bank from each output back to its inverting input, which is the summing node of that half. Every leg is a one-hot resistor from a source to a summing node, and a leg of weight two is two resistors in parallel. A leg crossed in the synthesis comes from the other half. The sixth OTA drives the outputs.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - inp, inn
     - input
     - differential input, common mode at vcm
   * - outp, outn
     - output
     - the sixth OTA's outputs, loaded with 0.5 pF each in the benches
   * - vcm
     - input
     - common-mode reference, to the OTAs' gates only
   * - iref
     - input
     - 10 uA into the bias diode
   * - trim0 to trim4
     - input
     - trim code at vss and vdd levels, high turns a bit on in all twelve banks
   * - mode
     - input
     - vss for 3 MHz, vdd for 4 MHz
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V

The trim and mode inputs drive switch gates directly, so their high level is vdd, and logic from a lower supply needs a level shifter. A 1.8 V high leaves the switches off, and the filter fails.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Design
   * - bias
     - mirror_nfet5_w2_l4_r1_1_1_1_1_1_1_d1, six of mirror_pfet5_w4_l4_r1_1_d1
     - iref enters the diode of the nfet mirror, whose six copies each feed the diode of one OTA's own pfet mirror. That mirror's copy is the OTA's 10 uA bias. Both mirrors are 4 um long, so a copy barely moves with its drain, whose voltage differs from its diode's by about 1 V
   * - trim drivers
     - nfet_g5v0d10v5 1/0.5 um, pfet_g5v0d10v5 2/0.5 um
     - five inverters make trimb0 to trimb4, and both rails run to every bank
   * - mode driver
     - the same devices
     - one inverter makes modeb. The 3 MHz mode closes tap 4 of every leg with modeb, the 4 MHz mode tap 3 with mode
   * - one-hot switches
     - onehot_w0p35_l2p695_n4_t3_4_s4_nf2
     - a 4 um nfet in two fingers at each tap, on the summing node at vcm, with 1.7 kOhm at tt in series with every leg
   * - banks
     - the six cells of params/lpf6.toml
     - on switches at the summing node, off switches shorting each off bit to its own output

The bias copies were probed in the supply bench's deck at ff_cold and 3.6 V, the corner of the highest drain voltages. Each nfet copy carries 10.11 uA and each pfet copy gives 10.25 uA to its OTA (commit 0251a07). The supply row counts the whole chain, iref included.

Layout
------

``python -m longleaf.blocks.lpf6_layout params/lpf6.toml params/lpf6_top.toml params/ota.toml params/lpf6_layout.toml``, which ``make`` runs, draws build/gds/lpf6.gds from the same instances and nets as the schematic. The six integrators stand in one row in signal order, so that every leg joins neighbouring slices. Each slice holds three columns:

* the legs, turned so that the switch end of each faces the OTA, those into sp above the slice's centre line and those into sn below it;
* the OTA, turned upright, so that inp, bias and outp lie at its lower end, inn, vcm and outn at its upper end, its vdd side faces the legs and its vss side the banks;
* the n bank below the centre line and the p bank above it, the p bank mirrored about the line, both with their switch columns and ports toward the OTA.

The trim and mode inverters stand in a column left of the first slice. The nfet bias master stands at the input end of a row above the slices, and each pfet copy over its own slice where the row leaves room. vss runs as a met2 rail along the bottom edge and vdd along the top. The ports lie on met3 at the left edge, and outp and outn at the right edge, each on the row of its net's nearest pin.

``longleaf.blocks.maze`` routes the filter. Every pin first leaves its cell by a jog, a via stack and a met3 run to a free node of a 0.7 um grid outside the cell, the shortest one that keeps its spacing from every other net's metal, leaves no notch or sliver within its own net and keeps capm.11 from other nets' plates. The nets are then routed on that grid, met2 across and met3 along, summing nodes first, then outputs, mode and trim rails, supplies and the rest. A net that finds no path takes up the nets that lie on its cheapest path across them, and those are routed again after it, with a price on the nodes that they fought over. No wire crosses a cell, so nothing runs over a summing node's devices or a bank. The routing of the filter takes about 65 s on one core. ``make check-guard`` finds the six input pairs, each alone in its own closed p-tap ring, and it takes a gate net that drives more than one device, such as a trim or mode rail, for a control line, so that the banks' and legs' switches are not read as input pairs.

The spacings between the parts are the parameters of params/lpf6_layout.toml, so a new spacing, bank or OTA gives a new layout without new code. The values in use are the tightest of five sets that were tried which routes within 2 minutes. A set with a 12 um channel, 9 um from OTA to banks and 5 um between slices routed at 77,983 um2, but took 321 s.

=============== ====== ================================================================
Spacing         um     Between
=============== ====== ================================================================
cell_gap        2      two cells, for the 5 V wells
driver_gap      4      the inverters, where their inputs and outputs leave
leg_gap         3      the legs of a column
ota_gap         6      a leg column and its OTA
bank_gap        10     an OTA and its banks
slice_gap       6      two slices
channel         16     the slices and the vss rail
top_gap         6      the slices, the mirror row and the vdd rail
edge            6      the ports and the first cells
rail            2.8    the rails
=============== ====== ================================================================

build/reports/lpf6_parts.toml gives the area that the instances of each part cover, and the rest of the bounding box as routing and spacing. At commit a3deeff:

================================================= ============ ============
Part                                              Budget (um2) Drawn (um2)
================================================= ============ ============
capacitor banks, with dummies and switches        16,000       15,603
legs, the one-hot resistors with their switches   4,000        2,736
six OTAs with their guard rings                   18,000       17,964
bias mirrors, mode and trim inverters             2,000        2,370
routing and spacing                               11,000       47,171
whole filter (limit 200,000)                      50,000       85,844
================================================= ============ ============

The filter is 648.42 by 132.39 um. It meets the area row, but not the plan's budget. The parts hold their budgets, the bias row within 370 um2, and the excess lies in the routing channels, which the grid router needs wider than a hand-drawn layout would. The area study takes this layout as its start.

The extracted netlist holds 766 MOSFETs, 542 nfets and 224 pfets, each finger its own device, against the plan's bound of 800, with 2,004 other devices and 3,330 wiring capacitors. On one core at tt, with signoff's corner header, the deck takes 10.5 s to set up and about 0.9 s more for its first operating point with the nodesets. An AC solution of the trim bench's 231 points takes 0.4 s, an ``alter`` of a trim input with a new sweep about 1 s, and a time point of a transient 14 to 17 ms, two Newton iterations of about 8 ms. The README's Simulation cost gives the stages of CI that follow from these.

Benches
-------

The trim bench (benches/lpf6_trim.sp) finds the best code of each mode in one ngspice start. It solves codes 0 and 31 first, then halves the codes between the last two whose -3 dB corners lie on either side of the target, which takes 7 AC solutions for each mode. The code is set by ``alter`` on the DC sources of the trim inputs, so no reset draws a new mismatch sample. Each solution is a sweep of 100 points a decade from 100 kHz to 20 MHz. The corner is the first fall 3.01 dB below the gain at 100 kHz, the peaking is the sweep's largest gain above that gain, and the attenuation is taken at twice the target. The deck writes each solution's code, corner, peaking, attenuation and passband gain, which is the gain at 100 kHz, to trim.txt, and ``python -m longleaf.measure.trim`` picks the code whose corner is nearest the target among neighbouring codes whose corners lie on either side of it. A target outside the sweep, or one that no neighbouring pair brackets, is an error. The deck sets an rshunt of 1e12 Ohm, for layout faults that leave a node open.

The supply bench (benches/lpf6_supply.sp) solves the operating point in each mode and prints the current from vdd, into which iref is fed.

Both decks start every OTA's nodes near their operating point. Without that, each operating point took about 4 s of gmin stepping, and at ss_cold the 4 MHz mode landed in a state with the OTAs latched, where the corner was near 130 kHz. With the nodesets no solution needs gmin stepping.

One start of the trim bench on one core takes 5.0 s at tt to set up and solve its first operating point, and each of its 14 AC solutions about 0.5 s at tt and 0.8 s at the ff corners (11.9 s for the start at tt, 16.4 s at ff_hot). The fifteen starts of the five corners and ten mismatch samples take 34 s on four cores.

Four time-domain benches judge the rows im3, startup, vcm_settle and trim_step. Each runs in one ngspice start for each corner. The decks share the nodesets (benches/lpf6_nodesets.inc), the code search (benches/lpf6_search.inc), the setting of the trim inputs from a code (benches/lpf6_code.inc) and the naming of each OTA's outputs (benches/lpf6_outputs.inc) through ``.include $ROOT/benches/...``, which signoff expands into each run's deck. The search is the trim bench's own, which now also leaves the trim inputs at the code whose corner is nearest the target, the lower on a tie.

================ ================================================================ ===================================================
Bench            Case                                                             Figure
================ ================================================================ ===================================================
im3              tones at 1.6 and 2.0 MHz, 0.4 Vppd each, 4 MHz mode, best code   worse third-order product against the weaker tone
ramp             vdd from 0 to its corner value in 10 us, from zero state         worst OTA output's distance from vcm at 30 us
vcm_step         input common mode up by 100 mV at 1 us, code 0, each mode        worst OTA output common mode's distance from its
                                                                                  final value at 6 us
trim_step        codes 15 to 16 at 0.5 us and back at 3 us, and 7 to 8, each mode the larger of the worst distance from vcm over
                                                                                  100 mV and the distance 2 us after a step over 10 mV
================ ================================================================ ===================================================

The im3 deck runs the code search of the 4 MHz mode and writes its sweep and the code that it then runs. The two tones then run through a transient of 5 us with a step of 5 ns, and ``linearize`` writes the differential output on that grid. ``python -m longleaf.measure.im3`` first takes the trim picker's code from the deck's sweep and stops if the deck ran another one. It then takes one FFT over 2.5 to 5 us, one common period of both tones after 2.5 us of settling, in which the slowest pole (Q 1.93 at 4 MHz, a time constant of 154 ns) decays by more than 140 dB. Every tone and product lies on a bin, so no window is applied, and a window that holds no whole number of periods of each tone is an error. IM3 is the larger of the products at 2 f1 - f2 and 2 f2 - f1 against the weaker of the two output tones. The deck sets the same rshunt as the trim deck.

The ramp deck takes vdd from 0 V to the corner's value in 10 us, and the transient starts from zero state without nodesets or rshunt, so that no shunt or starting point turns on a latched OTA. vcm comes from a divider of two 100 kOhm resistors on vdd, a 50 kOhm source, and the inputs from half of vdd. The trim inputs and mode are tied to vdd, so every bank unit is in and the legs are the 4 MHz mode's, the heaviest load on every OTA. The figure is the largest distance of the twelve OTA outputs from vcm at 30 us.

The vcm_step deck feeds vcm from half of vdd through 50 kOhm and holds the code at 0. In each mode an operating point with the input common mode already 100 mV up gives each OTA's final output common mode, and a transient of 6 us with the step at 1 us gives the distance from it at 6 us. The trim_step deck sets each trim input's steps by ``alter`` on its PWL vector, and stops with an error if the inputs did not take the codes at 0.4, 2.4 and 4.4 us. Each of the four transients runs 5.5 us with a step of 5 ns, and the figure takes every OTA's output common mode against vcm. The deck also prints moved_mv, how far the steps move the common mode from where it stood before them.

Three hazards of ngspice's control language shaped these decks. A ``>`` in a ``let`` redirects its output to a file, so comparisons there are written ``gt``. ``$bit[pwl]`` indexes a list variable, so the source is written ``@vtrim{$bit}[pwl]``, and the vector given to ``alter`` takes plain numbers, not unit suffixes. ``vector(n)`` holds 0 to n - 1, so a vector that collects figures starts as ``0 * vector(n)``.

One start of each bench at tt, timed by ``signoff sim`` with the other corners idle: im3 17 s, ramp 21 s, vcm_step 16 s and trim_step 61 s. Their transients take 1008, 1610, 1228 and 4609 time points, about 13 ms each on the schematic. On the extracted filter a time point costs 14 to 17 ms (Layout), and the benches of the five corners and the ten mismatch samples take 11.8 minutes on two cores in ``signoff run signoff/lpf6.toml`` at commit eb07c04, most of it in trim_step.

Figures
-------

Each row at each locked corner, on the schematic in ``signoff sim signoff/lpf6.toml BENCH --schematic`` at commit 2a00893, the last commit whose benches name the schematic's nets, and on the extracted filter in ``signoff run signoff/lpf6.toml`` at commit eb07c04. The schematic and the banks are the same at both commits. Where a bench prints a figure for each mode, the supply row gives the larger.

.. list-table::
   :header-rows: 1

   * - Row, schematic / extracted
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Best code, 3 MHz and 4 MHz
     - 14, 14 / 12, 12
     - 6, 6 / 5, 5
     - 6, 6 / 5, 5
     - 25, 25 / 22, 22
     - 25, 25 / 22, 23
   * - Corner error 3 MHz (%)
     - -0.80 / 0.22
     - 1.05 / 0.54
     - 1.58 / 1.19
     - -0.04 / 0.65
     - 0.28 / 1.07
   * - Corner error 4 MHz (%)
     - -0.42 / 0.64
     - 1.04 / 0.58
     - 1.54 / 1.18
     - 0.44 / 1.17
     - 0.75 / -1.24
   * - Peaking 3 MHz (dB)
     - 0.00 / 0.01
     - 0.00 / 0.06
     - 0.11 / 0.22
     - 0.00 / 0.00
     - 0.00 / 0.00
   * - Peaking 4 MHz (dB)
     - 0.06 / 0.14
     - 0.13 / 0.23
     - 0.34 / 0.52
     - 0.00 / 0.02
     - 0.05 / 0.12
   * - Attenuation 6 MHz (dB)
     - 35.38 / 35.88
     - 35.76 / 36.87
     - 36.46 / 37.57
     - 33.34 / 34.08
     - 33.88 / 34.63
   * - Attenuation 8 MHz (dB)
     - 36.37 / 36.89
     - 37.01 / 38.14
     - 38.02 / 39.15
     - 34.04 / 34.80
     - 34.80 / 36.93
   * - IM3 (dBc)
     - -90.80 / -90.30
     - -86.40 / -85.69
     - -85.48 / -84.71
     - -95.36 / -94.85
     - -92.05 / -91.26
   * - Supply, worse mode (mA)
     - 4.055 / 4.055
     - 4.062 / 4.046
     - 4.056 / 4.043
     - 4.037 / 4.054
     - 4.045 / 4.058
   * - Start-up (mV)
     - 4.53 / 4.53
     - 2.74 / 2.85
     - 3.15 / 3.26
     - 4.93 / 4.82
     - 6.52 / 6.40
   * - Common-mode settling (mV)
     - 0.0004 / 0.0004
     - 0.0006 / 0.0004
     - 0.0003 / 0.0003
     - 0.0004 / 0.0004
     - 0.0004 / 0.0004
   * - Trim step (share of bounds)
     - 0.52 / 0.49
     - 0.45 / 0.46
     - 0.44 / 0.51
     - 0.58 / 0.48
     - 0.65 / 0.64

The limits are 4 % on the corner error, 1 dB on peaking, 33 dB of attenuation, -50 dBc of IM3, 4.5 mA of supply current, 50 mV of start-up, 5 mV of common-mode settling and a share of 1 of the trim step's bounds. Every row holds at every corner on both netlists. The extracted banks carry their wiring, so the trim picks two or three codes fewer than on the schematic, and the attenuation rises by 0.5 to 1.1 dB. The narrowest margin is the attenuation at 6 MHz in the 3 MHz mode at ff_cold, 34.08 dB after extraction against 33.34 dB on the schematic. The plan's held-out probe of the same netlist values with the bank wiring put it at 35.17 dB with the banks of 5fc783d. The extracted filter also holds the wiring between the parts, the OTA's own wiring and the code that the picker lands on, which the probe left out.

The largest peaking grows from 0.34 to 0.52 dB at ss_hot in the 4 MHz mode, and the corner errors stay within 1.24 %. The supply current does not move, because the wiring carries no current. The start-up, settling and trim-step figures move by less than 0.15 mV, 0.0002 mV and 0.1 of the bounds.

The synthesis model, with the resistor as ngspice runs it and the bank wiring, predicts code 12 at tt in both modes, the code that the extracted filter takes. The model's OTA is the prototype's start value, not the drawn OTA.

Mismatch
~~~~~~~~

The rows corner_4m_mismatch and peaking_4m_mismatch run the trim bench in ten mismatch samples at tt, each sample trimmed to its own best code in each mode. Both rows hold in every sample on both netlists. After extraction, in ``signoff run signoff/lpf6.toml`` at commit eb07c04, the corner errors of the ten samples lie from -1.92 to 0.87 % and their peaking from 0.06 to 0.34 dB, against -1.44 to 1.23 % and 0.00 to 0.19 dB on the schematic at commit 2a00893. ``signoff run signoff/lpf6.toml`` at commit 530347e, with the corner at code 15 of each sample against tt's as the spread before trim:

.. list-table::
   :header-rows: 1

   * - Sample
     - Code 3 MHz
     - Corner error 3 MHz
     - Peaking 3 MHz
     - Code 15 against tt, 3 MHz
     - Code 4 MHz
     - Corner error 4 MHz
     - Peaking 4 MHz
     - Code 15 against tt, 4 MHz
   * - 1
     - 13
     - -0.71 %
     - 0.00 dB
     - -0.20 %
     - 13
     - -0.25 %
     - 0.06 dB
     - -0.11 %
   * - 2
     - 13
     - -0.76 %
     - 0.05 dB
     - -0.25 %
     - 13
     - -0.33 %
     - 0.14 dB
     - -0.23 %
   * - 3
     - 13
     - -0.88 %
     - 0.00 dB
     - -0.39 %
     - 13
     - -0.45 %
     - 0.09 dB
     - -0.33 %
   * - 4
     - 13
     - -1.43 %
     - 0.00 dB
     - -0.98 %
     - 13
     - -0.91 %
     - 0.01 dB
     - -0.83 %
   * - 5
     - 12
     - +1.35 %
     - 0.01 dB
     - -1.96 %
     - 13
     - -1.64 %
     - 0.04 dB
     - -1.52 %
   * - 6
     - 13
     - +0.56 %
     - 0.00 dB
     - +1.06 %
     - 13
     - +0.89 %
     - 0.05 dB
     - +1.03 %
   * - 7
     - 13
     - +0.05 %
     - 0.00 dB
     - +0.56 %
     - 13
     - -0.52 %
     - 0.09 dB
     - -0.40 %
   * - 8
     - 13
     - -0.91 %
     - 0.00 dB
     - -0.41 %
     - 13
     - -1.58 %
     - 0.02 dB
     - -1.50 %
   * - 9
     - 12
     - +1.42 %
     - 0.00 dB
     - -1.95 %
     - 13
     - -1.69 %
     - 0.01 dB
     - -1.62 %
   * - 10
     - 13
     - -0.17 %
     - 0.00 dB
     - +0.33 %
     - 13
     - +0.13 %
     - 0.03 dB
     - +0.26 %

The 3 MHz mode's attenuation at 6 MHz falls to 33.08 dB in sample 9 and 33.32 dB in sample 5, the two samples trimmed to code 12 with the corner above the target, and no row judges it over mismatch.

Before trim, the corner at code 15 spreads with a standard deviation of 0.99 % in the 3 MHz mode and 0.85 % in the 4 MHz mode over the ten samples. ``python -m longleaf.measure.spread`` draws the kit's mismatch onto the resistors and MIM capacitors of the transfer-function check's model (Transfer-function check), 200 draws with seed 1 at code 13 and tt, with the module as committed at 530347e. It gives 0.91 % and 1.02 % from the resistors and 0.01 % from the capacitors, so the resistors set the spread, and the ten samples agree with it within their own sampling error. A res_xhigh_po segment of 0.35 by 2.695 um varies by 4.7 % in the kit, a leg of four segments by about 2.4 % and one of three by about 2.7 %. The 3 MHz mode's fourth segment is not in the 4 MHz mode, so the two modes of one sample move apart, by up to 1.1 % in sample 8. The same draws give peaking up to 0.20 dB in the 4 MHz mode and 0.08 dB in the 3 MHz mode, which is the spread of the peaking row.

After trim, the corner error is held within half a trim step, because the picker takes the code nearest the target. A step at code 13 is 3.9 % of the corner in both modes, and the largest error in the ten samples is 1.69 %. The MIM mismatch gives the schematic's banks almost no DNL. After extraction a step grows with the banks' DNL, which at tt is 0.17 to 0.28 LSB in the four middle banks and 0.64 and 0.69 LSB in the two end banks (bank bench, ``signoff run signoff/primitives.toml`` at commit 4eb8d67), so a trimmed error can reach half of the widest step. The OTAs' offset, 3.66 mV as a standard deviation over 30 samples in the OTA's signoff run, moves only the operating point of each summing node and output, and there the legs' value moves by under 0.001 % for 10 mV through the resistor's substrate term and the switch's on resistance by under 0.05 % of the leg, so offset does not set the spread.

Time-domain figures
-------------------

The OTA's CMFB pair M9 and M10 was widened from 4 to 16 um, in two fingers as before, when the trim_step bench first ran. With 4 um the output common mode stood 10.8 mV (ff_cold) to 24.2 mV (ss_hot) above vcm at rest, from the ratio of the first-stage loads' current to the CMFB pair's, so 2 us after a code step every corner missed the row's 10 mV bound, although the steps themselves moved the common mode by under 52 mV. The error of that ratio is divided by the pair's transconductance, which the wider pair raises at the same current. The OTA keeps its size, and its own rows and faults are in the OTA manual. ``signoff run signoff/lpf6.toml`` at commit c672074, on the schematic, gives every row of the filter:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Corner error 3 MHz (%)
     - -0.46
     - -2.17
     - -1.62
     - -0.80
     - -0.50
   * - Corner error 4 MHz (%)
     - -0.07
     - -2.14
     - -1.66
     - -0.31
     - -0.01
   * - Peaking 3 MHz (dB)
     - 0.00
     - 0.00
     - 0.08
     - 0.00
     - 0.00
   * - Peaking 4 MHz (dB)
     - 0.05
     - 0.09
     - 0.28
     - 0.00
     - 0.04
   * - Attenuation 6 MHz (dB)
     - 34.89
     - 36.97
     - 37.67
     - 33.40
     - 33.93
   * - Attenuation 8 MHz (dB)
     - 35.87
     - 38.21
     - 39.20
     - 34.09
     - 34.84
   * - Supply, each mode (mA)
     - 4.055
     - 4.062
     - 4.056
     - 4.037
     - 4.045
   * - Code of the im3 bench
     - 13
     - 6
     - 6
     - 24
     - 24
   * - IM3 (dBc)
     - -90.88
     - -86.19
     - -85.26
     - -95.33
     - -92.03
   * - 2 f1 - f2 (dBc)
     - -97.27
     - -92.53
     - -91.60
     - -101.66
     - -98.43
   * - Weaker output tone (dBV)
     - -14.00
     - -13.97
     - -13.94
     - -14.05
     - -14.02
   * - Start-up distance (mV)
     - 4.53
     - 2.74
     - 3.15
     - 4.93
     - 6.52
   * - Common-mode settling (uV)
     - 0.44
     - 0.58
     - 0.35
     - 0.42
     - 0.35
   * - Trim step, worst distance (mV)
     - 48.6
     - 43.0
     - 42.5
     - 57.1
     - 53.8
   * - Trim step, 2 us after (mV)
     - 4.53
     - 2.74
     - 3.15
     - 4.93
     - 6.53
   * - Trim step, movement (mV)
     - 44.1
     - 40.3
     - 39.3
     - 52.2
     - 47.3
   * - trim_step share of bounds
     - 0.49
     - 0.43
     - 0.42
     - 0.57
     - 0.65

IM3 is 35 dB or more under its limit at every corner, and the upper product 2 f2 - f1 at 2.4 MHz is the larger everywhere. The start-up distance and the trim step's distance 2 us after a step are the output common mode's offset at rest, which the widened pair holds under 6.6 mV. The steps move the common mode by at most 52.2 mV, at ff_cold, against the 100 mV bound. The common-mode loop settles within a microvolt of its final value 5 us after the input step, so that bench's figures are judged as printed (as_printed in signoff/lpf6.toml). The AC rows moved from the table above by up to 0.36 % in corner error, 0.01 dB in peaking and 0.14 dB in attenuation, most at the ss corners, where the output common mode moved most.

Planted faults
--------------

The two OTA faults of signoff/ota.toml are also judged in the filter, on its extracted netlist. Each uses the OTA's own patch, which changes params/ota.toml and xschem/ota.sch together, and ``make views`` builds the faulty OTA, the filter's layout around it and its netlist. The open MSB via is the filter's own fault.

============================ ============================================================ ============
Fault                        Change                                                       Must fail
============================ ============================================================ ============
second_stage_half            M7 and M8 halved to 50 um in 5 fingers                       peaking_4m
miller_tenth_im3             C1, C1U, C2 and C2U cut to a tenth                           im3
msb_via_lvs                  the via3 from the MSB strip of the third integrator's p      lvs
                             bank to its landing left out, on that side only
============================ ============================================================ ============

The predictions were made before the faults were run. ``python -m longleaf.synth.faults`` takes the synthesis module's half circuit of the filter and replaces the OTA's start values by the figures that the OTA's signoff run measured at each corner, the least unity-gain frequency and DC gain over the loop bench's loads. The faulty OTAs take the figures that the OTA's own fault runs measured (build/signoff/ota/faults), and the model's second stage follows the fault as in the synthesis (gm2 down by root 2 with the sinks halved, the Miller capacitor cut to a tenth). The nulling resistor, node capacitances and gm2 stay the prototype's, because no bench measures them. With the OTA of commit c672074:

========= =============== =============== ===============
Corner    Design          Sinks halved    Miller tenth
========= =============== =============== ===============
tt        123.2 MHz 68.2  108.7 MHz 68.8  329.5 MHz 68.2
ss_cold   145.5 MHz 69.6  120.0 MHz 70.6  336.7 MHz 69.6
ss_hot    95.1 MHz 66.0   85.2 MHz 66.8   276.6 MHz 66.0
ff_cold   139.2 MHz 68.9  123.6 MHz 69.3  366.2 MHz 68.9
ff_hot    104.0 MHz 65.1  95.1 MHz 65.2   303.3 MHz 65.1
========= =============== =============== ===============

The figures are the unity-gain frequency and the DC gain in dB. On this model the 4 MHz mode peaks most at ss_hot, 0.40 dB for the design and 0.59 dB with the sinks halved, so second_stage_half is predicted not to be caught. With a tenth of the Miller capacitor the filter has no pole in the right half plane at its best code at any corner, so it cannot oscillate, and miller_tenth_im3 is predicted not to be caught. The same prediction with the OTA of commit 5fc783d, before its CMFB pair was widened, gave 0.41 and 0.60 dB and no unstable corner (commit 15863c1). The synthesis's own table (the synthesis manual, Faults) still uses the start values, because its comparison in CI holds them.

``signoff run signoff/lpf6.toml`` at commit c672074 ran both faults at the five corners:

============================ ====== ======= ====== ======= ====== ===================================
Fault                        tt     ss_cold ss_hot ff_cold ff_hot Result
============================ ====== ======= ====== ======= ====== ===================================
none, peaking 4 MHz (dB)     0.05   0.09    0.28   0.00    0.04
second_stage_half            0.06   0.10    0.31   0.00    0.05   not caught
none, IM3 (dBc)              -90.88 -86.19  -85.26 -95.33  -92.03
miller_tenth_im3             -94.40 -92.99  -92.79 -74.45  -95.07  not caught
============================ ====== ======= ====== ======= ====== ===================================

On the schematic both runs agreed with their predictions. The halved sinks added 0.03 dB of peaking at ss_hot, where the model added 0.19 dB, because the model's second pole follows the prototype's gm2 and not the drawn stage. The Miller cut raised IM3 by 21 dB at ff_cold, where the OTA's margin is least, and lowered it at the other corners, where the faster OTA leaves more loop gain at the tones.

``signoff run signoff/lpf6.toml`` at commit eb07c04 ran the three faults on the extracted filter:

============================ ====== ======= ====== ======= ====== ===================================
Fault                        tt     ss_cold ss_hot ff_cold ff_hot Result
============================ ====== ======= ====== ======= ====== ===================================
none, peaking 4 MHz (dB)     0.14   0.23    0.52   0.02    0.12
second_stage_half            0.16   0.25    0.55   0.03    0.14   not caught
none, IM3 (dBc)              -90.30 -85.69  -84.71 -94.85  -91.26
miller_tenth_im3             -32.62 -54.14  -58.39 -58.75  -45.34 caught at tt and ff_hot
msb_via_lvs                                                       caught by LVS
============================ ====== ======= ====== ======= ====== ===================================

The halved sinks still add only 0.03 dB of peaking at ss_hot, and the fault stands in signoff/pending as a listed miss (lpf6:faults:second_stage_half). The design is not weakened to catch it. After extraction the OTA with a tenth of its Miller capacitor rings in the filter. Its transients need eight times the time points of the design's, 8,243 at tt against 1,008, and IM3 rises to -32.6 dBc, so miller_tenth_im3 is caught. Each of its five transients takes 7 to 14 minutes on one core, which makes it the longest part of the filter's signoff run. Integration by Gear's method damps that ringing, takes 1,008 time points and reads -94.0 dBc at tt, while it reads the design's IM3 within 0.02 dB of the trapezoidal rule (-90.28 against -90.30 dBc). The benches therefore keep the trapezoidal rule, because Gear's method would hide the fault. The im3 deck instead sets reltol to 1e-3 for itself. At tt the faulty filter then takes 2,821 time points and under 2 minutes and reads -46.8 dBc, still failing the row, while the design's IM3 reads -90.2957 dBc at both tolerances. The ringing fault's figure follows the tolerance, the design's does not. LVS of msb_via_lvs finds one more net in the layout than in the schematic, the MSB's units of the p bank hanging on no switch.

Transfer-function check
-----------------------

``make check-tf`` runs ``python -m longleaf.measure.tf`` after ``signoff run signoff/lpf6.toml``, as the check-tf stage of CI. It solves the extracted filter of that run (build/signoff/lpf6/netlists/lpf6.spice, read with ``--flat``) as a transfer function at tt and compares it with the run's trim bench. The check refuses a run whose report.json does not name the netlist's sha256 among its inputs, unless the netlist lies in the run's folder, where signoff writes its extracted netlist.

The extracted netlist is flat, so the check first tells each OTA's lines apart. A device or capacitor belongs to OTA k when it touches a net named xotaK\_, a transistor gated by OTA k's bias net belongs to it too, and an unnamed net belongs to the OTA whose devices it joins. The check refuses a netlist in which an OTA has no inner nets, a device or unnamed net joins two OTAs, an OTA's port net is missing or an OTA device touches a filter net that is none of its ports. The OTA's lines, its parasitic capacitors included, are replaced by the OTA model below, and every other line is read as the schematic's are.

The check flattens the netlist into its resistors, capacitors, switches and OTAs. Each res_xhigh_po takes the kit's value at the corner as ngspice runs it, with its substrate at vdd/2 below it and without the body's temperature terms. Each MIM capacitor takes the kit's area capacitance on its sides grown by the kit's edge term. A plain R or C, as extraction writes the wiring, is taken as it stands. A g5v0d10v5 device is a switch whose gate level follows from vdd, vss, the trim code and the mode through the inverters. An on switch is a resistor of the on resistance that ``longleaf.synth.switch`` measures on the kit at the corner for its kind and finger width, with both ends at vdd/2, and an off switch is open. Each OTA's input pair loads its summing node with its gates' capacitance in saturation, two thirds of the channel's oxide capacitance and the gate-source overlap, from the kit's tt model (toxe 11.6 nm, cgso 0.2755 fF/um), 45.2 fF for each side of the drawn pair, to AC ground at its tail. The gate-drain overlap is left out. Each OTA is a single-pole differential source, (1/A0 + s/2 pi fu) x = v(inp) - v(inn) with outp and outn at x/2 and -x/2 about vcm. A0 and fu are the least dc_gain and the least unity_gain that the OTA's signoff run printed at tt (build/signoff/ota/spec/values.csv), 68.16 dB and 122.48 MHz in ``signoff run signoff/ota.toml`` at commit 530347e, both from the load of bank 6. Nets that no resistor, on switch or OTA joins to the inputs are AC ground, as are the supplies, the trim and mode nets and vcm. The check refuses a switch whose gate has no logic level if it touches the signal path, and a netlist that places no OTA. The schematic's 196 signal nets (214 after extraction) and 18 OTA rows are solved with scipy's sparse LU at the trim bench's 231 frequencies. The corner, peaking, attenuation and passband gain are taken as the bench takes them, the corner by a root search between the two frequencies that bracket it.

In each mode the check compares two codes, the best code that ``longleaf.measure.trim`` picks from the run's sweep at tt and code 31, at which every unit of every bank is in. ``signoff run signoff/lpf6.toml`` and then ``make check-tf`` at commit 530347e, on the schematic:

.. list-table::
   :header-rows: 1

   * - Mode
     - Code
     - Corner, bench
     - Corner, transfer function
     - Difference
     - Peaking, bench / transfer function
     - Passband gain, bench / transfer function
   * - 3 MHz
     - 13, best
     - 2.9849 MHz
     - 2.9711 MHz
     - -0.46 %
     - 0.000 / 0.000 dB
     - -0.035 / -0.024 dB
   * - 3 MHz
     - 31
     - 1.7845 MHz
     - 1.7804 MHz
     - -0.23 %
     - 0.000 / 0.000 dB
     - -0.036 / -0.025 dB
   * - 4 MHz
     - 13, best
     - 3.9951 MHz
     - 3.9734 MHz
     - -0.54 %
     - 0.049 / 0.010 dB
     - -0.039 / -0.024 dB
   * - 4 MHz
     - 31
     - 2.3787 MHz
     - 2.3728 MHz
     - -0.24 %
     - 0.000 / 0.000 dB
     - -0.039 / -0.024 dB

On the extracted filter, ``signoff run signoff/lpf6.toml`` at commit eb07c04 and then the check at commit 4dab208, with the OTA's 68.18 dB and 122.68 MHz from ``signoff sim signoff/ota.toml loop --corner tt``:

.. list-table::
   :header-rows: 1

   * - Mode
     - Code
     - Corner, bench
     - Corner, transfer function
     - Difference
     - Peaking, bench / transfer function
     - Passband gain, bench / transfer function
   * - 3 MHz
     - 12, best
     - 3.0065 MHz
     - 2.9869 MHz
     - -0.65 %
     - 0.008 / 0.000 dB
     - -0.035 / -0.024 dB
   * - 3 MHz
     - 31
     - 1.7321 MHz
     - 1.7253 MHz
     - -0.39 %
     - 0.000 / 0.000 dB
     - -0.036 / -0.025 dB
   * - 4 MHz
     - 12, best
     - 4.0255 MHz
     - 3.9963 MHz
     - -0.73 %
     - 0.143 / 0.065 dB
     - -0.039 / -0.024 dB
   * - 4 MHz
     - 31
     - 2.3097 MHz
     - 2.2991 MHz
     - -0.46 %
     - 0.000 / 0.000 dB
     - -0.039 / -0.024 dB

Without the input pair's capacitance the same comparison missed two bounds at the best code of the 4 MHz mode, -1.05 % on the corner and -0.10 dB on peaking, because the summing node's own capacitance lowers each integrator's feedback factor and so its loop bandwidth.

The bounds are 1 % on the corner, 0.1 dB on peaking and 0.1 dB on the passband gain, about twice the largest differences of the first comparison on the schematic. The transfer function's corner lies under the bench's, most at the best code of the higher mode, and its peaking is lower there, because the single-pole OTA leaves out the drawn OTA's input capacitance, second pole and nulling zero, whose effect grows with the corner. A single-pole OTA of 110 MHz would meet the bench's corner at code 13 within 0.05 %, but the check takes the OTA's measured figure and fits nothing. At code 0 the same model lies 1.15 % under the bench in the 4 MHz mode, which is why code 0 is not compared.

The bounds catch each change that the check is for. tests/test_tf.py holds that each one-hot leg with its resistor doubled, and each bank doubled and halved on one side, 52 changes, misses a bound at the best codes against a sweep of the unchanged netlist's own transfer function. In a run of the same 52 changes that printed their differences (commit 0ef44fb, not kept), the least was bank 6 halved, which moves the 4 MHz corner by -1.48 %, and every leg moves the passband gain by more than 1 dB. The tests also plant, as netlist text, an input leg and a feedback leg doubled, the sources of two legs swapped, a leg on the wrong summing node, the two modes' taps swapped and bank 1 doubled, and each fails the command. A two-integrator loop of Q 1 is held to its hand calculation within 1e-6 relative on the corner and 1e-4 dB on gain and attenuation.

tests/test_tf.py also holds the flat reading. A flat netlist made from the schematic, each OTA replaced by its extracted netlist with its nets renamed as signoff renames them, gives the hierarchical path's corner, peaking and gain within 1e-6. 100 fF from each summing node to its integrator's output lowers the corner by as much as on the schematic. The refusals each have a case, and the input pair's capacitance is held to its hand calculation from the kit's toxe and cgso within 0.1 %.

Synthesis
---------

``make synth`` runs ``python -m longleaf.synth`` on the prototype spec in params/lpf6_prototype.toml. It writes the unrounded values to params/lpf6_unrounded.toml and renders params/lpf6.toml and the tables below (doc/lpf6_synthesis.rst) from them. All three files are generated. The synth stage of CI computes the values again and compares them with the committed ones (README, Sign-off), so the tables hold for the commit that holds them. The corners are those of signoff/lpf6.limits.toml, and the crossings are listed in the prototype spec.

The six integrators are a leapfrog simulation of the doubly terminated Butterworth ladder, whose element values are computed exactly with sympy. Integrator k integrates the difference of its two neighbours' outputs through unit resistors, and the first and last also integrate their own output, which stands for the terminations. The input leg is two unit resistors in parallel, because the doubly terminated ladder halves the signal and the passband gain is 0 dB. Every leg is a one-hot resistor of four res_xhigh_po segments, and the 4 MHz mode takes the tap after three, so the capacitors are shared by both modes.

The filter is modelled as a differential half circuit with one two-stage Miller OTA for each integrator (transconductances, stage resistances, node capacitances, Miller capacitor and nulling resistor), the banks with their extracted wiring, and each output's plate, wiring and load capacitance. A leg from the other half is a crossed element. The model gives the transfer function, its poles and the loop gain of each integrator. Until the OTA's own benches measure it, the OTA takes the start values of the prototype spec, 150 MHz at tt and 30 % less or more at the slow and fast corners.

Predistortion moves the six poles of the model at tt back onto the Butterworth poles of both modes together, by a factor on each capacitor. The ladder is symmetric, so a solution and its mirror image meet on the symmetric line, and a symmetric correction cannot remove the Q enhancement of the highest pole pair. The fit therefore leaves that line, with the third and fourth capacitors moving in opposite directions. Of the two mirror solutions, the one whose smallest capacitor is larger is kept.

The R factors come from the kit's res_xhigh_po model at each corner's sheet resistance, head factor, temperature and substrate bias. ngspice does not apply the body's temperature coefficients, because the body's value depends on its own voltage and becomes a behavioural resistor, so the simulated resistor hardly moves with temperature. The bank is placed so that the needed codes of the model and of the simulation both lie inside the span. The C factors come from the kit's MIM area term and edge growth, and the bank's wiring, which does not follow the cap corner, comes from the extracted 1.55 um and 3.5 um banks (tests/fixtures/bank_tt). Below 1.55 um the wiring of the 1.55 um bank is kept, because its strips and switch lines hardly narrow. `make check-wiring` compares that wiring with the bank bench of the last signoff run of the primitives (README, Synthesis).

Each bank is C(code) = (15 + code) units plus its wiring, and must keep C(31) at least 3 C(0) at the low cap corner. The tt code sets the middle of the span. It is the highest code at which every corner and crossing needs a code from 0 to 30, one code being kept free at the top. The trim picker's rule is modelled by taking, at each corner, the code whose corner error is least.

The heaviest load of each OTA is its integrator alone: its own bank from output to input at code 0 and at code 31, the legs into its input driven from ground, the legs from its output to other virtual grounds, its own feedback leg, and the plate, wiring and 0.5 pF load capacitance from its output to ground. params/lpf6.toml gives these for every corner in the form that the loop and cmfb benches build from kit devices (the bank cell at a code and one-hot legs of the mode's segments).

Each planted fault is predicted with the same model before it is planted, on the simulated resistor. The halved second-stage current takes gm2 down by a factor of root 2 and the second stage's gain up by the same factor. The tenth of the Miller capacitor keeps gm1, so ft rises tenfold. The open MSB via of the third integrator's bank takes its 16 units and their wire out of the bank, and the corner is judged at the best code of the faulty filter. With the start-value OTA only the Miller cut is predicted to fail its margin row. The others are predicted to pass and are expected to become listed misses once planted, and the open MSB is predicted to move the corner by less than the row's width, because the picker finds a code at which the other banks make up for the missing units. Planted faults gives the two filter faults again with the OTA's measured figures in place of its start values.

The one-hot switch's on resistance is measured at every corner and crossing by ``python -m longleaf.synth.switch`` on the kit and kept in the prototype spec. It is 6.98 kOhm um at tt, 12.8 kOhm um at ss_hot and 4.53 kOhm um at ff_cold, so the 4 um switch adds 1.75, 3.19 and 1.13 kOhm to its leg. The segment length is chosen so that four segments and the switch make the unit resistor at tt. The 4 MHz leg is then three segments and the same switch, 0.7 % over three quarters of the unit, and the predistortion fits both modes together. Each bank's on switches are in series with its switched part, at the same figure over the bank's total switch width. The model leaves out the resistors' mismatch and the bank's DNL. Banks under 1.55 um have not been built and extracted, so their wiring is the 1.55 um bank's.

Unit resistor
~~~~~~~~~~~~~

The unit resistor is 80 kOhm, the plan's value. The area estimate below draws the twelve banks and the 28 one-hot resistors for each unit resistor and adds the plan's budgets for the OTAs (18,000 um2), the bias and logic (2,000 um2) and the routing (11,000 um2). It goes up in R3 until the synthesis can no longer place the banks, and its last row says what stopped it. The first bank falls under the least stacked unit of 1.2 um at 100 kOhm and the sixth at 200 kOhm, and each is drawn unstacked from there. At 240 kOhm the span stops the sweep, because at no tt code do the needed codes of every corner fit in 0 to 30. The least area, 43,724 um2, lies at 200 kOhm, but the lowest code falls to 2.4 there and to 1.1 at 220 kOhm, where half a trim step costs more of the stopband. The estimate gives unstacked banks the wiring of the stacked ones, so it flatters the rows from 100 kOhm. R3 is chosen by the area study on the extracted filter, so 80 kOhm stays until then. The table comes from make synth with the cells of a3deeff and the bank wiring of 8615215.

.. include:: lpf6_synthesis.rst

Requirements
------------

Each capacitor bit has its bottom plate, which carries the larger parasitic to the substrate, on the OTA output. Its switched plate goes to the OTA input when the bit is on, and through the bit's off switch to its own OTA output when the bit is off. An off capacitor is then shorted and holds no charge, and a code step moves no common-mode charge onto the virtual ground. No bank plate is tied to vcm or vss. The vcm port drives only gates and carries no signal current, so a resistive divider of up to 50 kOhm can set it.

A testbench steps the input common mode at code 0 with vcm fed through a 50 kOhm source, and requires the outputs to settle without ringing. A second testbench steps the trim code from 15 to 16, from 16 to 15 and from 7 to 8 in both modes at every corner.
