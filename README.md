# longleaf-analog

longleaf is a Python library that draws SKY130 thick-oxide (g5v0d10v5) analog layout with klayout.db. Each cell is made from a parameter set and yields a GDS, a SPICE subcircuit written apart from the layout, and a size report in um2. The same parameters always give the same bytes. The library is being proved on lpf6, a fully differential 6th-order Butterworth active-RC low-pass filter with 3 MHz and 4 MHz modes and a 5-bit capacitor trim, and on ota, the two-stage Miller OTA with common-mode feedback that the filter is built from.

## Cells

The cells are drawn from the kit's periphery rules, because the kit's KLayout PCells do not load. Every cell carries its own taps, labels its ports on metal in its top cell, and has a boundary on layer 235/4 that equals its bounding box. Implants, hvi and the pfet's n-well reach the boundary on the sides, so two copies abut at the cell's own pitch and merge into one body net. Every diff and tap lies at least 0.18 um inside the cell's own hvi (diff/tap.22), and every n diffusion at least 0.185 um inside its own hvntm (hvntm.3), so a cell meets both rules alone, without a neighbour's hvi or hvntm.

| Generator | Cell name | Parameters | Ports |
|---|---|---|---|
| `longleaf.cells.mos` | `nfet5_w4_l0p5_nf2_m1`, `pfet5_...` | kind (nfet or pfet), total W and L in um, fingers nf, multiplier m | d, g, s, b |
| `longleaf.cells.ring` | `ring_ptap_w2_h2`, `ring_nwell_...` | kind (ptap or nwell), width and height of the clear box inside in um | b |
| `longleaf.cells.resarray` | `resx_w0p35_l4_n4_d1` | segment width w (a res_xhigh_po width) and body length l in um, segments, dummies at each end | p, n, b |
| `longleaf.cells.capbank` | `mim_s1p55` | side of a square cap_mim_m3_1 unit in um | top, bottom (met4) |
| `longleaf.cells.onehot` | `onehot_w0p35_l3p5_n4_t3_4_s4_nf2` | segment w and l, segments, the taps used (one for each mode), switch width and fingers | a, v, g3, g4 (one gate for each tap), b |
| `longleaf.cells.capbank` | `capbank_s3p5_b5_f15_w1_st` | unit side in um, bits, fixed part in units, stack, switch width for each unit in um | in, out, t0 to t4, tb0 to tb4, vdd, b |
| `longleaf.cells.pair` | `pair_nfet5_w20_l1_nf4_cc_d1` | kind, W and fingers of each side, L, pattern (interdigitated or common_centroid), dummy units at each row end | da, db, ga, gb, s, b |
| `longleaf.cells.mirror` | `mirror_pfet5_w2_l1_r1_1_2_4_d1` | kind, finger width w and L, ratios in units (input first), dummy units at each end | in, o1 and on, s, b |

A transistor is one row of nf times m fingers of W/nf each, sources and drains alternating from a source at the left. The gates are joined by a poly bar above the diffusion, contacted over every source column, with the g pad over the first one. The drains rise to a met1 bus beside the g pad, the sources fall to a met1 bus under the diffusion, and a body tap strip with its met1 runs along the bottom edge. The subcircuit holds one kit instance for each finger and never uses m=.

A finger is 0.42 um to 14.3 um wide and L is 0.5 um to 20 um. Sizes past the kit's model bins are refused with an error that names the bin. The widest bin ends at 100 um a finger in the libs.tech/ngspice models, and the longest ends at 20 um in the libs.tech/combined models, which signoff simulates. The 14.3 um bound comes from Magic's latch-up rules LU.2 and LU.3, which grow each tap contact by 14.915 um and flag diffusion outside that reach. A wider finger is refused with an error that names the rule and the least finger count that fits, because the one tap strip under the row reaches no farther.

A second tap strip above the gate bar was weighed against this error and not drawn. It would raise the cell by at least 0.38 um (the met1 spacing above the g pad, the body met1 and its tap), and it pays only when fewer, taller fingers save more than that. The table compares the smallest cell with one strip against the smallest with fingers over 14.3 um and that rise added. Both come from the cell outline of `longleaf.cells.mos` at commit b7e1723, and the two-strip cells are estimates, not drawn cells.

| Device (W/L in um) | One strip | Two strips |
|---|---|---|
| pfet 60/1 | 6 fingers, 101.6 um2 | 4 fingers, 105.5 um2 |
| pfet 200/0.5 | 16 fingers, 195.4 um2 | 8 fingers, 197.2 um2 |
| nfet 200/0.5 | 16 fingers, 188.3 um2 | 8 fingers, 187.4 um2 |
| pfet 400/1 | 32 fingers, 607.1 um2 | 16 fingers, 585.6 um2 |

One strip gives the least area, or comes within 0.5 %, for devices up to 200 um. The OTA's widest device is expected near 200 um (a second-stage pfet at L = 0.5 um for its share of 0.65 mA), so one strip is kept. A second strip would save 2 to 4 % only on devices of about 400 um.

A guard ring leaves its box clear of every layer. The p-tap ring is a tap ring in psdm. The n-well ring is an n-tap ring in an n-well ring, and its box must be at least 2 um on each side, the spacing of 5 V wells across the hole. Both lie in hvi.

A resistor array is a row of equal res_xhigh_po segments joined in series from p to n, head to head, with dummy segments at both ends shorted to the body. Heads and contact slots are drawn as the kit's device generator draws them. A p-tap ring at 0.48 um from the poly (poly.9) carries the body port b, and the dummies are tied to it.

A MIM unit is one square cap_mim_m3_1 with its top plate on met4 over the capm and its bottom plate brought up through via3 to a met4 strip beside it, both drawn as the kit's device generator draws them. The unit keeps half the 1.2 um bottom-plate spacing (capm.2b) to its boundary. `longleaf.cells.capbank.mim_farads` gives its capacitance from the kit's area term and edge growth at the typical, high and low cap corners.

The one-hot resistor follows Fig. 2(b) of "A multi-standard active-RC filter with accurate tuning system". The string runs from a, and tap k, the node after k segments, has an nfet switch to v, the OTA's virtual ground in the filter. Exactly one gate is high, so the resistance is k segments plus one switch, and the unused tail hangs on v. The switches sit in a row under the string, and each tap reaches its switch's drain through met2.

## Capacitor bank

A capacitor bank is the trimmed feedback capacitor of one integrator side. Its capacitance from out to in is C(code) = (fixed + code) C_unit, with bit k made of 2^k units, so C(top) is at least 3 C(0) before wiring when the fixed part is at most half of the top code. Every unit is a square cap_mim_m3_1 of the bank's own side, and a stacked bank adds a cap_mim_m3_2 of the same size over each unit's met4 plate. The bottom plate is one met3 sheet on out, joined by a met5 sheet over the stacked plates. It sits on the OTA output because it carries the larger parasitic to the substrate. The met4 plates of the fixed part are the port in, the OTA input.

| Port | Use |
|---|---|
| in | OTA input (virtual ground at vcm), met3 |
| out | OTA output and the bottom plate, met3 |
| t0 to t4 | trim bits, at vss and vdd levels, high turns a bit on, met2 |
| tb0 to tb4 | complements of the trim bits, met2 |
| vdd | n-well of the p switches, met1 |
| b | substrate and the body of the n switches, met1 |

In the abutted pair, b is one net through the substrate, and each copy keeps its own n-well and vdd.

The units stand in rows of one net each, where a net is the fixed part or one bit. Units of one net stand 0.84 um apart (capm.2a and cap2m.2a) and share one met4 plate, the top plate of cap_mim_m3_1 and the bottom plate of cap_mim_m3_2, so that no unit needs a lane of its own. Rows of different nets stand 1.48 um apart between their capm2, which keeps their plates 1.2 um apart (cap2m.2b) and each capm2 1.34 um from the other net's met4 (cap2m.11). The met3 bottom plate is one sheet on out under the whole array.

Every net owns a left row end, where its plate leaves the array as one met4 strip into the switch column, because a plate walled in by other nets has no way out. A net too small to fill a row takes the left end of a row whose right end belongs to a larger net, 0.64 um further apart, and that larger net's units join its own rows through their shared plate. `longleaf.cells.capbank` tries every column count and every order of the nets' blocks of rows, and keeps the arrangement of least area whose switches fit beside their row ends. A 5-bit bank with a fixed part of 15 comes out in six rows of eight places or eight rows of six, with the MSB, the fixed part and bit 3 each filling rows, and bits 0 to 2 at the left ends of rows that they share with them. Dummy units close the array in a row below it, a row above it and a unit at each row's right end, all on one met4 plate. A tab left of the lower row shorts that plate to the bottom plate through via3 and to the met5 sheet over the stacked plates through via4, so the ring and met5 are on out.

Each bit's three switches stand in one row beside its row end, on switch, off nfet and off pfet from the outside in, and the rows of all bits stack up the switch column in the order of their row ends. The bit's strip drops through via3 to a met3 landing, which reaches the bit's met2 plate line through via2 and may run up or down to it. The plate line takes the three drains. The on switch's source reaches a met3 bar of in at the outer edge, and the off switches' sources reach a met3 bus of the bottom plate beside the array. The gate lines t and tb run outward in met2 to the cell's left edge, where their ports are. The p halves share one n-well along the column. The column keeps 1.34 um between its met3 and the capm (capm.11), and the input's bar and strip keep the same from a neighbour's ring.

Each bit has an on switch, an nfet from its plate to in with gate t, and an off switch, a transmission gate from its plate to out whose nfet takes tb and whose pfet takes t. An off capacitor is thus shorted and holds no charge, and no plate is ever tied to vcm or vss. Every switch is switch_w wide for each unit of its bit, so every bit has the same time constant, drawn in the fewest fingers that the body tap reaches (14.3 um a finger, LU.2 and LU.3). Each finger is a MOSFET of the extracted filter, which is held to 800. The off switch has the output at its source. With vdd at 3.0 V and the output at vcm plus 0.4 V, an nfet alone passes nearly nothing at ss and 0 C, so the pfet half carries that case (`tests/test_capbank.py`, test_off_switch_needs_its_p_half).

| 1 um switch at ss, 0 C, vdd = 3.0 V | Output at 1.1 V | 1.5 V | 1.9 V |
|---|---|---|---|
| nfet | 4.9 kOhm | 12.1 kOhm | 5.5 MOhm |
| pfet | 208 MOhm | 65 kOhm | 20.4 kOhm |

The trim logic drives t and its inverter drives tb, so both halves conduct together for one inverter delay while a code changes, and out is shorted to in through two switches. This is accepted. Both nodes sit at vcm, so the short moves no common-mode charge and disturbs only the differential state of the integrator whose bit changes. The trim code is set during calibration, not while a signal passes, and the filter's trim_step row will test such steps.

A unit is at least 1 um a side (capm.1), 1.2 um when stacked, because its capm2 must hold a via4 (cap2m.4), and at most 20 um (capm.6). The table gives every bank of params/primitives.toml, the filter's six banks among them, drawn before the change (40b641a, units in columns with a lane each) and in rows of one bit as built at a3deeff, from the size reports. The capm share counts the capm footprint, dummies included, and a stacked bank has as much capm2 over it. Fingers count the MOSFET fingers of the switches. The filter's banks before the change are the synthesis sizes of that commit.

| Bank | Size before (um) | Area before (um2) | capm share before | Fingers before | Size after (um) | Area after (um2) | capm share after | Fingers after |
|---|---|---|---|---|---|---|---|---|
| capbank_s1p55_b5_f15_w0p42_st | 37.54 x 43.535 | 1634 | 12 % | 27 | 31.330 x 24.640 | 772 | 22 % | 15 |
| capbank_s3p5_b5_f15_w1_st | 53.14 x 63.375 | 3368 | 29 % | 48 | 51.250 x 40.240 | 2062 | 42 % | 18 |
| capbank_s1_b2_f1_w0p42 (for quick runs) | 12.66 x 15.905 | 201 | 9 % | 6 | 12.220 x 12.080 | 148 | 8 % | 6 |
| capbank_s1p7_b5_f15_w0p42 (unstacked) | 25.00 x 45.595 | 1140 | 20 % | 15 | 26.320 x 26.440 | 696 | 28 % | 15 |
| capbank_s1p2_b3_f3_w0p42_st (least stacked unit) | 31.66 x 22.625 | 716 | 6 % | 21 | 15.940 x 18.580 | 296 | 10 % | 9 |
| integrator 1, 1.365 um before and after | 36.06 x 41.685 | 1503 | 10 % | 27 | 29.665 x 23.380 | 694 | 19 % | 15 |
| integrator 2, 2.695 um before, 2.655 um after | 46.70 x 56.385 | 2633 | 22 % | 27 | 34.285 x 40.515 | 1389 | 35 % | 15 |
| integrator 3, 3.7 um before, 3.64 um after | 54.74 x 65.435 | 3582 | 31 % | 48 | 52.510 x 41.360 | 2172 | 43 % | 18 |
| integrator 4, 2.855 um before, 2.815 um after | 47.98 x 58.085 | 2787 | 23 % | 27 | 35.405 x 42.070 | 1489 | 36 % | 15 |
| integrator 5, 2.615 um before, 2.58 um after | 46.06 x 55.365 | 2550 | 21 % | 27 | 33.760 x 39.800 | 1344 | 34 % | 15 |
| integrator 6, 1.435 um before, 1.425 um after | 36.62 x 42.385 | 1552 | 11 % | 27 | 30.205 x 23.640 | 714 | 20 % | 15 |

The filter's twelve banks take 29,214 um2 before and 15,603 um2 after, and their switches 324 fingers before and 186 after. Stacked banks of 3.1 um and 1.8 um with the synthesis's switch widths (0.88 and 0.5 um) have a capm share of 39 % and 25 %. An unstacked bank carries about the same wiring on units of half the capacitance, so its span is the lower one, and the bank bench measures only stacked banks.

The bank bench (benches/bank.sp) holds in at vcm and drives out with 1 V of AC at 1 MHz, at every code in one ngspice start for each corner. The current that each bank passes into in gives C(code), and `longleaf.measure.bank` prints span_ratio (C(31)/C(0)), dnl_lsb and inl_lsb against the end-point line, lsb_ff, c0_ff, and load_ff, the capacitance that out sees at code 0. Off bits held at vss would add 31 units to load_ff. The figures below come from `signoff run signoff/primitives.toml` at commit 474e111 on the extracted banks, at the five corners of the primitives limits. The two ss corners differ by under 0.3 %, as do the two ff corners, so each pair has one line, at 0 C.

| Bank | Corner | span_ratio | dnl_lsb | inl_lsb | c0_ff | load_ff |
|---|---|---|---|---|---|---|
| 3.5 um | tt | 3.053 | 0.10 | 0.11 | 858.7 | 1070.3 |
| 3.5 um | ss | 3.055 | 0.09 | 0.10 | 997.6 | 1203.7 |
| 3.5 um | ff | 3.051 | 0.12 | 0.13 | 734.2 | 944.8 |
| 1.55 um | tt | 3.049 | 0.23 | 0.25 | 194.8 | 291.7 |
| 1.55 um | ss | 3.052 | 0.19 | 0.20 | 236.9 | 332.2 |
| 1.55 um | ff | 3.045 | 0.28 | 0.30 | 158.9 | 254.8 |
| integrator 1, 1.365 um | tt | 3.051 | 0.15 | 0.19 | 156.6 | |
| integrator 1, 1.365 um | ss | 3.054 | 0.12 | 0.16 | 192.3 | |
| integrator 1, 1.365 um | ff | 3.048 | 0.19 | 0.24 | 126.5 | |
| integrator 6, 1.425 um | tt | 3.050 | 0.29 | 0.29 | 168.5 | |
| integrator 6, 1.425 um | ss | 3.053 | 0.23 | 0.24 | 206.3 | |
| integrator 6, 1.425 um | ff | 3.046 | 0.35 | 0.36 | 136.7 | |

Every bank meets the span row with 1.5 % to spare and the DNL stretch row of 0.5 LSB, so the fixed part keeps its 15 units. Before the change the 1.365 um bank spanned 3.002 at ff_cold with a DNL of 0.85 LSB (40b641a). The other filter banks lie between these lines (spans 3.046 to 3.055, DNL 0.08 to 0.16 LSB, INL 0.08 to 0.13 LSB). The strips leave a plate's wiring nearly proportional to its units, so the DNL fell, and the wiring of the 1.55 um bank fell from 27.9 to 21.4 fF at code 0 and from 1.57 to 1.31 fF a code.

## Pairs and mirrors

Pairs and mirrors are built from one two-finger unit, a transistor cell of `longleaf.cells.mos` with its drain between two sources, abutted in rows. Every pad of a unit rises in met1 to the top of a channel of met2 tracks above its row and meets its own track with a via1. Each stub therefore crosses every track of its channel, so the two sides of a pair see the same contacts, crossings and metal lengths and differ only in the track that each via lands on. The source buses of a row are joined by one met1 bar. A dummy unit ends each row, with gate, drain and source tied to its body strip.

A pair puts side a and side b in one row as a b b a a b b a for the interdigitated pattern. The common-centroid pattern uses two rows, a b a b over b a b a, whose tracks are joined through met3, side a at the left end and side b at the right. Both patterns give the two sides one centroid when each side has an even number of units, so both take fingers in a multiple of 4. An odd count n of units a side leaves the sides at least 1/n of a pitch apart, along the row or across the two rows, so fingers 2, 6 and 10 are refused with the nearest counts that work. The pair sits in a guard ring of `longleaf.cells.ring`, a p-tap ring for nfets and an n-well ring for pfets, at 0.4 um from the rows. The body strips of the rows run out to the ring's metal, and the box of an n-well ring is filled with n-well. The ring is the port b. signoff's lvs holds the ring's connection to b but not its presence, because without the ring the body still reaches b through the body strips of the rows and the substrate. `make check-guard` holds its presence.

| Port | Pair | Mirror |
|---|---|---|
| da, db | drains of side a and side b, met2 | |
| ga, gb | gates of side a and side b, met2 | |
| in | | gate and the drain of the diode-connected input, met2 |
| o1 and on | | drain of each output, met2 |
| s | the tail, met1 | the sources, met1 |
| b | the guard ring, met1 | the body strip, met1 |

A mirror has one row. Each next unit goes to the device that lags its share of the row furthest, so every output is spread along the row. Its gates all rise to the in track, which also takes the input's drains. A ratio counts units of two fingers.

`python -m longleaf.measure.centroid GDS` names every device of a pair or mirror by the net of its drain, and prints its finger count and the centroid of its gate area. The table gives the built sizes at commit a3deeff. The two sides of every pair, and the outputs of 2 and 4 units of the bias mirror, sit on one centroid to the 0.1 nm of the printout. An output of a single unit sits half a unit pitch from the row's centre.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| pair_nfet5_w20_l1_nf4_id_d1 | 21.43 x 10.705 | 229.4 |
| pair_nfet5_w20_l1_nf4_cc_d1 | 14.95 x 19.72 | 294.8 |
| pair_nfet5_w20_l0p5_nf4_id_d1 | 15.43 x 10.705 | 165.2 |
| pair_nfet5_w20_l0p5_nf4_cc_d1 | 10.95 x 19.72 | 215.9 |
| pair_pfet5_w20_l1_nf4_cc_d1 | 16.82 x 20.73 | 348.7 |
| mirror_nfet5_w2_l1_r1_4_d1 | 22.68 x 5.21 | 118.2 |
| mirror_pfet5_w2_l1_r1_1_2_4_d1 | 35.30 x 6.38 | 225.2 |

The interdigitated pair is smaller than the common-centroid one at the same size, because the second row brings its own channel and body strip.

## OTA

The OTA is drawn in xschem on the kit's symbols (xschem/ota.sch, its symbol xschem/ota.sym and xschem/xschemrc), with its sizes in params/ota.toml. `make` netlists it with `xschem -n -s -q -x` as a subcircuit of its ports and rewrites the sch_path line relative to the repository, so views/spice/ota.spice is the same from any checkout. The schematic holds every dummy that the layout draws, each with all its terminals on the body, so that LVS compares every device.

`longleaf.blocks.ota` draws the layout, build/gds/ota.gds and its size report, from the same parameter file, so a new size gives a new layout without new code. Two rows of primitives stand about the centre line, the right half mirrored, and one channel between them joins their pins.

| Part | Row | Drawn with |
|---|---|---|
| input pair M1, M2 with its dummy units | bottom, on the centre line | `longleaf.cells.pair`, inside its p-tap ring |
| second-stage sinks M7, M8, each under its stacked Miller capacitor | bottom, outer ends | `longleaf.cells.mos`, with the capacitor drawn over it |
| CMFB pair M9, M10, bias diode MB0, start-up switches MK4 to MK6 | bottom | `longleaf.cells.mos` |
| sense resistors RS1, RS2 with the feed-forward capacitors CF1, CF2 over them | top, on the centre line | one `longleaf.cells.resarray` string |
| loads M3, M4, second stage M5, M6, CMFB loads M11, M12, start-up MK1, MK3 | top, under one n-well | `longleaf.cells.mos`, flipped so that their pins face the channel |
| nulling resistors RZ1, RZ2 | top | `longleaf.cells.resarray` |
| tail MT, CMFB tail MCT, start-up MK2 | top, outer ends | `longleaf.cells.mos`, flipped |

`longleaf.blocks.route` routes the channel. Every net gets one met2 track, and every pin a met3 stub from a via stack on the pin to its track. A stub keeps met3.2 from the stubs of other nets and capm.11 from every capacitor of another net, and two stubs of one net share their via2 or keep via2.2. Nets with pins only below the channel take the lowest tracks and those only above the highest. A stub that finds no place between stubs from the other side puts its net's track beyond theirs, and the channel is drawn again. A stub blocked by stubs from its own side is placed first in the next attempt. A layout that cannot be routed is refused with the nets in the way named. The ports are met2 pins at the tracks' ends, vdd the met1 rail over the top row and vss the met1 strip under the bottom row.

The testbenches are drawn in xschem as xschem/ota_*_tb.sch, and `make` netlists them into benches/ the same way, with xschem/benchrc, which writes a plain deck instead of a subcircuit. `make views` copies them there. The cmfb bench is `python -m longleaf.measure.cmfb`, which follows each sense string from its output through joints that hold nothing else, so that it finds the resistors in the extracted netlist too, where a net may be split into pieces. doc/ota.rst describes the design and the layout and gives the figures on both netlists.

## Filter

The filter's schematic xschem/lpf6.sch is written by `python -m longleaf.blocks.lpf6 params/lpf6.toml params/lpf6_top.toml`, from the synthesis's sizes and from the top level's bias mirrors and driver devices. It places six OTAs on xschem/ota.sym, the twelve banks and 28 one-hot resistors of the synthesis, one nfet mirror and six pfet mirrors, and the trim and mode inverters on the kit's symbols. `longleaf.views.symbol` writes a symbol for each primitive that it places, and the schematic and each symbol name their generator in their first line. `make` builds those primitives with the others, rewrites the schematic when its sources change and netlists it into build/spice/lpf6.spice, to which it appends the primitives' subcircuits. doc/lpf6.rst describes the design and gives its figures.

`make` draws the filter's layout build/gds/lpf6.gds with `python -m longleaf.blocks.lpf6_layout params/lpf6.toml params/lpf6_top.toml params/ota.toml params/lpf6_layout.toml`, from the same instances and nets as the schematic. The six integrators stand in one row in signal order. Each is a slice of a column of legs, the OTA turned upright with its inputs and outputs at its ends, and its two banks mirrored about the OTA's centre line. The trim and mode inverters stand left of the first slice and the bias mirrors in a row above the slices. Every pin leaves its cell by a jog to a node of a 0.7 um grid outside the cell, and the nets are routed on that grid in met2 across and met3 along, summing nodes first, by `longleaf.blocks.maze`. A net that finds no path takes up the nets in its way, which are routed again after it. No wire crosses a cell. The spacings between the parts are the parameters of params/lpf6_layout.toml, so a new spacing or a new part size gives a new layout without new code. The size report build/reports/lpf6.toml gives the whole filter and build/reports/lpf6_parts.toml the area of each part (doc/lpf6.rst, Layout).

The trim bench benches/lpf6_trim.sp searches the best code of each mode in one ngspice start. The post script `python -m longleaf.measure.trim` picks, among neighbouring codes whose corners lie either side of the target, the code nearest it, and refuses a target outside the sweep.

| Bench | Deck | What it runs | Figure |
|---|---|---|---|
| trim | benches/lpf6_trim.sp | the code search of each mode by AC | corner error, peaking, attenuation |
| supply | benches/lpf6_supply.sp | the operating point of each mode | idd_ma |
| im3 | benches/lpf6_im3.sp | the 4 MHz mode's code search, then two tones of 0.4 Vppd at 1.6 and 2.0 MHz | im3_dbc, by `python -m longleaf.measure.im3` |
| ramp | benches/lpf6_ramp.sp | vdd from 0 in 10 us from zero state, without rshunt or nodesets | startup_mv |
| vcm_step | benches/lpf6_vcm_step.sp | a 100 mV step of the input common mode at code 0, vcm through 50 kOhm | settle_mv |
| trim_step | benches/lpf6_trim_step.sp | codes 15 to 16 and back, and 7 to 8, in each mode | worst_share |

The benches run on the extracted filter, whose nets inside an OTA are named xotaK_NET. Each deck that sets nodesets reads every net that they name after its first operating point (benches/lpf6_nets.inc), so a nodeset on a net that the netlist does not hold voids the run. The decks share their nodesets (benches/lpf6_nodesets.inc), the code search (benches/lpf6_search.inc) and two small steps of their control sections through `.include $ROOT/benches/...`, which signoff expands in each run's deck. `python -m longleaf.measure.im3` takes IM3 from one FFT over a whole number of periods of both tones, as the worse of the two third-order products against the weaker tone, and first checks that the deck ran the code that the trim picker takes from the deck's own sweep.

`python -m longleaf.synth.faults params/lpf6_prototype.toml --ota-figures build/signoff/ota/spec/values.csv --fault-runs build/signoff/ota/faults` predicts the filter's two OTA faults on the synthesis model, with the unity-gain frequency and DC gain that the OTA's last signoff run measured for the design and for each faulty OTA (doc/lpf6.rst, Planted faults).

`python -m longleaf.measure.spread` draws the kit's mismatch onto the resistors and MIM capacitors of the transfer-function check's model and prints the spread of the corner and peaking at one code, with the resistors and the capacitors alone and together (doc/lpf6.rst, Mismatch).

## Set-up

The tools `signoff`, Magic, Netgen, KLayout, ngspice and xschem must be on PATH with the sky130A PDK in `$PDK_ROOT`. Two commands set up everything on a fresh machine.

| Command | Result |
|---|---|
| `make` | makes build/venv with the package and its dependencies (klayout, numpy, scipy, sympy, pytest), then builds every cell of params/primitives.toml and its abutted pair into build/gds, build/spice and build/reports, the OTA's layout build/gds/ota.gds and its size report from params/ota.toml, its netlist build/spice/ota.spice from xschem/ota.sch, the filter's primitives from params/lpf6.toml and params/lpf6_top.toml, the filter's netlist build/spice/lpf6.spice from xschem/lpf6.sch, and the filter's layout build/gds/lpf6.gds with its size reports from params/lpf6_layout.toml |
| `make test` | the unit tests |

`make` stops with an error that names the parameter file when the file is missing or is not valid TOML, when a section is not a list of entries, or when an entry holds an unknown or missing key or a size that its generator refuses. The error names the entry and the key, as in "unknown key 'colour'". It stops in the same way on params/ota.toml when a table other than ports, device and layout is present or one is missing, or when [layout] or a device holds an unknown or missing key, an unknown kind or a value of the wrong type, as in "params/ota.toml: [device.MT]: unknown key 'width'".

`make views` copies the built netlists and reports into views/, where they are committed. `make check-rings` runs the guard-ring connectivity check. `make check-guard` runs the guard-ring rule on every built OTA, pair and filter, and `make check-guard GDS=file` on any one layout. `make synth` runs the synthesis module on params/lpf6_prototype.toml, writes its unrounded values to params/lpf6_unrounded.toml and renders params/lpf6.toml and doc/lpf6_synthesis.rst from them, all three committed. `make check-synth` is the synth stage of CI. `make check-tf` compares the extracted filter of the last `signoff run signoff/lpf6.toml`, solved as a transfer function at tt, with that run's trim bench, and is the check-tf stage of CI after it (doc/lpf6.rst, Transfer-function check). `make long` runs what CI leaves out: 60 mismatch samples of the OTA and its shortest benches at the crossings (doc/crossings.rst). `bash .ci/run` is the whole CI run.

## Synthesis

`longleaf.synth` sizes lpf6 before it is drawn. It is described, with its figures, in doc/lpf6.rst.

| Module | Contents |
|---|---|
| `longleaf.synth.ladder` | element values and pole Qs of the Butterworth ladder, exact with sympy |
| `longleaf.synth.leapfrog` | the integrators of the leapfrog, the differential half circuit with two-stage OTAs, its response, corner, peaking, attenuation and loop margin |
| `longleaf.synth.qerror` | Eq. 1 of "A multi-standard active-RC filter with accurate tuning system" (section 2.1) and the Q error of a two-integrator loop in the model |
| `longleaf.synth.kit` | the kit's MIM area term and edge growth and its res_xhigh_po model at each corner, read from the kit's parameter files |
| `longleaf.synth.switch` | the on resistance of the one-hot switch at every corner and crossing, measured with ngspice on the kit and written as the prototype's [[switch]] tables |
| `longleaf.synth.bank` | bank sizing with extracted wiring, and `python -m longleaf.synth.bank` to measure that wiring from the bank bench's sweeps |
| `longleaf.synth.design` | predistortion, bank placement, the best code at each corner, OTA loads, fault predictions and the area estimate |
| `longleaf.synth.values` | the unrounded values, their comparison, and params/lpf6.toml and the manual's tables rendered from them |

`make check-synth` runs the synthesis again into build/synth/lpf6_unrounded.toml and compares it with the committed params/lpf6_unrounded.toml (`python -m longleaf.synth.values compare`). Codes, counts, cell names, leg lists, flags, unit sizes, switch widths, the resistor's segment width and length and the modes' corners must be equal exactly, and every other number within 1e-6 relative, because the last bits of a computed figure follow the host's floating-point kernels. It then renders params/lpf6.toml and doc/lpf6_synthesis.rst from the committed values (`python -m longleaf.synth.values render`) and compares them with the committed files byte for byte. The printed figures are therefore rounded once, from committed numbers, and a figure on a rounding edge prints alike on every host.

The bank's wiring comes from its extracted sweeps, because the model's units alone miss it. The prototype's [[bank]] tables hold that wiring for the 1.55 um and 3.5 um banks, measured at tt with `python -m longleaf.synth.bank`. After the primitives' signoff run, `make check-wiring` (`longleaf.synth.wiring`) measures it again from the bank bench's sweeps of that run, whose report.json must show the spec check passed, and fails when a figure has moved by more than 0.1 fF, twice the rounding of the committed figures, or when a figure, sweep or bench instance is missing. A changed bank therefore fails CI until its wiring is measured again and make synth is run. ngspice does not apply the temperature terms of the res_xhigh_po body, so the R factors are computed both with them and as ngspice runs them, and the banks cover both.

## Sign-off

The required sign-off tool is `signoff`. CI runs `signoff run signoff/primitives.toml`, `signoff run signoff/ota.toml` and `signoff run signoff/lpf6.toml` whole on what `make` has just built, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. The limits files in signoff/ are copies of the locked specification and are never edited here.

| Check | What holds it |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules, alone and abutted | signoff drc |
| span of the capacitor banks at every corner, with DNL and INL as stretch rows | signoff spec, bank bench |
| LVS of the primitives against netlist.py and of the OTA and the filter against their schematics, Magic extraction with Netgen | signoff lvs |
| parasitic extraction, on which every OTA and filter bench runs at the five corners | signoff pex and spec |
| the filter's rows on its extracted netlist at the five corners and, for the mismatch rows, ten samples at tt | signoff spec, trim, supply, im3, ramp, vcm_step and trim_step benches |
| committed views equal the built ones | signoff rebuilt |
| each planted fault of tests/faults/ caught, or listed in signoff/pending (the ota and lpf6 manuals, Planted faults) | signoff faults |
| each guard ring is one net on its taps, labelled b | `make check-rings` (`longleaf.rules.ring_net`), in place of signoff lvs, which refuses an analog schematic that holds no device |
| a closed tap ring of the body type around each input pair, holding nothing else but dummies | `make check-guard` (`longleaf.rules.guard_ring`), because signoff lvs passes an OTA whose pair has lost its ring |
| every diff and tap at least 0.18 um inside hvi (diff/tap.22), and every n diffusion inside hvi at least 0.185 um inside hvntm (hvntm.3), in every built layout, the primitives alone and abutted, the OTA and the filter | `make check-enclosure` (`longleaf.rules.enclosure`), because neither of signoff's DRC decks holds these rules, tested in tests/test_enclosure.py |
| the two sides of each pair on one centroid, finger counts | `make test`, through `longleaf.measure.centroid` |
| same bytes from the same parameters, size report against the bounding box, bad parameters refused | `make test` |
| the OTA's capacitors and resistors mirrored about the centre line, a new size drawn without new code, the channel's spacing and track order | `make test` |
| the trim picker's choice, with unequal candidates in both orders, ends of the sweep, and a target outside it refused | `make test`, tests/test_trim.py |
| IM3 against a cubic nonlinearity by hand, the worse product and the weaker tone in both orders, a window of no whole number of periods and garbled transients refused | `make test`, tests/test_im3.py |
| corner, peaking and passband gain of the extracted filter at tt, from its extracted resistors, capacitors and switches with each OTA told apart by its net names and replaced by the OTA's measured gain and unity-gain frequency, against the trim bench of the same signoff run | `make check-tf` (`longleaf.measure.tf --flat`), tested in tests/test_tf.py against a two-integrator loop by hand, planted legs, banks and modes, and a flat netlist made from the schematic |
| the filter's router keeps every rule that it draws to, its jogs reach free nodes, a walled-in net takes up the net in its way, and the floorplan's parameters are checked | `make test`, tests/test_maze.py and tests/test_lpf6_layout.py, with DRC and LVS of the whole filter in signoff |
| the filter's schematic and symbols are the generator's, and its banks and legs are the synthesis's sizes | `make test`, tests/test_lpf6.py |
| the bank wiring that the synthesis reads equals the bank bench's figures of the same signoff run, within 0.1 fF | `make check-wiring`, the check-wiring stage of .ci/run, tested in tests/test_wiring.py |
| the synthesis's values equal the committed params/lpf6_unrounded.toml, and the committed params/lpf6.toml and doc/lpf6_synthesis.rst are rendered from them | `make check-synth`, the synth stage of .ci/run |

## Simulation cost

The extracted filter holds 766 MOSFETs, one for each finger, under the plan's bound of 800, with 2,004 other devices and 3,330 wiring capacitors. On one core at tt its deck takes 10.5 s to set up and 0.9 s more for the first operating point, an AC solution of the trim bench 0.4 s, an `alter` of a trim input with a new sweep about 1 s, and a time point 14 to 17 ms (lpf6 manual, Layout). Every bench keeps its own deck, because the whole run fits its time without sharing them.

| Stage on two cores | Budget | Measured |
|---|---|---|
| packages, build (the filter's routing 65 s of it), tests, synthesis comparison | 8 min | 4.8 min |
| signoff primitives, bank wiring, signoff ota with its faults | 6 min | 4.7 min, before the OTA's faults left out the filter's routing |
| signoff lpf6: DRC, LVS and extraction of the filter | 8 min | 0.6 min |
| signoff lpf6: the benches at five corners and ten mismatch samples at tt | 18 min | 11.8 min |
| signoff lpf6: three faults, with the builds and extraction of their copies | 12 min | 33.1 min, 28 of them the five ringing transients of miller_tenth_im3, before the im3 deck took reltol 1e-3 |
| own checks and the pending list | 3 min | 0.2 min, check-tf 6.6 s and check-guard 4.6 s on one core |
| whole run | 55 min | over 55 min in a CI run of a clean clone at commit 0eac63d, stopped after 53 min with one transient of miller_tenth_im3 left, before the im3 deck took reltol 1e-3 |

The first two rows were measured in a CI run of a clean clone at commit 4dab208, the lpf6 rows in `signoff run signoff/lpf6.toml` at commit eb07c04 on two cores. The faults run one after another where they build and side by side where they simulate, so the Miller cut runs first. The im3 deck's own reltol of 1e-3 shortens the Miller cut's transients about sevenfold at tt. The closing note of each issue gives the stage times of its own CI run.

## Layout of the repository

| Folder | Contents |
|---|---|
| longleaf/ | the library |
| params/ | parameter sets of the built cells, the prototype spec of lpf6 and its generated parameters |
| signoff/ | sign-off configurations, the locked limits copies and the pending list |
| benches/ | ngspice decks of the signoff benches |
| views/ | committed netlists and size reports, made by `make views` |
| doc/ | reference manual and the design review |
| tests/ | unit tests, tests/cases/ for the project's own inputs and tests/fixtures/ for files from elsewhere |
