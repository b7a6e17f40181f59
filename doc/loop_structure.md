# Loop structure

This document fixes the loop structure on which the gm/ID engine (build step 2b) sizes
column_buffer, and gives the rules that the engine takes from the structure study (build step 2a).
The structure is the two-stage preamp of the architecture, sections The buffer and Loop structure.
The study, its benches and all its tables are in study/half_loop. Every figure below names the make
target of study/half_loop that produced it and the table under build/study/half_loop where it can
be read. The targets were run on eight cores with JOBS=8 or fewer.

No point of the two-stage preamp meets the structure table at every condition and under mismatch
with kit elements only. The point below has the fewest misses over the whole table among the points
that were run at every condition and under mismatch. Its misses stay open in signoff/pending as
build:loop_structure.

## Chosen point

Each half has its input pair on two diode line loads in strong inversion and a second pair in weak
inversion, which steers an adaptive tail between the diode nodes da and db. The comparator copies
hang on the diode nodes, and the output chopper switches their gates between the two nodes, so the
diode devices lie between the choppers and only the copies and the link lie outside. Replica clamps
held at the largest drain voltage rest each gate short of conduction, a gate return pulls the gate
being turned off back to rest, and a Miller capacitor with a nulling resistor runs from each gate to
out. The case is joined_ret2_wln3p5_cm0p4_rm600_kit1_sp2_sn1p5_wleast0p3_rect0p75_chop1 of `make
chop_1`. Sizes are W / L in um.

| Part | PMOS-input half | NMOS-input half |
|---|---|---|
| pair 1 | sg13_hv_pmos 24 / 1, 4 fingers, tail 0.6 uA | sg13_hv_nmos 28 / 2, 4 fingers, tail 0.6 uA |
| line loads | sg13_hv_nmos 0.5 / 10 | sg13_hv_pmos 3.5 / 10 |
| pair 2 | sg13_hv_nmos 4 / 1, base tail 0.2 uA | sg13_hv_pmos 8 / 1, base tail 0.2 uA |
| diode nodes, copies and link | sg13_hv_pmos 0.8 / 5, sg13_hv_nmos 0.4 / 10, m = 0.85 | the mirror image |
| output chopper | four transmission gates of 0.5 / 0.5 at the gates of the copies and of the link | the same |
| rectifiers | copies at 0.75, adaptive tail copies at 1.2 | the same |
| gate return | rectifier currents less 0.35 times the bias, copied four times into each gate, and a boost of twice the bias held while either output device conducts | |
| clamps | replicas held at the largest drain voltage, level shifts of 2 um (PMOS) and 1.5 um (NMOS), one reference at half the bias for the buffer | |
| Miller branches | cap_cmim of 0.4 pF and rhigh of 0.6 MOhm (0.5 um wide, 185 um long) from each gate to out | |
| output devices | sg13_hv_pmos 8 / 0.5 | sg13_hv_nmos 3.2 / 0.5 |

Every device is at least 0.3 um wide. Figures of the study decks at every condition (`make
chop_1`, build/study/half_loop/chop_1.md):

| corner | pm_deg | ripple_mv | settle_us | overshoot_mv | turnoff_us | through_pc | iq_ua | ioff_na | window_mv | side_mv | far_error_mv | vds_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 46.3 | 0.717 | 1.94 | 5.12 | 0.36 | 1.31 | 3.23 | 50.5 | 1.32 | -1.22 | 1.3 | 221 | 2.97 | ioff_na |
| ss_hot | 38.8 | 1.25 | 2.01 | 7.02 | 0.33 | 1.55 | 3.87 | 93.6 | 1.92 | -1.67 | 2.13 | 203 | 4.09 | pm_deg ripple_mv ioff_na far_error_mv |
| ff_cold | 34.1 | 0.579 | 2.07 | 5.23 | 0.515 | 0.685 | 2.81 | 43.2 | 0.992 | -0.901 | 0.881 | 235 | 2.71 | pm_deg |
| sf_hot | 31.2 | 2.62 | 1.92 | 4.35 | 0.5 | 0.587 | 4.23 | 57.4 | 1.88 | -1.72 | 1.34 | 247 | 3.01 | pm_deg ripple_mv ioff_na |
| fs_cold | 32.7 | 1.33 | 1.99 | 7.39 | 0.67 | 2.33 | 2.54 | 40.8 | 1.03 | -0.925 | 1.27 | 188 | 2.96 | pm_deg ripple_mv turnoff_us |
| ff_cold_rwcs | 26.8 | 1.13 | 2.16 | 6.06 | 0.6 | 1.81 | 2.3 | 37.9 | 1.13 | -0.947 | 0.972 | 252 | 2.8 | pm_deg ripple_mv turnoff_us |
| compact_tt | 21.7 | 6.85 | 2.09 | 68.9 | 0.22 | 0.0679 | 3.43 | 219 | 1.32 | -1.22 | 3.25 | 221 | 3.31 | pm_deg ripple_mv settle_us overshoot_mv iq_ua ioff_na far_error_mv |

turnoff_us at ff_cold_rwcs prints as 0.6 and lies just above it. Under mismatch, 40 fixed-seed
samples (`make chop_1_mismatch`, build/study/half_loop/chop_1_mismatch.md):

| corner | samples | side_3sigma_mv | side_at | closure_sigma | closure_at | iq_ua | ioff_na | misses |
|---|---|---|---|---|---|---|---|---|
| tt | 40 | 2.41 | lower at 3.2 V | 2.48 | 3.2 V | 3.47 | 88.1 | side_3sigma_mv closure_sigma ioff_na |
| ss_hot | 40 | 3.3 | lower at 3.2 V | 3.79 | 3.2 V | 4.1 | 125 | side_3sigma_mv closure_sigma ioff_na |
| ff_cold | 40 | 1.96 | upper at 3.2 V | 2.06 | 3.2 V | 3.06 | 82.5 | closure_sigma ioff_na |

The point misses 15 of the 72 judged figures of the main ladder and 8 of the 12 mismatch figures.
At 0.1 V and 1.65 V each side stays within 2.34 mV at mean plus 3 sigma, the fade bands reach 2.6
and 2.77 mV at ss_hot, and the closure margin away from 3.2 V is 4.81 to 7.85. The NMOS-input half
alone at 3.2 V sets the worst side and the least closure at every corner, with a side sigma of 0.48
to 0.57 mV against 0.23 to 0.35 mV at the other levels (the level table of chop_1_mismatch.md).

## Rules for the engine

### Window gain

The window gain of a half is G = (gm/ID of pair 1) (gm/ID of pair 2) / (gm/ID of the line load). The
hand estimate of `make hand_two_stage` reads 143 and 144 /V at the two trip points of the PMOS-input
half at 0.1 V at tt (build/study/half_loop/hand_two_stage_*_tt_0.1.md), and the nominal window of
1.66 mV with m = 0.85 gives 139 /V. The engine computes G from the device tables at the trip point
of each half, level and corner, and sizes the window from 2 (1 - m) / ((1 + m) G).

G cannot be raised with the first move of the architecture on this point. The NMOS-input half keeps
only 188 to 252 mV of drain-source voltage on its pair at 3.2 V (vds_mv of `make chop_1`), so its line
loads cannot go deeper. Line loads of 0.3 / 10 um in the PMOS-input half raise its G by about 1.2
(window at 0.1 V of 1.37 against 1.66 mV at tt), take its pair to 136 mV at sf_hot and cost 3 to 5
degrees (`make gain_1`, gain_1.md, 18 misses). A third stage between the choppers raises G about four
times (window at 0.1 V of 0.59 mV at tt) and puts the middle node into the loop. With the comparator
current and copies quartered it keeps 13.7 degrees at tt, and with four times the Miller capacitor
15.3 degrees (`make gain_2`, `make gain_3`). The engine keeps two stages and treats G as a result
of the pair, load and second-pair sizes, bounded by the 0.15 V headroom rule at 3.2 V.

### Copies: closure margin and error share

Outside the choppers only the copies and the link mismatch. A side's current sigma is the sum in
squares of the current sigmas of its comparator's two copies, the link and its diode, each
gm/ID A_VT / sqrt(W L) plus the mobility term, and the side's input-referred sigma is that over G.
The hand estimate of `make hand_two_stage` agrees with 40 samples within 0.90 to 1.11 (hand over
simulated) for both sides, the window and the closure margin at 0.1 V at tt, with the diode devices
counted outside. The closure margin is

    closure = 2 F (1 - m) / ((1 + m) sigma_W)

with sigma_W the current sigma of the four comparator copies in squares and F the sum of the two
side factors. The nominal window of 1.66 mV at 0.1 V at tt against the one-sided 1.13 mV of
G = 143 /V gives F = 1.46, and at m = 0.85 a margin of 5 then asks for sigma_W of 4.7 % at most.

Drawing the chopper at the copy gates lowers the side sigma at 0.1 V at tt from 0.42 to 0.28 mV and
the output-device current of the worst sample from 169 to 88 nA (`make two_stage_mismatch` against
`make chop_1_mismatch`). The error share then sets the rest. With the nominal side of 1.67 mV at
ss_hot, a side may have 0.21 mV of sigma against the 0.29 to 0.31 mV at 0.1 V and the 0.55 to 0.57
mV at 3.2 V of the chosen point. At a fixed gm/ID that asks for about twice the copy area of the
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
transconductances, and the crossing of the least-margin run still moves from 0.45 MHz at ss_hot to
2.39 MHz at ff_cold_rwcs (ugf_mhz of `make chop_1`), which is the span that the Miller branch must
cover.

### Raw offset of each half

The raw offset of a half is that of pair 1, the line loads through their gm/ID ratio and the second
pair through the line gain, in squares. Over 40 samples at tt with only these devices drawn with
mismatch (`make raw`, build/study/half_loop/raw_*_tt.md) the PMOS-input half at 0.1 V has 1.59 mV of
sigma against 1.89 mV by hand (1.31, 0.95 and 0.99 mV for the three parts), and the NMOS-input half
at 3.2 V 1.47 mV against 1.46 mV (1.33, 0.27 and 0.56 mV). The engine predicts the offset of the
whole half this way.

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

## Moves under mismatch

The moves of the architecture were run in their order, each attempt a make target of study/half_loop
at all seven conditions, and under mismatch with 40 samples at tt, ss_hot and ff_cold
(NAME_mismatch) or with 20 samples at tt and ss_hot (NAME_screen). Misses count the judged figures
of the six conditions of the main ladder. The full table, with the figures of each run, is in the
study's README, section Attempts of the moves.

DOC_MOVES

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

- The phase margin of the chosen point at ss_hot, ff_cold, sf_hot, fs_cold and ff_cold_rwcs (26.8
  to 38.8 degrees) and on the compact ladder (21.7 degrees).
- The ripple at ss_hot, sf_hot, fs_cold and ff_cold_rwcs (1.13 to 2.62 mV), the far-end error at
  ss_hot (2.13 mV) and the turn-off at fs_cold and ff_cold_rwcs (0.67 and 0.6 us).
- The output-device current at the end of a hold (50.5 to 93.6 nA at tt, ss_hot and sf_hot, and up
  to 125 nA under mismatch).
- Each side at mean plus 3 sigma (2.41 and 3.3 mV at tt and ss_hot) and the closure margin (2.06 to
  3.79) at 3.2 V under mismatch.
- The compact ladder, which needs its own currents for the 3 uA and 2 us rows.
- The width fault, whose tenfold cut settles within 3 us at five conditions.

These stay in signoff/pending as build:loop_structure and build:fault:pmos_width with the best
figures and the attempts. The engine (build step 2b) starts from the chosen point and these rules,
and its report names every figure of the table that the point misses.
