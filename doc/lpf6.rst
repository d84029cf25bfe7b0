lpf6
====

lpf6 is the fully differential 6th-order Butterworth active-RC low-pass filter with 3 MHz and 4 MHz modes and a 5-bit capacitor trim. It is not drawn yet. Its rows are those of signoff/lpf6.limits.toml, and its values come from the synthesis module.

Synthesis
---------

``make synth`` runs ``python -m longleaf.synth`` on the prototype spec in params/lpf6_prototype.toml. It writes the unrounded values to params/lpf6_unrounded.toml and renders params/lpf6.toml and the tables below (doc/lpf6_synthesis.rst) from them. All three files are generated. The synth stage of CI computes the values again and compares them with the committed ones (README, Sign-off), so the tables hold for the commit that holds them. The corners are those of signoff/lpf6.limits.toml, and the crossings are listed in the prototype spec.

The six integrators are a leapfrog simulation of the doubly terminated Butterworth ladder, whose element values are computed exactly with sympy. Integrator k integrates the difference of its two neighbours' outputs through unit resistors, and the first and last also integrate their own output, which stands for the terminations. The input leg is two unit resistors in parallel, because the doubly terminated ladder halves the signal and the passband gain is 0 dB. Every leg is a one-hot resistor of four res_xhigh_po segments, and the 4 MHz mode takes the tap after three, so the capacitors are shared by both modes.

The filter is modelled as a differential half circuit with one two-stage Miller OTA for each integrator (transconductances, stage resistances, node capacitances, Miller capacitor and nulling resistor), the banks with their extracted wiring, and each output's plate, wiring and load capacitance. A leg from the other half is a crossed element. The model gives the transfer function, its poles and the loop gain of each integrator. Until the OTA's own benches measure it, the OTA takes the start values of the prototype spec, 150 MHz at tt and 30 % less or more at the slow and fast corners.

Predistortion moves the six poles of the model at tt back onto the Butterworth poles of both modes together, by a factor on each capacitor. The ladder is symmetric, so a solution and its mirror image meet on the symmetric line, and a symmetric correction cannot remove the Q enhancement of the highest pole pair. The fit therefore leaves that line, with the third and fourth capacitors moving in opposite directions. Of the two mirror solutions, the one whose smallest capacitor is larger is kept.

The R factors come from the kit's res_xhigh_po model at each corner's sheet resistance, head factor, temperature and substrate bias. ngspice does not apply the body's temperature coefficients, because the body's value depends on its own voltage and becomes a behavioural resistor, so the simulated resistor hardly moves with temperature. The bank is placed so that the needed codes of the model and of the simulation both lie inside the span. The C factors come from the kit's MIM area term and edge growth, and the bank's wiring, which does not follow the cap corner, comes from the extracted 1.55 um and 3.5 um banks (tests/fixtures/bank_tt). Below 1.55 um the wiring of the 1.55 um bank is kept, because the lanes do not narrow.

Each bank is C(code) = (15 + code) units plus its wiring, and must keep C(31) at least 3 C(0) at the low cap corner. The tt code sets the middle of the span. It is the highest code at which every corner and crossing needs a code from 0 to 30, one code being kept free at the top. The trim picker's rule is modelled by taking, at each corner, the code whose corner error is least.

The heaviest load of each OTA is its integrator alone: its own bank from output to input at code 0 and at code 31, the legs into its input driven from ground, the legs from its output to other virtual grounds, its own feedback leg, and the plate, wiring and 0.5 pF load capacitance from its output to ground. params/lpf6.toml gives these for every corner in the form that the loop and cmfb benches build from kit devices (the bank cell at a code and one-hot legs of the mode's segments).

Each planted fault is predicted with the same model before it is planted, on the simulated resistor. The halved second-stage current takes gm2 down by a factor of root 2 and the second stage's gain up by the same factor. The tenth of the Miller capacitor keeps gm1, so ft rises tenfold. The open MSB via of the third integrator's bank takes its 16 units and their wire out of the bank, and the corner is judged at the best code of the faulty filter. With the start-value OTA only the Miller cut is predicted to fail its margin row. The others are predicted to pass and are expected to become listed misses once planted, and the open MSB is predicted to move the corner by less than the row's width, because the picker finds a code at which the other banks make up for the missing units. These predictions are rerun when the OTA's measured figures replace its start values.

The model leaves out the series resistance of the bank switches and of the one-hot switches, the resistors' mismatch, and the bank's DNL. A 4 um one-hot switch is about 3 kOhm at ss, 0 C and 3.0 V (the 1 um figure of the capacitor bank section of the README, scaled), 5 % of a 4 MHz leg, so the one-hot switches must be sized with the filter or be added to the model. Banks under 1.55 um have not been built and extracted, so their wiring is the 1.55 um bank's.

Unit resistor
~~~~~~~~~~~~~

The unit resistor is 80 kOhm, the plan's value. Units shrink with a larger resistor until the smallest bank meets its span at the low cap corner, and then the needed codes spread past the span. The area estimate below draws the twelve banks and the 28 one-hot resistors for each unit resistor and adds the plan's budgets for the OTAs (18,000 um2), the bias and logic (2,000 um2) and the routing (11,000 um2). 80 kOhm gives the least area of the estimate. 90 kOhm saves nothing, because the end banks are held at their least size by the span, and its lowest code gives a larger quantisation error.

.. include:: lpf6_synthesis.rst

Requirements
------------

Each capacitor bit has its bottom plate, which carries the larger parasitic to the substrate, on the OTA output. Its switched plate goes to the OTA input when the bit is on, and through the bit's off switch to its own OTA output when the bit is off. An off capacitor is then shorted and holds no charge, and a code step moves no common-mode charge onto the virtual ground. No bank plate is tied to vcm or vss. The vcm port drives only gates and carries no signal current, so a resistive divider of up to 50 kOhm can set it.

A testbench steps the input common mode at code 0 with vcm fed through a 50 kOhm source, and requires the outputs to settle without ringing. A second testbench steps the trim code from 15 to 16, from 16 to 15 and from 7 to 8 in both modes at every corner.
