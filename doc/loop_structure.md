# Loop structure

This document fixes the loop structure on which the gm/ID engine (build step 2b) sizes
column_buffer, and gives the rules that the engine takes from the structure study (build step 2a).
The study, its benches and all its tables are in study/half_loop. Every figure below names the make
target of study/half_loop that produced it and the table under build/study/half_loop where it can
be read.

No point of the gate-RC structure, of its second-stage fallback or of the turn-off aid meets the
structure table of the plan in full. The point below is the one with the fewest misses over the
whole table. Its misses stay open in signoff/pending as build:loop_structure.

## Chosen point

The engine starts from the gate-RC structure of the plan at the point
k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 of the study, which has the fewest misses over the
whole table of the six points that were run at every condition and under mismatch: 10 of the 49
judged figures at the seven conditions and 5 of the 9 under mismatch, 15 of 58 in all. The same
structure at K = 1 and m = 0.85 misses 20, and 19 with the turn-off aid, which clears the hot
overshoot and raises the far-end error. The second-stage point B
(stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd) keeps 45 degrees at every corner
and at ff_cold_rwcs, which no gate-RC point does, but it misses the holds, needs 80 um output
devices and takes the supply current past 5 uA under mismatch (14 misses at the conditions and 8
under mismatch, 22 of 58). A count weighs every figure alike. The chosen point has the least
closure margin of the six (2.57 sigma at ff_cold) and the least phase margin at ff_cold_rwcs (17.1
degrees), so it is a start for the engine and not a design.

| Part | Value |
|---|---|
| Halves | phalf and nhalf (form 0): pair, diode loads and cross-coupled pair on the load lines, copies on the lines |
| k, g | 0.65, 4.71 |
| m, n | 0.88, 1/m |
| K | 1.5 |
| Load diodes | 5 / 4.5 um |
| Copies | length 3 um, width scaled from the diodes (xlink 8.25 um, xdownp 7.26 um, xdownn 9.38 um in phalf) |
| Link mirror | 3 / 4 um |
| Floor current | fl = 0.05 (10 nA per line) |
| Gate RC | rhigh of 0.5 MOhm (0.5 um wide, 154 um long) and cap_cmim of 1.4 pF from each gate node to its rail |
| Output devices | sg13_hv_pmos 8 / 0.5 um, sg13_hv_nmos 3.2 / 0.5 um |

Figures of the study decks at every condition (`make corners`, build/study/half_loop/corners.md):

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 41 | 3.26 | 0.284 | 1.42 | 5.29 | 0.785 | 4.41 | 1 | -1 | 3.65 | pm_deg |
| ss_hot | 52.2 | 1.85 | 0.512 | 2.06 | 26.8 | 3.3 | 4.39 | 1.3 | 1.87 | 4.74 | far_error_mv |
| ff_cold | 34 | 4.51 | 0.251 | 1.56 | 2.71 | 0.805 | 4.47 | 0.8 | -0.855 | 3.03 | pm_deg |
| sf_hot | 52.2 | 0.857 | 1.55 | 2.09 | 36 | never | 4.41 | 1.22 | 0.973 | 4.15 | ripple_mv overshoot_mv |
| fs_cold | 25.7 | 5.16 | 0.499 | 1.55 | 4.15 | 0.76 | 4.43 | 0.802 | -0.526 | 3.3 | pm_deg |
| ff_cold_rwcs | 17.1 | 4.93 | 0.349 | 1.53 | 3.28 | 0.79 | 4.47 | 0.8 | -0.568 | 2.48 | pm_deg |
| compact_tt | 27.2 | 2.46 | 0.902 | 1.6 | 83.1 | 0.305 | 4.41 | 1 | -0.829 | 2.85 | pm_deg overshoot_mv iq_ua |

Under mismatch (`make mismatch`, build/study/half_loop/mismatch.md). The ripple and far-end error
of the samples are shown and not judged.

| corner | samples | side_3sigma_mv | side_at | closure_sigma | closure_at | iq_ua | iq_sample | ripple_mv | far_error_mv | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 2.37 | upper at 0.1 V | 3.52 | 0.1 V | 4.76 | s05 | 0.511 | -1.77 | side_3sigma_mv closure_sigma |
| ss_hot | 40 | 2.72 | upper at 0.1 V | 4.99 | 0.1 V | 4.67 | s05 | 1.15 | 2.49 | side_3sigma_mv closure_sigma |
| ff_cold | 40 | 2.09 | upper at 0.1 V | 2.57 | 0.1 V | 4.89 | s05 | 1 | -1.59 | closure_sigma |

## Rules for the engine

### Gate RC against the loop gain

Above the gate zero 1/(2 pi rz cz) the loop gain is about g K gm_in rz gm_out |Z_near| only while
every node between the pair and the gate is faster than the crossing. In the gate-RC structure the
load lines are not. Over the points of `make map` their pole lies at 0.51 to 2.14 MHz, below the
highest crossing of the same point (1.39 to 3.89 MHz) in all but 4 of 173 points, so above the line
pole the lines integrate and g drops out. At rz = 0.5 MOhm the crossing is 2.45, 2.52 and 2.54 MHz
for k = 0.5, 0.6 and 0.7 (map_k, cz 0.35 pF), and the engine must not expect rz to scale with 1/g
in this structure. K and gm_in act directly. K = 1.5 raises the crossing and costs about 6.5
degrees at ff_cold, fs_cold and ff_cold_rwcs (`make corners`, corner_gain).

With the lines fast (second stage, `make stage`), g enters the loop gain and rz must fall with it.
Attempt 2 holds the crossing at 0.5 to 3.9 MHz over the corners with rz = 105 kOhm at k = 0.7,
where the gate-RC points need 0.5 MOhm at k = 0.65. The product g K gm_in rz of these two points at
tt is 4.6 and 18 (gm_in = 7.7 uS at 0.3 uA and a pair gm/ID of 25.8 /V).

In both structures gm_in rz moves with the temperature. The pair's gm/ID at its trip point is 19.8
/V at ss_hot and 32.4 to 37.1 /V at ff_cold (`make hand`, factors table), and rhigh has a
temperature coefficient near -2300 ppm/K. The crossing of the least-margin run moves from 0.5 to
0.7 MHz at sf_hot to 3.9 to 4.9 MHz at ff_cold_rwcs (k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05, and
the second-stage points B and G of `make stage`). The hot end sits near or below the gate zero and
the cold end meets the next pole. rppd has +170 ppm/K in the kit's models and gives back 5.5 to 14
degrees at sf_hot and ff_cold_rwcs in the second stage (B against G), where rz is 105 kOhm (206
um). At the 0.5 MOhm of the gate-RC structure an rppd is 982 um long, and its own capacitance costs
12 degrees at tt (`make corners`, rppd), so rz stays rhigh there.

### Nodes against the crossing

At the crossing of ff_cold_rwcs every pole between the pair and the gate node must lie at or above
the crossing. The plan's rule for the line pole extends to the diode nodes of the second stage.
From the nodes and diodes benches of `make stage` at ff_cold_rwcs:

| Point | Slowest node | Pole (MHz) | Crossing at ff_cold_rwcs (MHz) | pm_deg at ff_cold_rwcs |
|---|---|---|---|---|
| second stage, attempt 2 (B) | da of phalf2, nb of nhalf2 | 5.45 to 5.72 | 3.92 | 46.2 |
| second stage, attempt 3 (P, copies x4) | da of phalf2, nb of nhalf2 | 1.38 to 1.44 | 2.09 | 24.5 |

In the gate-RC structure the load lines are the slowest node. For k = 0.65 with copies at 3 um
their pole is 1.24 to 1.30 MHz at tt (`make map`, map_cz), below the crossing of
k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 (2.78 MHz at tt, 4.35 MHz at ff_cold_rwcs, `make
corners`), and that point keeps 23.6 degrees at ff_cold_rwcs. The rule cannot be met there without
lowering k, which widens the window.

### Trip point of each side and level

The engine sizes the window from the one-sided estimate 2 (1 - m) / ((1 + m) g gm/ID) with the
pair's gm/ID at the hot corners, and takes a factor for each side and level from a simulated dead
zone. For k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 (`make hand`,
build/study/half_loop/factors_*.md) the outer side at each end of the range (upper at 0.1 V, lower
at 3.2 V) is 0.88 to 1.02 of the estimate at every condition, and it sets the worst side. The inner
sides are 0.38 to 0.78 of it. With the factor taken as 1.0 on the outer sides, the worst side at
ss_hot is 1.72 mV for m = 0.85 and g = 4.71, against 1.8 mV in the structure table.

### Copy size for the closure margin

The closure margin does not depend on g or on the pair: the width of the window and its sigma both
scale with 1/(g gm/ID). In current it is

    closure = F x 2 (1 - m) / (1 + m) / sigma_W

where sigma_W adds in squares the current sigmas of the four comparator copies (xupp, xdownp, xupn,
xdownn), and F is the sum of the two side factors (1.35 at 0.1 V at ff_cold for that point). A
copy's current sigma is gm/ID A / sqrt(W L) with the kit's one-device A of 7 mV um (sg13_hv_nmos)
and 4.5 mV um (sg13_hv_pmos), plus a mobility term of 0.5 and 0.4 % um over sqrt(W L). The hand
estimate of `make hand` agrees with the 40 samples within 0.81 to 1.14 (hand over simulated) at tt.
At m = 0.85 a closure margin of 5 asks for sigma_W of 4.4 % at most.

By hand k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 has sigma_W = 5.1 % at tt (xupp, xdownp, xupn and
xdownn at 1.36, 3.59, 1.30 and 3.13 %), and more at the cold corners, where the copies' gm/ID
rises. Its closure margin over 40 samples is 3.2 at ff_cold (`make mismatch`). Four times the copy
area halves every sigma, and the second-stage point with such copies keeps 8.9 to 13.9 sigma. In
the gate-RC structure the copies hang on the load lines and their area sets the line pole. In the
second stage they hang on the diode nodes, whose slowest poles at ff_cold_rwcs fall from 5.45 to
5.72 MHz to 1.38 to 1.44 MHz with the larger copies. At a given current sigma the area goes as
(gm/ID)^2, so the node pole gm/C goes as the copy current over gm/ID: copies at a low gm/ID and a
small area are faster for the same sigma. The fourth attempt of the second stage ran its copies at
a low gm/ID and a quarter of the area with the same current and kept only 36 to 47 degrees, and
more copy current takes iq_ua past 5 uA. No point that was run meets the copy-size rule and the
node rule together.

Each side at mean plus 3 sigma then bounds the pair's gain at the hot corners:

    g gm/ID >= (2 (1 - m) / (1 + m) + 3 sigma_side) / 2.3 mV

with sigma_side the current sigma of the four copies of one comparator (link included). With
sigma_side = 4 % and gm/ID = 19.8 /V at ss_hot this asks for g of at least 6.2 (k of 0.72).

### Output width

The output devices are sized for the hot turn-off, not for the rail pull. In the gate-RC structure
at rz = 0.5 MOhm and cz = 1.4 pF (`make map`, map_wp, copies at 3 um) the overshoot at tt is 16.5
mV with an 8 um PMOS, 31.5 mV with 6 um and 44.3 mV with 4.5 um, and below 4.5 um the output device
does not turn off within the edge. The second stage needs about 80 um for the hot corners (`make
stage`: 66.1, 50.1 and 24.8 mV of overshoot at ss_hot with 32, 48 and 80 um), and the turn-off aid
brings the hot overshoot of the 8 um point within the row (`make aid`: 25.8 mV at ss_hot, 23.5 mV
at sf_hot). The NMOS is 0.4 times the PMOS width.

The width fault of the specification cuts the PMOS tenfold and must fail the settling row. At 8 um
and K = 1 the cut settles in 3.11 to 4.6 us or never at every condition of the main ladder, with or
without the aid (`make corners`, `make aid`). At K = 1.5, the chosen point, the larger comparator
current drives the cut device harder, and the cut settles in 2.48 us at ff_cold_rwcs and 3.03 us at
ff_cold. At 72 to 80 um it settles in 2.89 to 2.98 us at ff_cold and ff_cold_rwcs. The fault would
pass where the cut settles within 3 us. The engine keeps the PMOS at the least width that holds the
hot overshoot, and no wider.

## Window against phase margin

![Worst side of the window against the least phase margin](loop_structure_window.png)

The plot shows the worst trip point against the least phase margin of the 173 points of `make map`
at tt (build/study/half_loop/map.md, drawn by `make plot`). The dashed lines are the 45 degrees and
1.8 mV of the structure table. A higher k narrows the window and costs margin. The points inside
both lines hold these two figures at tt. None of the 24 points that `make corners` ran at every
condition and design case holds 45 degrees at all of them.

## Open items

- The phase margin of the chosen point at tt (41 degrees), ff_cold (34), fs_cold (25.7),
  ff_cold_rwcs (17.1) and on the compact ladder (27.2). The slow load lines set this limit in the
  gate-RC structure, and the aid does not change it.
- The hot holds and edges of the chosen point: ripple 1.55 mV and overshoot 36 mV at sf_hot, and
  far-end error 1.87 mV at ss_hot. The turn-off aid clears the overshoot and raises the far-end
  error after small steps to 2.0 to 2.8 mV.
- Each side at mean plus 3 sigma (2.37 and 2.72 mV at tt and ss_hot) and the closure margin (2.57
  to 4.99 sigma) under mismatch. By the copy-size rule the K = 1, m = 0.85 point needs about 2.4
  times its copy area (or the same sigma at a lower gm/ID) and g near 6 (k near 0.71), and the
  chosen point with its narrower window about 3.8 times, against the node rule.
- The compact ladder (83 mV of overshoot), which also needs its own currents for the 3 uA and 2 us
  rows.
- The width fault, whose tenfold cut settles within 3 us at ff_cold_rwcs at the chosen point.
- The second stage meets the margin but not the holds, and its link mirror takes the supply current
  past 5 uA under mismatch.

These stay in signoff/pending as build:loop_structure and build:fault:pmos_width with the best
figures and the attempts. The engine (build step 2b) starts from the chosen point and these rules,
and its report names every figure of the table that the point misses.
