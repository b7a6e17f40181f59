# Loop structure

This document fixes the loop structure on which the gm/ID engine (build step 2b) sizes
column_buffer, and gives the rules that the engine takes from the structure study (build step 2a).
The structure is the two-stage preamp of the architecture, sections The buffer and Loop structure.
The study, its benches and all its tables are in study/half_loop. Every figure below names the make
target of study/half_loop that produced it and the table under build/study/half_loop where it can
be read. The targets were run on eight cores with JOBS=8 or fewer.

No point of the two-stage preamp meets the structure table at every condition and under mismatch
with kit elements only. The point below has the fewest misses over the whole table among the points
that were run at every condition and under mismatch, and the chosen split point splits its output
stage. Their misses stay open in signoff/pending as build:loop_structure.

## Chosen point

Each half has its input pair on two diode line loads in strong inversion and a second pair in weak
inversion, which steers an adaptive tail between the diode nodes da and db. The comparator copies
hang on the diode nodes, and the output chopper switches their gates between the two nodes, so the
diode devices lie between the choppers and only the copies and the link lie outside. Replica clamps
held at the largest drain voltage rest each gate short of conduction, a gate return pulls the gate
being turned off back to rest, and a Miller capacitor with a nulling resistor runs from each gate to
out. The case is joined_ret2_wln3p5_cm0p4_rm600_kit1_m0p8_sp2_sn1p5_wleast0p3_rect0p75_chop1 of
`make ratio_1`. Sizes are W / L in um.

| Part | PMOS-input half | NMOS-input half |
|---|---|---|
| pair 1 | sg13_hv_pmos 24 / 1, 4 fingers, tail 0.6 uA | sg13_hv_nmos 28 / 2, 4 fingers, tail 0.6 uA |
| line loads | sg13_hv_nmos 0.5 / 10 | sg13_hv_pmos 3.5 / 10 |
| pair 2 | sg13_hv_nmos 4 / 1, base tail 0.2 uA | sg13_hv_pmos 8 / 1, base tail 0.2 uA |
| diode nodes, copies and link | sg13_hv_pmos 0.8 / 5, sg13_hv_nmos 0.4 / 10, m = 0.8 | the mirror image |
| output chopper | four transmission gates of 0.5 / 0.5 at the gates of the copies and of the link | the same |
| rectifiers | copies at 0.75, adaptive tail copies at 1.2 | the same |
| gate return | rectifier currents less 0.35 times the bias, copied four times into each gate, and a boost of twice the bias held while either output device conducts | |
| clamps | replicas held at the largest drain voltage, level shifts of 2 um (PMOS) and 1.5 um (NMOS), one reference at half the bias for the buffer | |
| Miller branches | cap_cmim of 0.4 pF and rhigh of 0.6 MOhm (0.5 um wide, 185 um long) from each gate to out | |
| output devices | sg13_hv_pmos 8 / 0.5 | sg13_hv_nmos 3.2 / 0.5 |

Every device is at least 0.3 um wide. Figures of the study decks at every condition (`make
ratio_1`, build/study/half_loop/ratio_1.md):

| corner | pm_deg | ripple_mv | settle_us | overshoot_mv | turnoff_us | through_pc | iq_ua | ioff_na | window_mv | side_mv | far_error_mv | vds_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 45.1 | 1.24 | 1.97 | 5.33 | 0.38 | 0.641 | 3.27 | 33.8 | 2.44 | -1.83 | 1.21 | 221 | 2.95 | ripple_mv side_mv |
| ss_hot | 38.8 | 2.54 | 2.65 | 14 | 0.34 | 0.494 | 3.87 | 40.6 | 2.99 | -2.55 | 2.07 | 203 | 4.34 | pm_deg ripple_mv side_mv far_error_mv |
| ff_cold | 32.7 | 0.365 | 2.07 | 4.76 | 0.525 | 0.322 | 2.83 | 28.2 | 1.78 | -1.34 | 1.11 | 235 | 2.72 | pm_deg |
| sf_hot | 31.4 | 1.08 | 1.98 | 9.36 | 0.5 | 0.201 | 4.27 | 32.3 | 2.98 | -2.71 | 2.12 | 247 | 3.01 | pm_deg ripple_mv side_mv far_error_mv |
| fs_cold | 30.9 | 0.62 | 2.02 | 5.04 | 0.685 | 1.07 | 2.55 | 28.8 | 1.81 | -1.4 | 1.33 | 188 | 2.97 | pm_deg turnoff_us |
| ff_cold_rwcs | 25 | 0.454 | 2.2 | 3.26 | 0.6 | 0.656 | 2.31 | 22.6 | 1.95 | -1.41 | 1.21 | 252 | 2.84 | pm_deg |
| compact_tt | 21 | 8.56 | 2.23 | 69.1 | 0.22 | 0.0468 | 3.67 | 131 | 2.44 | -1.83 | -3.22 | 221 | 2.54 | pm_deg ripple_mv settle_us overshoot_mv iq_ua ioff_na side_mv far_error_mv |

turnoff_us at ff_cold_rwcs prints as 0.6 and lies within it. Under mismatch, 40 fixed-seed samples
(`make ratio_1_mismatch`, build/study/half_loop/ratio_1_mismatch.md):

| corner | samples | side_3sigma_mv | side_at | closure_sigma | closure_at | iq_ua | ioff_na | misses |
|---|---|---|---|---|---|---|---|---|
| tt | 40 | 2.95 | lower at 3.2 V | 4.71 | 3.2 V | 3.54 | 52.6 | side_3sigma_mv closure_sigma ioff_na |
| ss_hot | 40 | 4.23 | lower at 3.2 V | 7.1 | 3.2 V | 4.09 | 83.1 | side_3sigma_mv ioff_na |
| ff_cold | 40 | 2.39 | upper at 3.2 V | 3.71 | 3.2 V | 3.12 | 50.8 | side_3sigma_mv closure_sigma ioff_na |

Three points were run at every condition and with 40 samples at tt, ss_hot and ff_cold. This one
misses 14 of the 72 judged figures of the main ladder and 8 of the 12 mismatch figures, 22 of 84.
The point without the output chopper at m = 0.85 (`make joined_2`, `make two_stage_mismatch`)
misses 13 and 8, 21 in all, and the chopped point at m = 0.85 (`make chop_1`, `make chop_1_mismatch`)
15 and 8. Both of these carry 50.5 to 93.6 nA in an output device at the end of a nominal hold at
tt, ss_hot and sf_hot, and the architecture does not count a structure that keeps an output device
on beyond 50 nA at balance as a class-B candidate. Of the three, only this one keeps both output
devices under 50 nA at the end of every nominal hold (22.6 to 40.6 nA), and it has the largest
closure margin (3.71 to 7.1 against 1.75 to 3.79). Its wider window costs the sides: 1.83,
2.55 and 2.71 mV nominally at tt, ss_hot and sf_hot, and 2.39 to 4.23 mV at mean plus 3 sigma. The
NMOS-input half alone at 3.2 V sets the worst side and the least closure at every corner, with a
side sigma of 0.49 to 0.58 mV against 0.24 to 0.36 mV at the other levels (the level table of
ratio_1_mismatch.md).

## Chosen split point

The output stage of the chosen point is split as in the architecture, section The buffer. A small
stage of one finger of each output device drives fb, the feedback input of both halves, and R_c runs
from fb to out. The chosen split point is holds_2 of study/half_loop (`make holds_2`):

| Part | Size |
|---|---|
| big stage | sg13_hv_pmos 8 / 0.5 and sg13_hv_nmos 3.2 / 0.5, three fingers each (N = 3) |
| small stage | one more finger of each, 2.67 / 0.5 and 1.07 / 0.5, on the same gates |
| limiter | a series device in each small-stage source, 20 / 4 (PMOS on the bias) and 10 / 4 (NMOS on a 0.1 uA diode), 2 uA at the bias of 0.2 uA |
| R_c | the tracking pair: rhigh of 200 kOhm (1 um wide, 135 um long) in parallel with an sg13_hv_nmos and an sg13_hv_pmos switch of 3 / 1, each gated by a 0.5 / 1 diode from out that copies of a third of a small-stage finger on both gates feed |
| Miller branches | cap_cmim of 0.7 pF and rppd of 0.3 MOhm from each gate to out |
| input chopper | eight 0.5 / 0.5 switches ahead of both halves |

The rest of the preamp, the clamps and the gate return are those of the chosen point. Figures of
the study decks at every condition (`make holds_2`, build/study/half_loop/holds_2.md), with the
margin at a 30 nA load beside the row at 1 uA:

| corner | pm_deg | pm30_deg | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | ioff_na | inet_na | rc_mv | window_mv | side_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 58.6 | 50.5 | 1.18 | 2.2 | 3.99 | 0.315 | 3.39 | 52.7 | 13.7 | 0.461 | 2 | -1.78 | 1.73 | never | ripple_mv ioff_na rc_mv |
| ss_hot | 56.6 | 44.2 | 1.6 | 2.22 | 8.69 | 0.34 | 4.04 | 52.7 | -22.7 | -0.818 | 2.81 | -2.39 | 2.5 | never | ripple_mv ioff_na rc_mv side_mv far_error_mv |
| ff_cold | 52.7 | 53.1 | 0.472 | 2.32 | 0.194 | 0.43 | 2.93 | 50.8 | 16.7 | 0.489 | 1.45 | -1.32 | 1.29 | never | ioff_na rc_mv |
| sf_hot | 55.6 | 46.2 | 0.9 | 2.09 | 5.57 | 0.345 | 4.44 | 52.1 | -21.4 | -0.627 | 2.75 | -2.47 | 2.16 | never | ioff_na rc_mv side_mv far_error_mv |
| fs_cold | 57.7 | 55.3 | 0.645 | 2.37 | 1.62 | 0.475 | 2.64 | 45.8 | 12.1 | 0.467 | 1.54 | -1.38 | 1.02 | never | rc_mv |
| ff_cold_rwcs | 54.3 | 56.7 | 0.654 | 2.34 | 0.706 | 0.485 | 2.41 | 42.3 | 13.8 | 0.63 | 1.67 | -1.41 | 1.27 | never | rc_mv |
| compact_tt | 40.4 | 16.3 | 2.84 | 2.55 | 69.9 | 0.28 | 3.42 | 52.3 | 25.3 | 1.07 | 2 | -1.78 | 2.38 | never | pm_deg ripple_mv settle_us overshoot_mv iq_ua ioff_na inet_na rc_mv far_error_mv |

It misses 16 of the 72 judged figures of the main ladder. The margin holds at every condition of
the main ladder with kit elements only, and so does the settling, at 2.09 to 2.37 us. The misses are the ripple at tt and
ss_hot (1.18 and 1.6 mV), the output-device current at the end of a hold (50.8 to 52.7 nA at four
conditions), the drop across R_c at every condition (0.46 to 0.82 mV), and the sides and far-end
error at the hot corners, which the preamp sets as on the chosen point without the split. Under
mismatch (`make split_mismatch`, split_mismatch.md and split_mismatch_rwcs.md):

| corner | samples | side_3sigma_mv | side_at | closure_sigma | iq_ua | ioff_na | pm_deg | pm_deg_sample | settle_us | ripple_mv | ripple_mv_sample | inet_na | rc_mv | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 2.89 | lower at 3.2 V | 3.6 | 3.56 | 106 | 49.1 | s38 | 2.29 | 1.47 | s03 | -88.3 | -1.62 | side_3sigma_mv closure_sigma ioff_na ripple_mv |
| ss_hot | 40 | 4.08 | lower at 3.2 V | 6.07 | 4.2 | 87.2 | 53.2 | s12 | 4.07 | 2.03 | s12 | -72.2 | -1.67 | side_3sigma_mv ioff_na settle_us ripple_mv |
| ff_cold | 35 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | s02 did not run s03 did not run s07 did not run s22 did not run s39 did not run |
| ff_cold_rwcs | 20 | not run | not run | not run | 2.55 | 270 | 16.8 | s04 | 2.55 | 1.39 | s16 | -265 | -3.19 | ioff_na pm_deg ripple_mv |

At ff_cold five of the 40 samples' dead-zone sweeps stop with a time step too small, so that row
judges nothing, and the records of the 40 samples there give a least margin of 15.4 degrees, 2.69 us
of settling, 1.15 mV of ripple and 260 nA in an output device. Under mismatch the point keeps the
margin at tt and ss_hot and loses it in the cold, where the margin of the worst samples falls to 15
to 17 degrees. The hand estimate of R_s at 3 sigma from the two stages' current mismatch (`make
hand_split`, build/study/half_loop/hand_split_*.md) is 0.71 to 0.81 of the samples' spread where the
NMOS conducts and 0.43 to 0.6 where the PMOS conducts. At the run of least mean margin it gives 0.577
of the samples' spread of the margin at tt and ss_hot, outside the factor of 1.5, and 0.741 at
ff_cold. The cold samples' collapse is not R_s's doing, since at ff_cold and 0.1 V the samples spread
the margin by 31.3 degrees at 3 sigma where the hand R_s gives 1.47.

## Rules for the engine

### Window gain

The window gain of a half is G = (gm/ID of pair 1) (gm/ID of pair 2) / (gm/ID of the line load). The
hand estimate of `make hand_two_stage` reads 143 /V at both trip points of the PMOS-input half at
0.1 V at tt and 96.6 and 96.7 /V for the NMOS-input half at 3.2 V
(build/study/half_loop/hand_two_stage_*_tt_0.1.md and _3.2.md). The nominal window of 1.66 mV of the
chopped point at m = 0.85 gives 139 /V at 0.1 V. The engine computes G from the device tables at the trip point
of each half, level and corner, and sizes the window from 2 (1 - m) / ((1 + m) G).

G cannot be raised with the first move of the architecture on this point. The NMOS-input half keeps
only 188 to 252 mV of drain-source voltage on its pair at 3.2 V (vds_mv of `make chop_1`), so its line
loads cannot go deeper. Line loads of 0.3 / 10 um in the PMOS-input half raise its G by about 1.2
(window at 0.1 V of 1.37 against 1.66 mV at tt), take its pair to 136 mV at sf_hot and cost up to
4.4 degrees (`make gain_1`, gain_1.md, 18 misses). A third stage between the choppers raises G about four
times (window at 0.1 V of 0.59 mV at tt) and puts the middle node into the loop. With the comparator
current and copies quartered it keeps 13.7 degrees at tt, and with four times the Miller capacitor
15.3 degrees (`make gain_2`, `make gain_3`). The engine keeps two stages and treats G as a result
of the pair, load and second-pair sizes, bounded by the 0.15 V headroom rule at 3.2 V.

### Copies: closure margin and error share

Outside the choppers only the copies and the link mismatch. A side's current sigma is the sum in
squares of the current sigmas of its comparator's two copies, the link and its diode, each
gm/ID A_VT / sqrt(W L) plus the mobility term, and the side's input-referred sigma is that over G.
The hand estimate of `make hand_two_stage` agrees with the 40 samples of the chosen point within 0.85
to 1.12 (hand over simulated) for both sides, the window and the closure margin at 0.1 and 3.2 V at
tt. The closure margin is

    closure = 2 F (1 - m) / ((1 + m) sigma_W)

with sigma_W the current sigma of the four comparator copies in squares and F the sum of the two
side factors. The nominal window of the chopped point at m = 0.85, 1.66 mV at 0.1 V at tt, against
the one-sided 1.13 mV of G = 143 /V gives F = 1.46, and at m = 0.85 a margin of 5 then asks for
sigma_W of 4.7 % at most. At m = 0.8 the same copies give 7.26 at 0.1 V and 4.71 at 3.2 V at tt.

Drawing the chopper at the copy gates lowers the side sigma at 0.1 V at tt from 0.45 to 0.28 mV and
at 3.2 V from 0.67 to 0.53 mV (`make two_stage_mismatch` against `make chop_1_mismatch`). The error share then sets the rest. With the nominal side of 1.67 mV at
ss_hot, a side of the chopped point at m = 0.85 may have 0.21 mV of sigma, against its 0.29 to 0.31
mV at 0.1 V and 0.55 to 0.57 mV at 3.2 V. At a fixed gm/ID that asks for about twice the copy area of the
PMOS-input half and about seven times that of the NMOS-input half. Copies of twice and four times
the area by their length, with 1.5 and 2 times the base current, keep only 10 degrees and oscillate
(-22.9 degrees) at their least (`make copies_1`, `make copies_2`), because the diode-node pole falls
with the area faster than the current raises it. Twice the area does close the window margin (7.33
and 9.52 over 20 samples at tt and ss_hot, `make copies_1_screen`). The engine
checks this feasibility before it sizes the copies and reports the point as out of reach when the
closure margin, the error share and the diode-node pole at twice the crossing cannot hold together.

### Gate return and clamps

A static restoring current inside the window acts as a lower m, so the gate return is dynamic. The
rectifier currents less 0.35 times the bias pull the gate being turned off back to rest, and a boost
of twice the bias is held while either output device conducts (`make return`, return_2.md). The clamp
replicas are held at the output device's largest drain voltage, with one reference for the buffer
(`make clamp`, clamp_1.md to clamp_3.md). The level shifts of 2 and 1.5 um rest the gates close
enough to conduction that the slow swing of the holds without load stays under 1 mV at tt (`make
joined`, joined_2.md). Gates resting further from conduction (shifts of 1.5 and 1 um) raise the
output-device current at the end of a hold at five of the six conditions (67.5 against 50.5 nA at
tt) and lower it only at ss_hot (80.4 against 93.6 nA), because the gate travels further back and
the swing of the holds grows (`make balance_1`, balance_1.md). The engine keeps the clamp shifts of the chosen point
and reads the output-device current at balance from the holds, not from the static rest.

### Nulling resistor

The zero of each Miller branch spreads over the conditions by 1.67 with rhigh, 1.51 with rppd and
1.55 with a triode device (`make zero`, zero.md). At 0.6 MOhm an rhigh is 185 um long (77 um2 a
branch at 0.5 MOhm) and an rppd 1178 um. On the joined point rhigh misses 13 figures and rppd 17
(`make joined`, joined_2.md), so the study's figures stand over the spread rule and the engine takes
rhigh for rm. The engine places the zero from the kit's sheet resistance and the cap_cmim area
capacitance, which agree with the zero bench within 15 % (test_probe.py).

### Bias scale

The bias comes from a generator proportional to absolute temperature over an rppd resistance. The
engine scales every bias current by the factor of the architecture's table (1.182 at ss_hot, 0.871 at
ff_cold, 1.300 at sf_hot, 0.784 at fs_cold, 0.713 at ff_cold_rwcs), which test_two_stage.py checks
against the kit's rppd at each condition within 1 %. The scale holds the weak-inversion
transconductances, and the crossing of the least-margin run still moves from 0.44 MHz at ss_hot to
2.47 MHz at ff_cold_rwcs (ugf_mhz of `make ratio_1`), which is the span that the Miller branch must
cover.

### Raw offset of each half

The raw offset of a half is that of pair 1, the line loads through their gm/ID ratio and the second
pair through the line gain, in squares. Over 40 samples at tt with only these devices drawn with
mismatch (`make raw`, build/study/half_loop/raw_*_tt.md) the PMOS-input half at 0.1 V has 1.59 mV of
sigma against 1.89 mV by hand (1.31, 0.95 and 0.99 mV for the three parts), and the NMOS-input half
at 3.2 V 1.47 mV against 1.46 mV (1.33, 0.27 and 0.56 mV). The engine predicts the offset of the
whole half this way.

### Split output stage

- N = 3. The small stage is one finger of each output device's finger width and length, so its
  share of the current is 1/(N + 1) at every condition (rs_kohm of `make split` in whole fingers).
  N = 2 with R_c at the same R_s holds the margin as well (47.5 to 55.2 degrees, `make margin_3`)
  with a small NMOS of 1.6 um against 1.07 um. At N = 3 the hand sigma of R_s is 17 to 25 % where the
  NMOS conducts and 5 to 8 % where the PMOS does (`make hand_split`). N = 2 was not run under
  mismatch, and the engine takes N = 3 with the hand rule for the spread of R_s.
- R_c is the tracking pair, rhigh of 200 kOhm with switches of 3 / 1 um (`make holds_1` to
  `holds_3`). The switches set R_s at 1 uA and rhigh sets it near rest. Switches of 8 / 1 um keep
  the ripple under 1.1 mV but take the margin at 1 uA to 40.5 degrees, and those of 2 / 1 um lift
  the margin at 30 nA to 52.3 degrees at least and lose it at 1 uA at ff_cold_rwcs (44.9 degrees).
  The R_s that the load meets, fb less out over the load at the loop bench, is 7.1 to 26.3 kOhm at 1
  uA and 19.4 to 64.3 kOhm at 30 nA. The engine sizes the switch width for the margin at 1 uA and
  rhigh for the margin at 30 nA.
- The limit is 2 uA at the bias of 0.2 uA and follows the bias scale. Without the limiter the
  tracking pair alone settles in 3.05 to 3.17 us (`make settling_1`), a 1 uA limit takes ss_hot to
  3.63 us (`make settling_3`), and 4 uA settles in 2.19 to 2.53 us with a least margin of 48.4
  degrees against 52.7 at 2 uA (`make settling_2`).
- The net rest current into the line at the end of a hold stays within 22.7 nA (`make holds_2`),
  but the small stage's net rest current meets rhigh's 200 kOhm, so the drop across R_c reaches
  0.46 to 0.82 mV against the 0.1 mV row. The row asks for a small-stage net current of 0.5 nA at
  200 kOhm, or a smaller rhigh, which no attempt ran.
- The Miller elements are cap_cmim of 0.7 pF and rppd of 0.3 MOhm. With the split the nulling
  resistor in rppd lifts the least margin at 1 uA from 41.8 degrees (rhigh, `make split_6`) to 43.5
  (`make margin_1`), because rhigh rises in the cold, and 0.7 pF lifts it to 48 (`make margin_2`).
  This replaces rhigh in the nulling resistor of the point without the split.

## Window against phase margin

![Worst side of the device window against the least phase margin](loop_structure_window.png)

The plot shows the worst side of the device window against the least phase margin over the six
conditions of the main ladder, one point for each two-stage case run at every condition (`make
plot`, drawn from the tables named in the image's description). The dashed lines are the 45 degrees
and 1.8 mV of the structure table. Only cases with ideal Miller elements hold 45 degrees at every
condition (the prototype, prototype_wln3p5, combined_cm0p7p_rm700k and
joined_ret2_wln3p5_tail0p2_cm0p7_rm700), and each of them misses 23 or more other figures. With kit
elements the least margin is 41.2 degrees at most. The prototype's clamps leave sides of 6 to 10 mV,
the held clamps bring the worst side to 1.56 to 2.02 mV, and m = 0.8 widens it to 2.71 mV. The margin
falls with every move that adds a node or area to the diode nodes.

![Worst side of the device window against the least phase margin, split family](loop_structure_split.png)

The second plot draws the split family the same way (`make plot_split`): the fixed-R_c points of
`make split` and the margin and holds attempts of step 2a part 6, from the tables named in the
image's description. The settling attempts run no dead-zone bench and are not drawn.
The tables of the first plot's cases were not on the machine of this run, so the split family has a
plot of its own. The margin attempts and the tracking pair with switches of 3 / 1 um hold 45 degrees
at 1 uA at every condition, and every split point keeps the preamp's worst side of 2.33 to 2.47 mV,
which the split does not move.

## Moves under mismatch

The moves of the architecture were run in their order, each attempt a make target of study/half_loop
at all seven conditions, and under mismatch with 40 samples at tt, ss_hot and ff_cold
(NAME_mismatch) or with 20 samples at tt and ss_hot (NAME_screen). Misses count the judged figures
of the six conditions of the main ladder. The full table, with the figures of each run, is in the
study's README, section Attempts of the moves.

| move | target | misses at the conditions | least pm_deg | mismatch run | side_3sigma_mv | closure_sigma | ioff_na |
|---|---|---|---|---|---|---|---|
| start | `make joined_2` | 13 | 27.5 | `make two_stage_mismatch`, 40 x tt, ss_hot, ff_cold | 2.29 to 3.74 | 1.75 to 3.45 | 92.6 to 123 |
| window gain | `make gain_1` | 18 | 23.2 | not run |  |  |  |
| window gain | `make gain_2` | 32 | -3.67 | not run |  |  |  |
| window gain | `make gain_3` | 42 | -7.54 | not run |  |  |  |
| diode nodes inside | `make chop_1` | 15 | 26.8 | `make chop_1_mismatch`, 40 x tt, ss_hot, ff_cold | 1.96 to 3.3 | 2.06 to 3.79 | 82.5 to 125 |
| diode nodes inside | `make chop_1` | 15 | 26.8 | `make chop_1_screen`, 20 x tt, ss_hot | 2.64 to 3.6 | 2.3 to 3.67 | 79.9 to 125 |
| output devices at balance | `make balance_1` | 14 | 26.7 | `make balance_1_screen`, 20 x tt, ss_hot | 2.59 to 3.53 | 1.52 to 2.31 | 98.8 to 99.4 |
| one set of copies | `make shared_1` | 26 | 1.51 | not run |  |  |  |
| one set of copies | `make shared_2` | 35 | 13.4 | not run |  |  |  |
| one set of copies | `make shared_3` | 37 | 19.7 | `make shared_3_screen`, 20 x tt, ss_hot | 2.41 to 2.75 | 1.44 to 2.6 | 860 to 1.79e+03 |
| copies | `make copies_1` | 23 | 10 | `make copies_1_screen`, 20 x tt, ss_hot | 2.23 to 3.04 | 7.33 to 9.52 | 58.6 to 96.6 |
| copies | `make copies_2` | 48 | -22.9 | not run |  |  |  |
| lower m | `make ratio_1` | 14 | 25 | `make ratio_1_screen`, 20 x tt, ss_hot | 3.18 to 4.54 | 4.35 to 6.82 | 48.7 to 54.1 |
| lower m | `make ratio_1` | 14 | 25 | `make ratio_1_mismatch`, 40 x tt, ss_hot, ff_cold | 2.39 to 4.23 | 3.71 to 7.1 | 50.8 to 83.1 |

## The gate-RC family (closed)

The first plan put the preamp gain into a cross-coupled load, with a series RC from each gate node
to its rail, a second-stage fallback and a turn-off aid (forms 0 and 1 of the study cell). Over 173
points at tt, 24 at every condition and six under mismatch no point met the structure table (`make
study`, map.md, corners.md, mismatch.md). The load lines had their pole at 0.5 to 2.1 MHz below the
crossing, the crossing moved from 0.5 MHz at sf_hot to 4.9 MHz at ff_cold_rwcs, and the 1.4 pF gate
capacitor was slewed by the comparator's standing current. Its best point,
k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5, missed 15 of 58 judged figures, with 17.1 degrees
at ff_cold_rwcs and a closure margin of 2.57 at ff_cold. The family's rules are not carried into the
engine.

## Open items

- The ripple of the chosen split point at tt and ss_hot (1.18 and 1.6 mV), its output-device
  current at the end of a hold (50.8 to 52.7 nA at four conditions) and its drop across R_c (0.46
  to 0.82 mV at every condition).
- Under mismatch, the split point's margin at the cold conditions (15.4 and 16.8 degrees in the
  worst sample), its output-device and net currents at the end of a hold (up to 270 and 265 nA), the
  settling at ss_hot (4.07 us), the ripple, the sides at mean plus 3 sigma (2.89 and 4.08 mV at tt
  and ss_hot) and the closure margin at tt (3.6), and the five samples at ff_cold whose dead-zone
  sweeps stop.
- The sides and far-end error of the preamp at the hot corners (2.39 and 2.47 mV, 2.16 and 2.5 mV).
- The compact ladder, which needs its own currents for the 3 uA and 2 us rows.

These stay in signoff/pending as build:loop_structure with the best figures and the attempts. The
engine (build step 2b) starts from the chosen split point and these rules, and its report names
every figure of the table that the point misses.
