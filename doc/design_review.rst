Design review
=============

This table takes the findings of the design review of the architecture into the project. Rows 1 to 8 come from the first review, made before any design work by reviewers who had only the requirements and the plan. Rows 9 and 10 come from a second review, which read the plan and the specification and simulated nothing. Rows 11 to 14 come from a review of the changed plan by one reviewer, who had the requirements and the plan and ran small ngspice checks. Rows 15, 17 and 19 come from the third review, of the filter's top level, and are covered by the filter's schematic and the filter's banks. Row 18 comes from a review of the plan's claim about the guard ring of the input pair, made once the OTA was drawn. Rows 20 to 22 come from the fourth review, of the bank arrangement, the simulation cost and the synthesis comparison. Rows 23 and 24 come from the fifth review, of the predistortion centre, and keep the plan's numbers. Rows 26 to 28 come from the OTA's layout and were found by its signoff runs on the extracted netlist and on the schematic. Row 29 comes from an issue filed on the levels of the filter's trim and mode inputs. Rows 30 and 31 come from issues filed on kit rules that signoff's DRC does not hold. Each row gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it. Later changes of the architecture are reviewed the same way and their rows are added here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The OTA and primitives limits held only stretch rows. signoff refuses the spec check of an analog configuration in which no binding row is measured by a bench, so both configurations would fail every run.
     - high
     - Binding rows were added to the locked limits. They are bank_span for the primitives, and supply_current (0.70 mA at most) and phase_margin_floor (45 degrees at least on the heaviest load) for the OTA.
     - The spec check of signoff/primitives.toml in CI, which reports bank_span as an open row until the bank bench exists. The OTA's rows come with its configuration.
   * - 2
     - Neither OTA fault can fail the 4 MHz peaking row, because peaking follows the unity-gain frequency and AC shows no loss of stability. Halving the second-stage current moved peaking by 0.41 to 0.47 dB at ss_cold in the reviewers' model.
     - high
     - Each fault is predicted with the synthesis module before it is planted. The halved current keeps its peaking entry and becomes a listed miss if it is not caught. Both faults also get entries on phase_margin_floor, and the Miller cut gets one on im3.
     - The fault entries second_stage_half, second_stage_half_margin, miller_tenth_im3 and miller_tenth_margin, which come with the OTA and the filter and are pending rows until then. Their predictions from the synthesis module, with the OTA's start values, are in the Faults section of the lpf6 manual.
   * - 3
     - An opened MSB via cannot move the corner row at ss_cold, where the best code is about 6 and the MSB is off. At ff_hot the picker re-centres the end banks, so only a middle bank shows the fault.
     - high
     - The fault opens the MSB via of the third integrator's bank and names ff_hot.
     - The fault entries msb_via_lvs and msb_via_corner, pending until the filter layout. The synthesis module's model, with finite-gain OTAs and the simulated resistor, predicts that the picker finds a code at ff_hot at which the other banks make up for the open MSB, so msb_via_corner is likely to be a listed miss (Faults section of the lpf6 manual).
   * - 4
     - The loop benches carried 0.3 to 0.6 pF. Off bits hang from the OTA output, so integrators 3 and 4 carry 1.1 to 1.5 pF at ss_cold and code 0, where an OTA sized for 60 degrees on 0.6 pF falls to 38 to 50 degrees. With the tie of row 11, off bits no longer load the outputs.
     - medium
     - The loop and cmfb benches carry the heaviest load from the synthesis values, and the second stage is sized for it at 0.65 mA for each OTA.
     - The OTA rows phase_margin_floor and phase_margin at every corner, pending until the OTA benches.
   * - 5
     - The trim range ignored the kit's MIM edge term. For small stacked units the needed range is 0.66 to 1.70 of nominal, past the bank's top, so every bank sat at code 31 at ff_hot and a larger R3 missed corner_4m at the ff crossing.
     - medium
     - The synthesis module computes the C factors of the chosen unit from the kit's ca and dw and places the bank's middle so that every corner and crossing lies inside the span.
     - test_cap_factor_against_hand_calculation in tests/test_synth.py, the trim range and corner tables of the lpf6 manual, made by make synth for every corner and crossing, the bank_span row, and the crossing runs, which come with the filter.
   * - 6
     - CI was budgeted at 45 minutes on 8 cores. A later machine may have two, where the work of one landing takes over 60 minutes.
     - high
     - The budget is 55 minutes on two cores. The short trim search bisects the code in one ngspice start for each corner.
     - The stage times on two cores in the closing note of every change to CI.
   * - 7
     - xschem writes the absolute schematic path into every netlist, so a committed netlist differs between checkouts and the rebuilt check fails.
     - medium
     - make rewrites the sch_path line relative to the repository.
     - The rebuilt check of views/spice in CI, which runs in a fresh clone. The primitives' netlists are written by longleaf.netlist and hold no path.
   * - 8
     - The NMOS input pair leaves 0.27 to 0.34 V across its tail at ss_cold and 3.0 V, not 0.4 V.
     - medium
     - The figure was corrected, and the pair is sized to keep the tail in saturation.
     - The OTA benches at ss_cold and the crossings, which come with the OTA.
   * - 9
     - At a slow vdd ramp with every output at vss, OTAs 2 to 6 see an input common mode of 0 V and OTA 1 about 0.75 V, so every NMOS pair is off. The CMFB can only reduce the PMOS load current, the second stages stay off and the outputs stay at vss. Benches that start from a solved operating point pass every row.
     - high
     - Each OTA gets a start-up path that pulls its first-stage outputs down while the output common mode is low. A vdd ramp from zero state at every corner, without rshunt, becomes a binding row of the project's own configuration. Both are requirements of the OTA, listed under Requirements in the ota manual.
     - The startup row of the OTA, met on the schematic at every corner by the ramp bench (benches/ota_ramp.sp) in signoff run signoff/ota.toml at edd47c1, and held open by ota:spec:startup until the layout exists. The filter's row lpf6:spec:startup waits for the filter. The planted fault startup_removed is not caught, because this OTA's first-stage loads are off while the output common mode is low (ota manual, Planted fault), and stands as ota:faults:startup_removed.
   * - 10
     - The vcm port was called high impedance, but off-bit plates tied to vcm couple the outputs' common mode into it. From a 50 kOhm source, about 12 pF of off bits at code 2 add a pole near 265 kHz to the common-mode loop and leave about 4 degrees of margin near 3.6 MHz.
     - high
     - No bank plate is tied to vcm. The vcm port drives only gates and carries no signal current, and an off bit is tied as in row 11. The filter is tested with a common-mode step at code 0 with vcm fed through such a source. Both are requirements of the filter, listed under Requirements in the lpf6 manual.
     - The filter row vcm_settle, held open by the locked pending row lpf6:spec:vcm_settle until the filter bench exists.
   * - 11
     - With off plates tied to vss, an off MSB holds the output's 1.5 V. A code step from 15 to 16 at ss_cold switches that plate onto the virtual ground and pulls the input common mode of integrator 3 down to about 0.78 V, and a step from 7 to 8 pulls it to about 1.03 V. A 20/1 um nfet_g5v0d10v5 carries less than 1 uA there. All banks step together, and all six OTAs fall into the latched state of row 9 while vdd is present.
     - high
     - The switched plate of an off bit is tied through the bit's off switch to its own OTA output. An off capacitor is then shorted, holds no charge, moves none when it is switched and no longer loads the output. No bank plate is tied to vcm or vss.
     - The capacitor bank, longleaf.cells.capbank, in which each bit's off switch shorts its capacitor to the OTA output, with test_off_bits_shorted in tests/test_capbank.py, which runs the bank bench's deck on the schematic and finds C(0) to be the fixed part plus the plate and switch parasitics and not the fixed part plus every off bit, and with the bench's load_ff figure on the extracted banks in CI. The filter row trim_step (codes 15 to 16, 16 to 15 and 7 to 8 in both modes at every corner), held open by the locked pending row lpf6:spec:trim_step until the filter exists.
   * - 12
     - The ramp benches were to clear rshunt in their own deck. ngspice ignores a later rshunt=0 with the message "Rshunt option too small" and keeps the shunt of the header. A shunt of 1 GOhm draws 3 nA from first-stage outputs that are held up only by picoamperes of leakage. That current starts a latched OTA by itself, and the startup rows would pass without a start-up path.
     - medium
     - spice.options carries no rshunt. The trim and im3 decks set their own, and the ramp decks set none. A planted fault removes the start-up path and must fail spec:startup.
     - signoff/ota.toml sets no rshunt in spice.options, and benches/ota_ramp.sp sets none (run at edd47c1). The fault startup_removed is planted and not caught, see row 9.
   * - 13
     - The new binding rows of the project's configurations could not stand open, because their pending keys were missing from the locked list. CI would have failed from the landing that wrote them until the layouts met them.
     - medium
     - The locked pending list holds ota:spec:startup, lpf6:spec:startup, lpf6:spec:vcm_settle, lpf6:spec:trim_step and faults:startup_removed.
     - signoff's lock check in CI, which passes now.
   * - 14
     - The heaviest OTA load was quoted at typical capacitance. At ss_cold the kit's cap-high corner raises a 1.55 um unit by a factor of 1.24 and a 3.5 um unit by 1.17. A bench of plain capacitors at typical values then runs 15 to 25 % light, and a second stage sized for 48 degrees lands between 42 and 45 degrees in the filter.
     - medium
     - The loop and cmfb benches build their loads from kit devices of the chosen sizes, so that the cap and res corner of each process corner applies.
     - benches/ota_loop.sp builds the loads of integrators 3 and 6 from kit MIM units and res_xhigh_po legs of the sizes in params/lpf6.toml (tests/test_ota.py holds the numbers equal), and phase_margin_floor and phase_margin are met on the schematic at every corner in signoff run signoff/ota.toml at edd47c1. The cmfb bench (longleaf.measure.cmfb) uses the same loads.
   * - 15
     - The OTA's supply row is measured with an ideal 10 uA bias. In the filter each OTA's bias passes an nfet and a pfet mirror whose drains sit about 1 V from their diodes at 3.6 V. At L 1 um a copy delivers 11.6 to 11.8 uA at ff, and six OTAs would draw 4.69 mA, over the 4.5 mA row.
     - medium
     - The bias mirrors are 4 um long (params/lpf6_top.toml). At ff_cold and 3.6 V each nfet copy carries 10.11 uA and each pfet copy gives 10.25 uA to its OTA. The filter's supply bench feeds iref from vdd and measures the whole chain.
     - Row supply_current of lpf6 on the schematic in signoff run signoff/lpf6.toml at e242193, 4.037 to 4.056 mA at the five corners in both modes (Figures on the schematic in the lpf6 manual). The row after extraction comes with the filter's layout.
   * - 17
     - alterparam takes effect only after reset, and in plain ngspice a reset draws the mismatch parameters again, so a trim search by alterparam would meet a new sample at every code.
     - medium
     - The trim bench steps the code by ``alter`` on the DC sources of the trim inputs, which needs no reset, so every code of a search is solved on one sample.
     - The trim bench in signoff run signoff/lpf6.toml at e242193. Its ten mismatch samples at tt each pick code 13 in the 4 MHz mode, with corner errors from -1.69 % to 0.89 %. A search takes 14 AC solutions in one start, 11.9 s at tt and 16.4 s at ff_hot on one core.
   * - 18
     - With the ring around the OTA's input pair removed, the pair's body still reaches vss through the body strips of its rows and through the substrate, so DRC and LVS pass on the faulty layout, and the plan's claim that LVS holds the ring was false. A check that runs only on the unpatched build never sees the patch.
     - medium
     - LVS is said to hold a ring's connection, not its presence (README, Sign-off, and the ota manual, Planted faults). The guard-ring rule, ``make check-guard`` (longleaf.rules.guard_ring), holds its presence, and the guard_ring fault runs it on the patched copy through its entry's command.
     - The guard_ring fault in signoff run signoff/ota.toml at d105aa9, which printed "no guard ring around the input pair" for ota, signoff run --only drc,lvs on the patched copy at 0fff731, which passed both, and the rule's hand-made cases in tests/test_guard_ring.py with a gap of one contact, a ring of the wrong type, a ring that encloses one side only, no ring and a ring shared with another device.
   * - 19
     - With a fixed part of 15 units, C(31)/C(0) is 3.07 before parasitics, so about half a unit is left for the off switches and wiring at code 0.
     - low
     - The fixed part stays at 15 units. Every bank that the filter uses is built from params/lpf6.toml, signed off as a primitive and measured by the bank bench at every corner, so bank_span holds on each of them at the low cap corner.
     - Row bank_span in signoff run signoff/primitives.toml at e242193. The six filter banks span 3.0019 (1.365 um, integrator 1) to 3.0472 at ff_cold and ff_hot, the cap-low corners, so the smallest bank keeps 0.06 % of margin.
   * - 20
     - The filter's benches at five corners, ten mismatch samples and four faults would not fit 55 minutes on two cores. Set-up grows faster than the count of MOSFETs, and the parts of the time would have given the extracted filter about 1,100 fingers.
     - high
     - The extracted filter holds at most 800 MOSFET fingers. Its start, one AC step and one time point are measured before the benches run on it, and the README's stage table is written again from them. Cases that can share a deck do so where the measured cost asks for it.
     - The extracted filter's 766 MOSFETs at eb07c04, and its set-up of 10.5 s, AC solution of 0.4 s and time point of 14 to 17 ms on one core (lpf6 manual, Layout). Its benches stay in their own decks, because the whole CI run fits 55 minutes on two cores without sharing them (README, Simulation cost, and the closing note of the filter layout issue).
   * - 21
     - In rows of one bit, a bit in the middle of a shared row has no way out, because a met4 lane between plates needs 1.2 um to each (cap2m.2b), a drop to met3 needs an island 1.2 um from the out sheet, and met5 is the out sheet. The strips that carry each bit over the out sheet also add to its units, and the 1.37 um bank's span was put at 2.95 to 3.01 by hand.
     - medium
     - Every net owns a left row end facing one switch column, a net too small to fill a row taking the left end of a row shared with a larger one, and no dummy stands where a strip leaves. The smallest banks were drawn and measured first. Every bank spans 3.045 or more at every corner, so the fixed part keeps its 15 units. The twelve banks take 15,603 um2 at a3deeff.
     - tests/test_capbank.py (each net's units on one met4 plate that leaves the array as one strip and reaches only its own three drains, every net owning one left row end), DRC alone and abutted and LVS of every bank in signoff run signoff/primitives.toml at 474e111, and row bank_span there on the extracted banks, 3.0449 (1.55 um bank) to 3.0552 at the five corners, the 1.365 um and 1.425 um banks at 3.048 and 3.046 at ff_cold (README, Capacitor bank).
   * - 22
     - The synthesis stage of CI compared params/lpf6.toml as printed, and a figure on a rounding edge of its last printed digit follows the host's floating-point kernels. On a host with AVX-512, integrator 3's target_ff came out 1663.75 against the committed 1663.74, and CI failed. Behind it, the predistortion fit stopped about 1e-6 short of its minimum, so that OpenBLAS's Prescott kernels moved the factors by up to 1.6e-6 relative on one host. The synthesis also reads committed bank wiring, which a changed bank can leave stale while the comparison passes.
     - low
     - The synthesis writes its unrounded values to params/lpf6_unrounded.toml, which is committed. ``make check-synth`` computes them again, compares every discrete entry exactly and every continuous value within 1e-6 relative (longleaf.synth.values), and renders params/lpf6.toml and doc/lpf6_synthesis.rst from the committed values, which must equal the committed files byte for byte. The fit takes central differences and a gradient bound of 1e-14, after which the Prescott kernels move no value by more than 4.3e-9 relative, and target_ff of integrator 3 prints 1663.75. The wiring comparison after signoff comes with the bank issue.
     - tests/test_synth_values.py, where a value moved by 1e-9 relative passes, 79.96 kOhm moved to 80.76 fails, a unit side moved from 1.365 to 1.37 um fails, and a missing and a garbled file fail, and the synth stage of CI. The wiring that the synthesis reads is compared with the bank bench's sweeps of the same signoff run within 0.1 fF by ``make check-wiring`` (longleaf.synth.wiring), the check-wiring stage of CI, tested in tests/test_wiring.py with a figure moved just past and just inside the bound in both senses and a missing figure, sweep, instance and report. At 474e111 the largest difference was 0.04 fF.
   * - 23
     - A predistortion centre that balanced the least peaking and stopband margins in a model with the bank wiring moved the centre below tt and cost 0.6 to 1.2 dB of stopband, while CI still judged the schematic, whose 33.41 dB at ff_cold would have fallen under the row.
     - high
     - The centre maximises the least margin on the model that matches what signoff judges, and the area study, which chooses it, comes after the filter's layout, so that it is judged on the extracted filter.
     - The extracted filter's rows at every corner beside the schematic's (lpf6 manual, Figures): at eb07c04 the 6 MHz attenuation at ff_cold is 34.08 dB after extraction against 33.34 dB on the schematic at 2a00893, and every row holds on both. The centre is chosen in the area study, which stands in signoff/pending as study:area.
   * - 24
     - A trim lands up to half a step from its target, and the attenuation at twice the target loses about 0.52 dB for each 1 % of corner error, so a corner that needs few units (ff with high passives, about code 2) loses up to 1.5 dB and one near code 21 (ff_cold) up to 0.8 dB.
     - high
     - Each corner and crossing is charged with the attenuation lost to half a trim step at its own code before the margins are compared, and the crossings join the balance.
     - The extracted filter's best codes and attenuation at each locked corner (lpf6 manual, Figures), 22 at ff_cold with 34.08 dB at 3 MHz, as the starting figures of the area study's centre table. The charge and the crossings come with the area study and the filter's crossing runs, which stand in signoff/pending as study:area and study:crossings.
   * - 26
     - Drawn, the OTA's sense node carries about 12 fF of wiring, which with the two 228 kOhm sense strings in parallel puts a pole near 115 MHz into the common-mode loop. The loop's margin falls to 40.8 to 47.2 degrees after extraction, from 48.5 to 56.3 degrees on the schematic.
     - medium
     - Feed-forward capacitors CF1 and CF2, cap_mim_m3_1 of 3 by 3 um, bridge the sense strings, so that the sense node follows the outputs at high frequency. They are drawn over the sense string and cost no area.
     - The cmfb bench, 61.0 to 73.0 degrees after extraction at every corner in signoff run signoff/ota.toml at 307dbb8 (Results of the ota manual), and the comparison of its probe with the loop broken at the sense ports in tests/test_ota.py.
   * - 27
     - The sense strings are drawn as segments of L 5 um, and the res_xhigh_po body falls with the square of the voltage across it over L squared. In one mismatch sample of 30 the mc bench's operating point settled on a sense node near 316 V, which read as an offset of 2 V.
     - medium
     - The mc bench starts the OTA's inner nodes (sense, tail, cm, x1n and x1p) near the operating point at tt.
     - signoff sim signoff/ota.toml mc --schematic at 52a68c7, whose 30 offsets lie from -7.0 to 8.3 mV, and the mc rows after extraction in signoff run signoff/ota.toml at 52a68c7.
   * - 28
     - At the crossing ff_cold_high the supply bench's operating point on the schematic settled with both first-stage outputs at 0.33 V and drew 15.4 mA, so ``make long`` failed supply_current there. The extracted netlist settled at 0.648 mA. Whether that state holds in a transient was not settled.
     - medium
     - The supply bench starts the OTA's inner nodes near the operating point at tt, as the mc bench does. The ramp bench, a binding row, starts from zero state at every corner and crossing.
     - ``make long`` at 52a68c7, 0.645 mA at ff_cold_high on the schematic, and the ramp bench there at 10.7 mV on the schematic and 10.5 mV after extraction (doc/crossings.rst).
   * - 29
     - A trim or mode input driven high at 1.8 V leaves its switches off, and the filter fails.
     - low
     - The port tables give vss and vdd levels.
     - No bench. The lpf6 manual, Top level, and the README, Capacitor bank.
   * - 30
     - Diff and tap lay under 0.18 um inside hvi (diff/tap.22) at the edges of every nfet cell, p-tap ring and part built from them, and met the rule only where a neighbour's hvi went on. signoff's DRC passed all of them.
     - high
     - The nfet cell and the p-tap ring keep 0.18 um between their diff or tap and their own hvi's edge.
     - ``make check-enclosure`` on every built layout in CI, tested in tests/test_enclosure.py.
   * - 31
     - N diffusion lay 0.18 um inside hvntm at every nfet cell's sides, under hvntm.3. The kit's deck codes the rule on p diffusion, so signoff's DRC passed it.
     - low
     - Diffusion 0.185 um from the cell's sides.
     - ``make check-enclosure`` in CI.
