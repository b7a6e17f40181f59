# Sizing engine

The engine in lib/sizer sizes the preamp of column_buffer from a specification and the device
tables, and predicts each of its figures at every condition. It sizes the structure that the
structure study fixed (Loop structure document): two halves, each a first pair on diode line loads
in strong inversion, a second pair in weak inversion that steers its tail between two diode nodes,
and comparator copies of ratio m on those nodes. This part covers steps 1 to 4 of the architecture's
engine. The output stage, the compensation and the current budget are not sized yet, and
build:engine stays in signoff/pending for them.

    tclsh bin/aracbs size specs/column_buffer.tcl [--output DIRECTORY]

prints the report and writes sizes.tcl and report.txt to build/NAME/ (or DIRECTORY). A bad
specification, limits file or table stops the command with a message that names the key, file or
line, and nothing is written.

## Specification

specs/NAME.tcl holds one key and its value a line, with comments, and is read in a safe interpreter
in which every command word is a key. Each quantity carries its unit (0.2 uA, 2 kOhm, 10 pF), and
the reader knows V, A, Ohm, F, s, Hz and m with the prefixes f to G. A missing, unknown or repeated
key, a value without a number, an unknown unit and a unit of the wrong kind stop the reader with the
key's path. The limits are read from signoff/NAME.limits.toml through python3's tomllib, whose kit
and supply must agree with the specification's.

| Key | Content |
|---|---|
| cell, kit, supply | the cell name, the kit (ihp-sg13g2 is the only one with tables), 3.3 V |
| levels | the input levels of the benches; the first and last are where one half works alone |
| load, line_time, chop | the ladder, the line time and the chop timing of the benches |
| bias | the generator's current at 27 C |
| crossing | the loop crossing that the diode nodes must stay twice above, until the loop model exists |
| design_cases | conditions beside the limits' corners, by process, temperature and resistor corner |
| error_budget | the shares of the error row: window side, trip-point shift at 3 sigma, chop, settling, R_c |
| structure | reference devices, each half's pair and load lengths, pair fingers, tail and base in multiples of the bias, the copy lengths, the rectifier and boost ratios, the output-device length and the clamp distance |

column_buffer takes the chosen point's currents (tails of three times and bases of one time the
bias). column_buffer_compact takes tails of two and bases of 0.6 times the bias, about two thirds,
for its 3 uA row. Its crossing is that of the chosen point on the compact ladder, 1.63 MHz
(compact_tt of `make crossing_check` in study/half_loop), against 2.47 MHz at ff_cold_rwcs on the
main ladder.

## Conditions and step 1

The conditions are the five corners of the limits table and the design case ff_cold_rwcs. Each takes
the device table of its process and temperature and the bias scale of the generator for its
temperature and resistor corner (architecture, The buffer). Every branch current is its multiple of
the bias times that scale. The pairs are sized at the condition at 27 C with typical devices and
resistors.

## Device tables and narrow fingers

The gm/ID tables hold one 5 um finger (Device tables document). A narrower finger of the same length
needs another gate voltage for the same current density. A 0.3 um sg13_hv_pmos needs 35 to 70 mV
less at tt, and a 0.3 to 0.5 um sg13_hv_nmos of 10 um length 20 to 35 mV more at 1 uA/um and 47 to
98 mV more at 10 uA/um. tables/width.csv.gz holds that shift for fingers of 0.3 to 2 um at every
length and corner of the tables, three densities a decade from 1 nA/um to 10 uA/um, at VSB = 0 and
|VDS| = 1.1 V (characterize/width.tcl, part of `make tables`). The engine reads a narrow device at
the gate voltage where the 5 um finger carries its density, adds the shift, and takes its gm/ID
through the slope of the shift along ln(ID/W). An sg13_hv_nmos diode of 0.34 / 10 um at 0.408 uA and
an sg13_hv_pmos diode of 0.8 / 5 um at 0.1 uA then read within 1.1 mV of a direct operating point,
where the 5 um finger alone is 10 mV or more off (tests/cases/width/narrow.sp).

## Step 2: first pairs and line loads

Each half is solved in coordinates measured from its input pair's rail. The pair's source follows
its gate with its bulk at the rail, its drain sits on the line, and the line loads hang from the
other rail. The first pair takes 0.9 of its weak-inversion peak gm/ID at 27 C where its half works
alone (0.1 V for the PMOS-input half, 3.2 V for the NMOS-input half), with its drain at the 0.15 V
of the headroom rule. Past that share the width grows faster than gm/ID. The line loads take the
lowest gm/ID, the narrowest width at their length, that leaves the pair 0.15 V of drain-source
voltage at every condition, and never less than the kit's 0.3 um.

The raw offset of a half is that of pair 1, of the line loads through the ratio of their gm/ID to
the pair's, and of the second pair over the line gain, in squares. The level at which a half fades
is where its tail, a copy of its reference, reaches the model's saturation voltage.

## Step 3: second pairs, window gain and m

The second pair takes 0.9 of its weak-inversion peak where its half works alone. The window gain of
a half is G = (gm/ID of pair 1)(gm/ID of pair 2)/(gm/ID of the line load), at every condition and at
five levels: both ends, the middle and the fade level of each half, where the other half decides.

A side of the window is f 2 (1 - m k) / ((1 + m k) G). k is the ratio of the copies' currents to the
drawn m, read at the gates' rest, where each clamp holds a gate 0.15 V short of its output device's
threshold, and at the link's diode, with each copy's own finger shift. Copies below the least width
are drawn longer by the ratio instead of narrower. The factor f of each condition, level and side
comes from the chosen point's simulated dead zone (tables/deadzone.csv, written by `make
deadzone_reference` in study/half_loop) and the engine's own G and k of that point
(sizes/chosen_point.tcl). m is the lowest that keeps every side within the side share of the error
budget, 1.8 mV.

## Step 4: copies, links and rectifiers

The copies share two units, one of each type, at the structure's lengths and branch current. Each
unit is at least as wide as keeps it saturated with its drain at the gates' rest at every condition.
The side sigma is that of the comparator's two copies, the link and the link's diode in squares over
G, and it must stay within a third of the trip-point share (0.5 mV at 3 sigma). The closure margin
is the predicted window over the sigma of the four comparator copies, and must be 5 or more. The
pole of the busiest diode node, gm / (2 pi C) with the gates of 4.75 units on it, must stay at twice
the crossing. The units grow for the side sigma and the closure margin only as far as the pole
allows.

Where the three cannot hold together at the structure's current, the report gives the point that the
rules ask for: each unit at the lowest gm/ID that the gates' rest allows, at the longest length
whose diode node holds twice the crossing, and area and current grown together until the side sigma
and the closure margin hold.

## Report and sizes file

The report prints the conditions, the branch currents, each pair's headroom and raw offset, the
window gain and both sides at every condition and level, the side sigma, the closure margin and the
diode-node poles, each with its limit and, where it misses, "predicted to fail". It ends with each
device against the chosen point and the rule that set it. sizes.tcl holds every size, the copies of
each half by the study cell's names and every prediction as a row with its condition, level, value,
unit, bound and source. The engine reads it back.

| Figure | column_buffer | column_buffer_compact |
|---|---|---|
| PMOS-input pair, load, second pair (W / L um) | 31.8 / 1 (4 fingers), 0.34 / 10, 2.39 / 1 | 21.2 / 1 (4 fingers), 0.3 / 10, 1.43 / 1 |
| NMOS-input pair, load, second pair | 26.52 / 2 (4 fingers), 2.64 / 10, 6.52 / 1 | 17.68 / 2 (4 fingers), 1.75 / 10, 3.91 / 1 |
| copy units | 0.3 / 5 and 0.3 / 10 | 0.3 / 5 and 0.3 / 10 |
| m | 0.859, set by the lower side at sf_hot, 3.2 V | 0.866, the same |
| least headroom | 150 mV at ss_hot (NMOS-input) | 151 mV at ss_hot (NMOS-input) |
| raw offset sigma at tt, PMOS-input and NMOS-input | 1.84 and 1.46 mV | 2.42 and 1.81 mV |
| largest side | 1.79 mV | 1.76 mV |
| closure margin | 2.3 to 4.5 | 1.7 to 3.7 |
| copy units the rules ask for | 3.81 / 4.4 and 1.82 / 8.5 at 1.62 uA a branch, 16 times the structure's | 3.25 / 5.3 and 1.58 / 10.4 at 1.14 uA, 19 times |

Both specifications are predicted to fail the raw-offset budget (4 mV at 3 sigma), the side sigma,
the closure margin and the diode-node pole. The units hold the least width for the gates' rest,
because even there the diode nodes fall short of twice the crossing. The closure margin, the side
sigma and the pole hold together only at 16 to 19 times the structure's copy current, which the
quiescent row does not allow. The figures are those of `aracbs size` on each specification.

## Hand checks

At the chosen point (sizes/chosen_point.tcl) at 27 C, against the study's simulations. The tests in
tests/engine.test and tests/width.test hold each check.

| Figure | Engine | Reference | Source |
|---|---|---|---|
| G, PMOS-input half at 0.1 V | 143 /V | 143 /V | hand2.py at the trip points (`make hand_two_stage`) |
| G, the same, from the window | 143 /V | 133 /V | 2.44 mV window of tables/deadzone.csv through the side-factor sum 1.46 |
| G, NMOS-input half at 3.2 V | 96.2 /V | 96.6 /V | hand2.py |
| drain-source voltage of the NMOS-input pair at 3.2 V, six conditions | 191 to 255 mV | 188 to 252 mV, each within 4 mV | vds_mv of `make ratio_1` |
| raw offset sigma, PMOS-input half | 1.88 mV | 1.59 mV (hand 1.89) | `make raw` |
| raw offset sigma, NMOS-input half | 1.43 mV | 1.47 mV (hand 1.46) | `make raw` |
| side sigma at 0.1 V, lower and upper | 0.317, 0.342 mV | 0.286, 0.308 mV; rerun 0.337, 0.342 mV | 40 samples of `make ratio_1_mismatch` at tt |
| side sigma at 3.2 V, lower and upper | 0.499, 0.478 mV | 0.531, 0.558 mV; rerun 0.56, 0.588 mV | the same |
| closure margin at 0.1 and 3.2 V | 7.37, 5.09 | 7.26, 4.71; rerun 9.12, 4.83 | the same |
| level where each tail leaves saturation | 2.50 and 0.713 V | current down a tenth at 2.58 and 0.667 V | fade_start_v of `make deadzone_reference` |
| current of a 1/m PMOS and an m NMOS copy of 0.3 um units | within 2 % | 5 % under the drawn ratio | tests/cases/engine/copy.sp |

The rerun is the tt part of `make ratio_1_mismatch` on the present cell, which now holds the split
stage, the input chopper and the first-pair widths as options. It draws other samples than the run
that the study README tables, and why was not traced.

## Against the study's decks on the engine's sizes

`make engine_check` in study/half_loop draws the engine's column_buffer preamp on the chosen point's
clamps, gate return and output stage and runs the dead-zone and budget benches at the six
conditions, and raw.py at tt. The engine's headroom agrees within 4 mV at every condition, with 150
mV on the PMOS-input pair at sf_hot and 152 mV on the NMOS-input pair at ss_hot. The raw offsets
read 1.58 and 1.50 mV against 1.84 and 1.46 mV predicted.

| Condition | 0.1 V lower, upper (engine) | 0.1 V (decks) | 3.2 V lower, upper (engine) | 3.2 V (decks) |
|---|---|---|---|---|
| tt | 0.706, 0.701 | 0.701, 0.776 | 1.04, 0.521 | 0.912, 0.0412 |
| ss_hot | 0.784, 0.832 | 0.824, 0.882 | 1.66, 0.74 | 1.52, 0.105 |
| ff_cold | 0.616, 0.622 | 0.602, 0.7 | 0.764, 0.343 | 0.702, 0.0514 |
| sf_hot | 0.766, 0.762 | 0.903, 0.825 | 1.79, 0.692 | 1.52, 0.154 |
| fs_cold | 0.658, 0.657 | 0.603, 0.717 | 0.754, 0.343 | 0.689, 0.05 |
| ff_cold_rwcs | 0.656, 0.642 | 0.607, 0.715 | 0.822, 0.367 | 0.744, 0.121 |

Sides in mV. The decks' figures stand. The sides at 0.1 V and the lower side at 3.2 V agree within
18 %, and the largest, the lower side at 3.2 V, reads 9 to 18 % high. The upper side at 3.2 V reads
3 to 13 times smaller on the decks, so the window there nearly closes, and no part of the engine's
window model explains it. tests/misses.txt lists this as engine-study-sides-high. Before the narrow
fingers were modelled, the same decks read up to 35 mV less headroom than predicted on the 0.33 um
line loads, and the m copies below the least width were drawn 0.26 um wide. Both are mended.

## Known limits

- The side factors come from one point. They carry the clamps, the gate return and the 100 nA
  reading of the device window, which the engine does not model.
- The node load of a diode node counts unit gates only, without the output chopper's switches.
- The crossing is an input of the specification until the loop model exists.
- The width table is read at VSB = 0 and |VDS| = 1.1 V for every bias.
