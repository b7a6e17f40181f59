# Loop of the class-B buffer

This study simulates the loop of column_buffer with the kit models. The buffer is the class-B
buffer of Driver Circuits Design for TFT-LCD Display, section 3.3, with the cross-coupled load of
the architecture. The choppers are left out, so the chop phase is fixed. The first part changes
the first cut at tt until one schematic passes the loop, hold and step benches together. The
second part is the structure study of build step 2a: it runs the decks at the five corners and in
the two design cases, reproduces the loop-structure table of the plan, and maps the worst side of
the window and the far-end error against the least phase margin over k, m, rz, cz, the copy size
and the output width. It then runs the kit's mismatch models, checks their spread against a hand
estimate, and tries both fallbacks of the plan: a second stage that keeps the matched copies off
the load lines, and a turn-off aid. The point and the rules that the engine takes from the study
are given in the project document Loop structure.

## The case

The case was stated by reading the design, without simulation. It holds that the cross-coupled
load puts a slow pole in the loop, so that 45 degrees of phase margin is out of reach. For one
PMOS-input half at first cut (tail 0.6 uA, K = 1, g = 9) with a 1 uA load it estimates the
following figures:

- 54 uS from the input to the gate node and 25 uS for the output device,
- at most 0.25 pF on the gate node for a turn-off within 0.6 us,
- at least 150 fF on a load line with copies above 40 um2, and a differential conductance
  (1 - k) gm of about 0.4 uS, which puts the line pole near 0.4 MHz,
- a unity-gain frequency near 1.4 MHz with lags of 90 degrees (gate), 37 degrees (ladder) and
  73 degrees (load), and a phase margin of about -20 degrees.

It suggests changing the load, or adding a fast path around it, because more gate capacitance
would not cure the margin and would delay the turn-off.

## Circuit

cell.sp holds the PMOS-input half (phalf), its mirror image (nhalf), the output stage, the
compensation options and the load ladder. The input pairs have the sizes of sizes/first_cut.tcl.
Widths are the total width over all fingers, as the kit's w parameter counts them.

| Device | Type | W / L (um), fingers | Function |
|---|---|---|---|
| xbias | sg13_hv_pmos | 2 / 4 | diode of the ideal 0.2 uA bias |
| xtail | sg13_hv_pmos | 6 / 4, 3 | tail, 0.6 uA |
| xin, xfb | sg13_hv_pmos | 24 / 1, 4 | pair (24 um2 each), gates at in and out, bulk at vdd |
| xloada, xloadb | sg13_hv_nmos | 5 / 4.5 | diode loads on lines la and lb |
| xcrossa, xcrossb | sg13_hv_nmos | 4 / 4.5 | cross-coupled pair, k = 0.8 |
| xlink | sg13_hv_nmos | 9 / 4.5 | copy of la into the link mirror (40.5 um2), K = 1 |
| xlinkd, xupp, xupn | sg13_hv_pmos | 3 / 4 | link diode and its copies, pull-ups of gp and gn |
| xdownp | sg13_hv_nmos | 7.2 / 4.5 | copy of lb into gp (32.4 um2), m = 0.8 |
| xdownn | sg13_hv_nmos | 11.25 / 4.5 | copy of lb into gn (50.6 um2), n = 1.25 |
| xoutp | sg13_hv_pmos | 2.5 / 0.5 | output device |
| xoutn | sg13_hv_nmos | 1 / 0.5 | output device |
| xfloora, xfloorb | sg13_hv_pmos | fl x 10 / 20 | floor current into la and lb, a copy of the bias (structure study only) |

The NMOS-input half is the mirror image. Its tail (3 / 4, 3 fingers) copies an NMOS diode (1 / 4)
that carries a 0.2 uA PMOS copy (2 / 4) of the bias. Its pair is 28 / 2 with 4 fingers (56 um2),
its loads, cross-coupled pair and copies are sg13_hv_pmos of the sizes above, and its link diode
and pull-downs are sg13_hv_nmos 1.5 / 4, and its floor devices are sg13_hv_nmos of fl x 5 / 20
copying its NMOS diode. The two halves share the gate nodes gp and gn. A 0 V source in series with
each output device reads its current.

The copy widths follow K (1 + k) times the diode width, so that each comparator branch carries K
times half the tail current at balance. The options below select the attempts.

| Parameter | Meaning | First cut |
|---|---|---|
| halves | 1 for the PMOS-input half alone, 2 for both halves | 2 |
| kx | ratio k of the cross-coupled devices to the diodes | 0.8 |
| kc | copy gain K | 1 |
| mr | comparator ratio m, with n = 1/m | 0.8 |
| cl | length of the copies, with their width scaled to keep W/L | 4.5 um |
| wd, ld | width and length of the load diodes, with the cross-coupled pair and the copies scaled from them | 5 um, 4.5 um |
| wp, wn | output device widths (L 0.5 um) | 2.5 um, 1 um |
| rz, cz | series resistor and capacitor from gn to vss and from gp to vdd | none |
| kit | 0 for an ideal rz and cz, 1 for rhigh (0.5 um wide) and cap_cmim, 2 for rppd (0.5 um wide) and cap_cmim | 0 |
| fl | floor current in each load line, as a fraction of the 0.2 uA bias by width | none |
| cm | capacitor from each gate node to out | none |
| rs, cs | series resistor and capacitor between the two load lines of each half | none |

## Benches

Every deck includes corner.sp, which run.py writes for the corner or design case of the run
(next section), and runs at 3.3 V. In the loop deck, Tv is the ratio of the voltages on the two
sides of the probe source in the run with voltage injection, and Ti the ratio of the currents on
the two sides of the injection point in the run with current injection, as in Middlebrook's
general double injection.

| Deck | Method | Figures |
|---|---|---|
| loop.sp | ac analysis from 10 Hz to 1 GHz with a 0 V source between the output drains and out and a current source into the drains, run once with voltage injection and once with current injection, combined as T = (Tv Ti - 1) / (Tv + Ti + 2). Input at 0.1, 1.65 and 3.2 V (0.1 and 1.65 V for one half), 1 uA sourced and sunk at out by an ideal source. | gain_db, ugf_mhz, pm_deg (least margin of all crossings), lags at the unity-gain frequency |
| probe.sp | the same probe on a loop of known gain | compared with the analytic gain by test_probe.py |
| nodes.sp | the feedback opened for ac only (1 MH from out to the pair gate, 1 F from that gate to ground), current injected into the conducting gate node, and differentially into the two load lines of the PMOS-input half | conductance at 10 Hz, capacitance at 1 MHz, pole G / (2 pi C) |
| tran.sp, hold | levels 0.1, 1.65 and 3.2 V entered at 1 us by a full-range step and by a 20 mV step, held 10 us. The 18 loaded holds enter 0.1 V from above and 1.65 and 3.2 V from below, with 0, +1 and -1 uA of load. Four more holds without load enter from the other side (1.65 V from 3.2 V, and 20 mV steps from 0.08, 1.67 and 3.22 V). | ripple_mv (peak-to-peak of out in the last 2 us, largest of all holds), far_error_mv (far end minus input at the end of each hold without load, largest magnitude), iq_ua (supply current averaged over the last 1 us, bias included) |
| tran.sp, quiescent | 0.8 and 2.5 V entered by a 20 mV step from below and by a full-range step (from 3.2 V and from 0.1 V), no load | iq_ua, which with the holds covers 0.1, 0.8, 1.65, 2.5 and 3.2 V after both kinds of step |
| tran.sp, step | 0.1 V to 3.2 V at 1 us, back at 6 us, read at the far end | settle_us (slower edge, until the far end stays within 10 mV), overshoot_mv (larger edge), turnoff_us (slower edge, from out crossing the target until the driving output device carries less than 1% of its peak current) |
| tran.sp, cut | the step with the output PMOS cut tenfold | cut_settle_us |
| deadzone.sp | out held by a source, in swept by 30 mV either side in 0.1 mV steps | lower_mv and upper_mv at each level (input offsets where the output current passes 100 nA), trip_mv (the side of largest magnitude over the three levels) |

The probe sources carry no DC, so the loop keeps its operating point. The lag of the lines is
that of v(la) - v(lb) over v(out), the lag of the gate is that of the conducting gate node over
the lines (copies, link mirror and gate node together), and the ladder figure is the phase of the
near-end impedance. These three are read on the PMOS-input half at 0.1 V and 1.65 V. They do not
add up to the loop phase, because the link path and the direct path are not separated and the
output device is not counted.

A summary row judges each figure against the structure table of the plan: pm_deg at least 45,
ripple_mv at most 1, settle_us at most 3, overshoot_mv at most 30, iq_ua at most 5, and trip_mv
and far_error_mv at most 1.8 in magnitude. In the compact design case settle_us and iq_ua are
judged against the compact specification's 2 us and 3 uA. The misses column names each figure past
its limit, and any run that did not finish.

## Corners and design cases

| Name | MOS | Temperature | rhigh | cap_cmim | Ladder |
|---|---|---|---|---|---|
| tt | mos_tt | 27 C | res_typ | cap_typ | 5 x 2 kOhm, 10 pF |
| ss_hot | mos_ss | 125 C | res_wcs | cap_wcs | 5 x 2 kOhm, 10 pF |
| ff_cold | mos_ff | -40 C | res_bcs | cap_bcs | 5 x 2 kOhm, 10 pF |
| sf_hot | mos_sf | 125 C | res_typ | cap_typ | 5 x 2 kOhm, 10 pF |
| fs_cold | mos_fs | -40 C | res_typ | cap_typ | 5 x 2 kOhm, 10 pF |
| ff_cold_rwcs | mos_ff | -40 C | res_wcs | cap_bcs | 5 x 2 kOhm, 10 pF |
| compact_tt | mos_tt | 27 C | res_typ | cap_typ | 5 x 1 kOhm, 5 pF |

The first five are the corners of the locked specification. ff_cold_rwcs is the design case of
least phase margin: fast devices at -40 C with rhigh at wcs, which the negative temperature
coefficient of rhigh makes about 1.45 times its typical value. cap_cmim stays at bcs there, the
low side of the ff_cold corner. compact_tt is the compact ladder of 5 kOhm and 25 pF at tt. The
prefix compact_ puts the compact ladder on any corner. An unknown name stops run.py before any run.

## First cut

Operating point of the PMOS-input half alone, input 1.65 V, 1 uA sourced at out, so the output
NMOS conducts:

| Device | Current (uA) | Vgs (V) | Vds (V) | gm (uS) | gm/ID (/V) |
|---|---|---|---|---|---|
| xtail | 0.600 | 0.802 | 0.754 | 6.08 | 10.1 |
| xin, xfb | 0.303, 0.297 | 0.896 | 1.96 | 7.55, 7.41 | 25 |
| xloada, xloadb | 0.182, 0.152 | 0.584, 0.574 | same | 3.44, 3.01 | 19 to 20 |
| xcrossa, xcrossb | 0.121, 0.144 | 0.574, 0.584 | 0.584, 0.574 | 2.39, 2.73 | 19 to 20 |
| xlink, xlinkd | 0.351 | 0.584, 0.820 | 2.48, 0.820 | 6.62, 3.33 | 18.9, 9.5 |
| xupn, xdownn (comparator N at its trip point) | 0.353 | 0.820, 0.574 | 2.64, 0.656 | 3.35, 6.95 | 9.5, 19.7 |
| xupp, xdownp (comparator P, gp held high) | 0.241, 0.237 | 0.820, 0.574 | 0.065, 3.24 | 1.74, 4.73 | 7.2, 20 |
| xoutn | 1.000 | 0.656 | 1.65 | 17.9 | 17.9 |
| xoutp | 0.000 | 0.065 | 1.65 | 0 | |

Loop and node figures of the first cut:

| Halves | Input (V) | Load | pm_deg | ugf_mhz | Lines lag (deg) | Gate lag (deg) | Ladder phase (deg) | Line pole (kHz) | Gate pole (kHz) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.1 | sourced | -36.0 | 4.56 | 70 | 110 | -30 | 480 | 132 |
| 1 | 0.1 | sunk | -42.0 | 4.09 | 75 | 80 | -31 | 410 | 138 |
| 1 | 1.65 | sourced | -37.7 | 4.78 | 71 | 95 | -30 | 470 | 138 |
| 1 | 1.65 | sunk | -41.6 | 4.02 | 74 | 80 | -31 | 405 | 137 |
| 2 | 0.1 | sourced, sunk | -36.8, -40.4 | 4.09, 3.40 | | | | | |
| 2 | 1.65 | sourced, sunk | -40.1, -43.7 | 5.07, 4.45 | | | | | |
| 2 | 3.2 | sourced, sunk | -40.8, -39.9 | 3.66, 3.37 | | | | | |

Against the figures of the case, for one half at 1.65 V:

| Quantity | Case | Simulated |
|---|---|---|
| output device gm at 1 uA | 25 uS | 17.9 uS |
| gate node capacitance | at most 0.25 pF | 11 to 15 fF at 1 MHz, 0.010 to 0.013 uS |
| load line differential conductance | about 0.4 uS | 0.68 to 0.70 uS |
| load line capacitance | at least 150 fF | 230 to 270 fF |
| line pole | near 0.4 MHz | 0.41 to 0.48 MHz |
| unity-gain frequency | near 1.4 MHz | 4.0 to 4.8 MHz |
| lags at unity gain | 90 (gate), 37 (ladder), 73 (load) | 80 to 110 (gate path), 30 (ladder), 70 to 75 (lines) |
| phase margin | about -20 degrees | -36 to -42 degrees, -37 to -44 with both halves |

The gate node holds far less than the case allows, so the loop crosses unity three times higher
than estimated, where the line pole costs about the same 70 degrees. In transient, the first cut
oscillates with both output devices on. The hold ripple reaches 2.2 V, the step never settles and
the supply current reaches 108 uA. The measured dead zone is 1.4 to 1.8 mV (half widths 0.6 to
1.0 mV), close to the 1.2 mV half width of the architecture.

## Attempts

All rows have both halves unless marked. Phase margin is the least over the six loop runs, and the
unity-gain frequency is the one of that run. The figures are copied from
build/study/half_loop/first_cut.md, which `make run` writes. They include the holds, quiescent runs
and trip points that the structure study added, so the ripple, supply current and far-end error of
some rows differ from the first version of this table. deadzone_mv is the least and the largest
full width over the levels.

| Case | Change from the first cut | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | iq_ua | trip_mv | far_error_mv | deadzone_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| first_cut_half | PMOS-input half alone | -42 | 4.09 | not run | not run | not run | not run | 1 | not run | 1.8 |
| first_cut | none | -43.7 | 4.45 | 2.17e+03 | never | 23.6 | 111 | 1 | 190 | 1.4 to 1.8 |
| miller_0p2 | cm 0.2 pF | -36.5 | 1.48 | 1.24e+03 | never | 63.2 | 38 | 1 | 135 | 1.4 to 1.8 |
| miller_1p | cm 1 pF | -47.2 | 0.574 | 403 | never | 95.6 | 19.4 | 1 | -101 | 1.4 to 1.8 |
| k_0p5 | k 0.5 | -35.2 | 4.74 | 2.03e+03 | never | 0 | 99.4 | 3 | 119 | 4.2 to 5.4 |
| gain_k2 | K 2 | -35.4 | 3.26 | 1.95e+03 | never | 58.2 | 84.7 | 1 | 200 | 1.5 to 1.8 |
| zero_1meg_0p2 | rz 1 MOhm, cz 0.2 pF | 20.7 | 2.84 | 0.554 | 2.2 | 43.6 | 3.41 | 1 | -0.749 | 1.4 to 1.8 |
| zero_0p5p | rz 1 MOhm, cz 0.5 pF | 28.4 | 2.84 | 0.182 | 2.69 | 48 | 3.41 | 1 | -0.246 | 1.4 to 1.8 |
| zero_1p | rz 1 MOhm, cz 1 pF | 30.9 | 2.85 | 0.0976 | 2.92 | 42.8 | 3.41 | 1 | 0.929 | 1.4 to 1.8 |
| shunt_500k_2p | rz 1 MOhm, cz 0.3 pF, rs 0.5 MOhm, cs 2 pF | 54.2 | 0.627 | 7.29 | 3.78 | 93.1 | 3.41 | 1 | 6.04 | 1.4 to 1.8 |
| shunt_1meg_1p | rz 1 MOhm, cz 0.3 pF, rs 1 MOhm, cs 1 pF | 47.5 | 2.48 | 0.284 | 3.55 | 87 | 3.41 | 1 | -3.05 | 1.4 to 1.8 |
| zero_k0p6 | k 0.6, rz 1 MOhm, cz 0.2 pF | 30 | 2.89 | 0.0315 | 1.95 | 34.7 | 3.41 | 2.22 | 1.31 | 3.2 to 4 |
| zero_k0p6_1p | k 0.6, rz 1 MOhm, cz 1 pF | 40 | 2.91 | 0.17 | 2.61 | 34.6 | 3.41 | 2.22 | 1.29 | 3.2 to 4 |
| zero_k0p5 | k 0.5, rz 1 MOhm, cz 0.2 pF | 35.6 | 2.9 | 0.033 | 1.93 | 30.5 | 3.41 | 3 | 1.72 | 4.2 to 5.4 |
| zero_k0p5_0p5p | k 0.5, rz 1 MOhm, cz 0.5 pF | 43.2 | 2.9 | 0.174 | 2.36 | 39.4 | 3.41 | 3 | 1.56 | 4.2 to 5.4 |
| zero_k0p5_gain2 | k 0.5, K 2, rz 0.5 MOhm, cz 0.5 pF | 38.9 | 1.15 | 0.0519 | 2.3 | 61.1 | 5.21 | 2.92 | 1.62 | 4.3 to 5.3 |
| zero_k0p5_small_out | k 0.5, rz 1 MOhm, cz 0.5 pF, wp 2 um, wn 0.8 um | 45.3 | 2.76 | 0.207 | 2.54 | 42.9 | 3.41 | 3.01 | 1.55 | 4.2 to 5.4 |
| zero_k0p4_0p2p | k 0.4, rz 1 MOhm, cz 0.2 pF | 42 | 2.87 | 0.0338 | 1.92 | 26.7 | 3.41 | 3.86 | 2.26 | 5.3 to 6.9 |
| zero_k0p4_0p3p | k 0.4, rz 1 MOhm, cz 0.3 pF | 46.4 | 2.87 | 0.0359 | 2.28 | 32.9 | 3.41 | 3.86 | 2.1 | 5.3 to 6.9 |
| zero_k0p4_1p5meg | k 0.4, rz 1.5 MOhm, cz 0.2 pF | 32.5 | 3.6 | 0.033 | 1.95 | 16.7 | 3.41 | 3.86 | 2.4 | 5.3 to 6.9 |
| zero_k0p3_0p2p | k 0.3, rz 1 MOhm, cz 0.2 pF (ideal rz and cz, copies below 40 um2) | 49.3 | 2.8 | 0.034 | 2.13 | 23.9 | 3.41 | 4.85 | 2.87 | 6.7 to 8.7 |
| zero_k0p4_wide | k 0.4, rz 1 MOhm, cz 0.3 pF, wp 3.5 um, wn 1.4 um | 43.3 | 3.08 | 0.0336 | 1.89 | 25.8 | 3.41 | 3.84 | 2.12 | 5.3 to 6.9 |
| zero_k0p4_wide_m0p9 | the same with m 0.9 | 43.3 | 3.06 | 1.35 | 1.79 | 19.1 | 4.99 | 1.72 | 1.35 | 1.9 to 2.6 |
| zero_k0p4_wide_m0p95 | the same with m 0.95 | 43.3 | 3.08 | 0.276 | 1.73 | 16 | 25.7 | 0.731 | -1.04 | 0.4 to 0.67 |
| kit_k0p4_wide | zero_k0p4_wide with rhigh and cap_cmim | 35.9 | 2.85 | 0.0367 | 2.16 | 30.9 | 3.41 | 3.84 | 2.07 | 5.3 to 6.9 |
| kit_k0p3_1meg | k 0.3, rz 1 MOhm, cz 0.25 pF, wp 4.5 um, wn 1.8 um, kit | 39.8 | 2.9 | 0.0322 | 1.96 | 19.5 | 3.4 | 4.83 | 2.71 | 6.7 to 8.7 |
| kit_k0p3_wider | k 0.3, rz 0.85 MOhm, cz 0.25 pF, wp 5.5 um, wn 2.2 um, kit | 43.8 | 2.75 | 0.0312 | 1.69 | 18.2 | 3.4 | 4.82 | 2.63 | 6.6 to 8.6 |
| kit_k0p3_small_copies | k 0.3, rz 0.85 MOhm, cz 0.25 pF, wp 4.5 um, wn 1.8 um, kit | 45.4 | 2.66 | 0.0331 | 1.99 | 24.5 | 3.4 | 4.83 | 2.62 | 6.7 to 8.7 |
| kit_k0p3_copies40 | the same with copies kept at 40.5 um2 (cl 5.3 um) | 42.6 | 2.4 | 0.0415 | 2.14 | 38.6 | 3.42 | 4.91 | 2.72 | 6.7 to 8.9 |
| kit_k0p3_copies40_wide | the same with cz 0.2 pF, wp 6.5 um, wn 2.6 um | 37.2 | 2.54 | 0.0372 | 1.65 | 24.1 | 3.42 | 4.91 | 2.86 | 6.7 to 8.9 |
| kit_k0p2_copies40 | k 0.2, rz 0.85 MOhm, cz 0.2 pF, wp 6.5 um, wn 2.6 um, cl 5.51 um, kit | 44 | 2.39 | 0.0389 | 2 | 25.9 | 3.42 | 6.09 | 3.59 | 8.2 to 11 |
| kit_k0p2_1meg | k 0.2, rz 1 MOhm, cz 0.3 pF, wp 10 um, wn 4 um, cl 5.51 um, kit | 41 | 2.67 | 0.0346 | 2.15 | 15.4 | 3.42 | 6.06 | -5.67 | 8.1 to 11 |
| kit_k0p2_0p85meg | k 0.2, rz 0.85 MOhm, cz 0.35 pF, wp 10 um, wn 4 um, cl 5.51 um, kit | 48.6 | 2.45 | 0.0643 | 2.1 | 21.9 | 3.42 | 6.06 | -4.82 | 8.1 to 11 |
| final | k 0.2, rz 0.75 MOhm, cz 0.35 pF, wp 12 um, wn 4.8 um, cl 5.51 um, kit | 52 | 2.28 | 0.0779 | 2.06 | 21.5 | 3.42 | 6.05 | -5.69 | 8.1 to 11 |

The attempts failed for these reasons:

- A Miller capacitor (miller_0p2, miller_1p) lowers the crossing but does not lift the phase. At
  1 uA the output device has about 18 uS against a near-end impedance of a few kOhm, so the local
  loop through the capacitor has a gain well below one at the crossing and the capacitor only adds
  gate capacitance. The margin stays near -40 degrees and the buffer oscillates.
- A lower k alone (k_0p5) or a higher copy gain alone (gain_k2) leaves the gate node as an
  integrator, and the margin stays below -30 degrees.
- A series resistor and capacitor from each gate node to its rail (zero_*) turns the gate node
  into a resistance above the zero, which takes 20 to 80 degrees off the gate lag. With k = 0.8 the
  line pole near 0.4 MHz still costs about 70 degrees at the crossing, and the margin ends at 21 to
  31 degrees. A larger cz raises the margin but delays the turn-off, because the gate swing must
  recharge it through the comparator current, and the overshoot rises to 43 to 48 mV.
- A series resistor and capacitor across the load lines (shunt_*) lowers the load gain above its
  zero and gives 47 to 54 degrees, but the capacitor keeps the lines from flipping quickly. The
  step overshoots by 87 to 93 mV and settles in 3.6 to 3.8 us.
- Lowering k to 0.4 or 0.3 with the gate zero moves the line pole to 1.7 to 2.4 MHz, and k = 0.3
  passes all three benches with ideal rz and cz (zero_k0p3_0p2p). The kit parts add their own capacitance
  (the rhigh of 1 MOhm is 308 um long), which costs 7 degrees (kit_k0p4_wide against
  zero_k0p4_wide).
- With the copy widths scaled by (1 + k), a lower k also shrinks the copies below 40 um2, which
  helps the line pole. kit_k0p3_small_copies passes with NMOS copies of 23 to 37 um2. Kept at
  40.5 um2 (kit_k0p3_copies40 and _wide), the same load misses either the margin or the overshoot.
- Raising m to 0.9 or 0.95 to win back the dead zone closes it during the holds. The supply
  current reaches 5.0 uA and 25.7 uA after a full-range step to 3.2 V, and the ripple reaches
  1.35 mV at 0.1 V with 1 uA sunk.

## Final schematic

The final schematic is the first cut with these changes:

- k = 0.2 (xcrossa and xcrossb 1 / 4.5 in both halves),
- copies kept at the first-cut gate area by a length of 5.51 um (xlink 7.35 / 5.51, 40.5 um2,
  xdownp 5.88 / 5.51, 32.4 um2, xdownn 9.18 / 5.51, 50.6 um2, and the PMOS copies of nhalf alike),
- on each gate node a series rhigh of 0.75 MOhm (0.5 um wide, 231 um long) and a cap_cmim of
  0.35 pF (15.2 um square), returned to vss for gn and to vdd for gp,
- output devices sg13_hv_pmos 12 / 0.5 and sg13_hv_nmos 4.8 / 0.5.

| Input (V) | Load | pm_deg | ugf_mhz | Lines lag (deg) | Gate lag (deg) | Ladder phase (deg) | Line pole (MHz) |
|---|---|---|---|---|---|---|---|
| 0.1 | sourced | 70.6 | 1.28 | 26 | 54 | -38 | 2.48 |
| 0.1 | sunk | 63.9 | 0.82 | 18 | 95 | -46 | 2.27 |
| 1.65 | sourced | 52.0 | 2.28 | 38 | 79 | -33 | 2.49 |
| 1.65 | sunk | 52.1 | 1.91 | 32 | 99 | -34 | 2.35 |
| 3.2 | sourced | 59.4 | 1.05 | | | -41 | |
| 3.2 | sunk | 59.2 | 1.10 | | | -41 | |

| Figure | Value | Limit |
|---|---|---|
| loop.pm_deg (least of six) | 52.0 degrees | at least 45 |
| hold.ripple_mv (largest of 18 holds) | 0.078 mV | at most 1 |
| step.settle_us (slower edge, the rising one) | 2.06 us | at most 3 |
| step.overshoot_mv | 21.5 mV | at most 30 |
| quiescent current at 0.1, 0.8, 1.65, 2.5, 3.2 V | 1.91, 3.34, 3.41, 3.42, 1.91 uA | 5 uA |
| dead zone at 0.1, 1.65, 3.2 V | 11.1, 9.7, 8.1 mV | none |
| lower and upper trip points at 0.1 V | -5.0 mV, +6.0 mV | |

Both output devices are off at balance in every hold without load, and the quiescent current is
that of the first cut. The dead zone, however, is about six times that of the first cut,
because g falls from 9 to 1.5. Its half widths of 3.5 to 6.0 mV exceed the whole 3 mV error row
before any mismatch is counted, and the copy mismatch now reaches the input divided by 1.5
instead of 9.

## Conclusion at first cut

The case holds. With the kit models the first cut has a phase margin of -36 to -44 degrees and
oscillates in every hold. The numbers differ from the case (a gate node of 11 to 20 fF, a crossing
at 3.4 to 5.1 MHz), but the line pole at 0.4 to 0.5 MHz and its lag of about 70 degrees are as
stated. No Miller capacitor, gate capacitance or copy gain alone gives a positive margin.

One schematic passes the loop, hold and step benches together at tt. It needs two changes: a
series RC zero on each gate node and a load ratio k lowered from 0.8 to 0.2. The price is the load
gain, and with it the dead zone and the division of the copy mismatch, so this schematic misses
the error budget of the architecture. No structure was found that keeps g near 9 and a margin of
45 degrees. The shunted load came closest on the loop alone, but it failed the step.

## Structure study

### The plan's table

`make plan` runs the seven rows of the loop-structure table of the plan at tt. The table below is
copied from build/study/half_loop/plan.md. The full width of the dead zone is the upper minus the
lower trip point at each level.

| Row | Case | pm_deg | ripple_mv | settle_us | overshoot_mv | iq_ua | trip_mv | far_error_mv | dead zone, full width (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | first_cut | -43.7 | 2.17e+03 | never | 23.6 | 111 | 1 | 190 | 1.4 to 1.8 |
| 2 | final | 52 | 0.0779 | 2.06 | 21.5 | 3.42 | 6.05 | -5.69 | 8.1 to 11 |
| 3 | plan_k0p01_m0p9 | 64.1 | 0.0406 | 2.28 | 23.2 | 3.39 | 3.94 | 3.15 | 3.9 to 6.4 |
| 4 | plan_k0p01_m0p95 | 65.7 | 31.5 | 2.21 | 21.5 | 9.47 | 1.71 | 2.54 | 0.73 to 2 |
| 5 | plan_k0p5_0p75meg | 34.3 | 0.018 | 1.57 | 2.48 | 3.38 | 1.96 | -0.854 | 2.8 to 3 |
| 6 | plan_k0p5_0p25meg | 57.5 | 1.03 | 2.48 | 58.7 | 3.38 | 1.96 | -3.51 | 2.8 to 3 |
| 7 | start | 52.3 | 0.299 | 1.88 | 17.1 | 3.38 | 1.96 | -2.04 | 2.8 to 3 |

Every figure of the plan's table comes back within its rounding, with three differences that come
from the added runs. The ripple of 1.03 mV (plan_k0p5_0p25meg) and 0.299 mV (start) is that of the
hold entered from 0.08 V, which the plan did not run. Over the plan's 18 holds the same runs give
0.518 and 0.080 mV, as the plan has. The supply current of 111 uA of the first cut is that of the
hold entered at 1.65 V from 1.67 V, against 108 uA in the plan. The first row uses the first cut's
output devices (2.5 / 0.5 and 1 / 0.5 um), whose figures the plan's row has, and not the 12 / 0.5
and 4.8 / 0.5 um that the plan names for all rows. The row was not run with the larger outputs.

The starting point misses twice at tt. Its worst trip point is +1.96 mV at 0.1 V, and after a
20 mV step down to 0.1 V its far end stops 2.04 mV below the input.

### Idle-half recovery

After a full-range step to 3.2 V the plan_k0p01_m0p95 point holds 9.47 uA, with 31.5 mV of
ripple at +1 uA of load. The recovery bench holds the same step for 40 us. The supply current stays
above the 5 uA row for 14.4 us after the step and ends at 1.98 uA, so the dead zone does not stay
closed. Two things keep both output devices on after the step. The figures below are read at the
end of the 10 us hold without load (build/study/half_loop/tt/CASE/floor.json, written by
`make floor`).

- The PMOS-input half is idle at 3.2 V, and its load lines carry no defined current. They
  discharge only through their own diodes, so they keep falling for tens of microseconds and
  drift apart: 0.338 and 0.356 V at the end of the hold, 0.289 and 0.304 V after 40 us. The copies
  of lb then sink more than the copies of la, and this pulls gp down.
- Inside the window each gate node is restored only by 1 - m of its comparator current. At
  m = 0.95 and a comparator branch near 0.3 uA this is about 15 nA, which moves cz and the gate
  slowly. At the end of the hold gp is still at 2.561 V and gn at 0.666 V, and the output devices
  carry 6.97 and 6.74 uA.

The floor current (fl) feeds each load line with a copy of the bias, nominally fl times 0.2 uA, so
that an idle half keeps balanced copies. With fl = 0.2 the idle lines of the same point end the
hold at 0.512 V each, the output devices carry 2.50 and 2.41 uA, the supply current at the end of
the hold falls from 9.47 to 5.21 uA, and the time above 5 uA from 14.4 to 10.3 us. The rest is the
slow recovery of the gate nodes, which only a lower m or a turn-off aid shortens. The floor adds to
the current of each line at balance, so it widens the window. On the starting point fl = 0.05, 0.1
and 0.2 raise the worst trip point from 1.96 to 2.09, 2.18 and 2.40 mV.

| case | pm_deg | ripple_mv | iq_ua | trip_mv | far_error_mv | recovery_us | iq_end_ua | misses |
|---|---|---|---|---|---|---|---|---|
| plan_k0p01_m0p95 | 65.7 | 31.5 | 9.47 | 1.71 | 2.54 | 14.4 | 1.98 | ripple_mv iq_ua far_error_mv |
| start | 52.3 | 0.299 | 3.38 | 1.96 | -2.04 | 4.24 | 1.99 | trip_mv far_error_mv |
| floor0p05_k0p01_m0p95 | 65.9 | 10.1 | 7.59 | 1.77 | 2.45 | 12.7 | 2.06 | ripple_mv iq_ua far_error_mv |
| floor0p05_start | 52.7 | 0.176 | 3.48 | 2.09 | -1.93 | 4 | 2.07 | trip_mv far_error_mv |
| floor0p1_k0p01_m0p95 | 65.9 | 3.18 | 6.64 | 1.8 | 2.37 | 11.7 | 2.15 | ripple_mv iq_ua trip_mv far_error_mv |
| floor0p1_start | 53.3 | 0.227 | 3.57 | 2.18 | -1.83 | 3.84 | 2.17 | trip_mv far_error_mv |
| floor0p2_k0p01_m0p95 | 66 | 3.03 | 5.21 | 1.81 | 2.16 | 10.3 | 2.34 | ripple_mv iq_ua trip_mv far_error_mv |
| floor0p2_start | 54.4 | 0.0391 | 3.77 | 2.4 | -1.61 | 3.72 | 2.37 | trip_mv |

`make idle` runs the holds and the 40 us recovery runs of the first candidate with and without the
floor, of the starting point with and without it, and of plan_k0p01_m0p95 without the floor and
with fl = 0.2, at every corner and design case. At m = 0.85 none of them closes its dead zone. The
supply current at the end of every 10 us hold stays between 3.35 and 3.52 uA, and after a full-range
step it stays above 5 uA for 1.77 to 5.96 us, the charging of the ladder included. Without the floor
the idle lines still stop far apart (build/study/half_loop/tt/CASE/idle.json), for example 0.000
and 0.349 V in the PMOS-input half of the first candidate at 3.2 V at tt, and 3.300 and 2.840 V in
the NMOS-input half at 0.1 V. With fl = 0.05 they stop at 0.420 and 0.462 V, and at 3.055 and
2.733 V. By hand, a floor of 10 nA restores a line of 0.19 pF (the line capacitance that the nodes
run of plan_k0p01_m0p95 gives at 1.65 V) at about 50 mV/us, so a line pulled to its rail needs
several microseconds. The floor must be sized for the line time and not only for the balance at
DC.

At m = 0.95 the floor shortens the time above 5 uA at every condition, from 14.3 to 20.7 us to
9.33 to 14.3 us on the main ladder and from 4.73 to 3.63 us on the compact one. The supply current
at the end of the 10 us holds still reaches 10.8 uA at sf_hot, though, and the holds at ff_cold,
fs_cold and ff_cold_rwcs ripple by 97.9 to 144 mV. That point stays out of reach with the floor
alone.

| case | corner | ripple_mv | iq_ua | far_error_mv | recovery_us | iq_end_ua | misses |
|---|---|---|---|---|---|---|---|
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0 | tt | 0.668 | 3.38 | -1.35 | 1.91 | 1.99 | none |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | tt | 0.48 | 3.47 | -1.3 | 1.86 | 2.08 | none |
| start | tt | 0.299 | 3.38 | -2.04 | 4.24 | 1.99 | far_error_mv |
| floor0p05_start | tt | 0.176 | 3.48 | -1.93 | 4 | 2.07 | far_error_mv |
| plan_k0p01_m0p95 | tt | 31.5 | 9.47 | 2.54 | 14.4 | 1.98 | ripple_mv iq_ua far_error_mv |
| floor0p2_k0p01_m0p95 | tt | 3.03 | 5.21 | 2.16 | 10.3 | 2.34 | ripple_mv iq_ua far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0 | ss_hot | 0.22 | 3.35 | 2.87 | 3.33 | 1.96 | far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ss_hot | 0.338 | 3.46 | 2.77 | 3.27 | 2.07 | far_error_mv |
| start | ss_hot | 1.72 | 3.36 | -1.74 | 5.82 | 1.96 | ripple_mv |
| floor0p05_start | ss_hot | 1.67 | 3.46 | -2.23 | 5.52 | 2.07 | ripple_mv far_error_mv |
| plan_k0p01_m0p95 | ss_hot | 4.06 | 11.8 | 3.63 | 16.2 | 1.98 | ripple_mv iq_ua far_error_mv |
| floor0p2_k0p01_m0p95 | ss_hot | 3.64 | 7.32 | 3.12 | 12.4 | 2.39 | ripple_mv iq_ua far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0 | ff_cold | 0.224 | 3.43 | -1.06 | 2.45 | 2.03 | none |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ff_cold | 0.266 | 3.52 | -1.03 | 2.41 | 2.1 | none |
| start | ff_cold | 0.012 | 3.44 | -1.27 | 3.79 | 2.02 | none |
| floor0p05_start | ff_cold | 0.037 | 3.52 | -1.21 | 3.6 | 2.1 | none |
| plan_k0p01_m0p95 | ff_cold | 126 | 15.7 | -1.48 | 20.7 | 1.99 | ripple_mv iq_ua |
| floor0p2_k0p01_m0p95 | ff_cold | 102 | 10.6 | 1.67 | 14.3 | 2.29 | ripple_mv iq_ua |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0 | sf_hot | 1.61 | 3.37 | 2.14 | 4.91 | 1.97 | ripple_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | sf_hot | 1.12 | 3.47 | 2.56 | 4.69 | 2.08 | ripple_mv far_error_mv |
| start | sf_hot | 0.24 | 3.37 | 1.79 | 5.96 | 1.97 | none |
| floor0p05_start | sf_hot | 0.424 | 3.48 | 1.75 | 5.65 | 2.07 | none |
| plan_k0p01_m0p95 | sf_hot | 2.61 | 16.9 | -2.51 | 18.5 | 2 | ripple_mv iq_ua far_error_mv |
| floor0p2_k0p01_m0p95 | sf_hot | 1.57 | 10.8 | 2.04 | 14.3 | 2.4 | ripple_mv iq_ua far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0 | fs_cold | 1.52 | 3.4 | 1.06 | 1.93 | 2.02 | ripple_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | fs_cold | 1.96 | 3.49 | 1.04 | 1.89 | 2.09 | ripple_mv |
| start | fs_cold | 0.0372 | 3.4 | -1.15 | 3.28 | 2.01 | none |
| floor0p05_start | fs_cold | 0.0667 | 3.49 | -1.74 | 3.13 | 2.09 | none |
| plan_k0p01_m0p95 | fs_cold | 142 | 8.81 | -2.82 | 14.3 | 1.99 | ripple_mv iq_ua far_error_mv |
| floor0p2_k0p01_m0p95 | fs_cold | 97.9 | 4.37 | -2.71 | 9.33 | 2.29 | ripple_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0 | ff_cold_rwcs | 1.54 | 3.43 | -0.893 | 1.81 | 2.03 | ripple_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ff_cold_rwcs | 1.48 | 3.52 | -1.55 | 1.77 | 2.1 | ripple_mv |
| start | ff_cold_rwcs | 0.0133 | 3.44 | -1.12 | 2.75 | 2.02 | none |
| floor0p05_start | ff_cold_rwcs | 0.0294 | 3.52 | -1.64 | 2.62 | 2.1 | none |
| plan_k0p01_m0p95 | ff_cold_rwcs | 188 | 14.7 | -9.36 | 17.4 | 1.99 | ripple_mv iq_ua far_error_mv |
| floor0p2_k0p01_m0p95 | ff_cold_rwcs | 144 | 5.63 | -2.35 | 10.5 | 2.29 | ripple_mv iq_ua far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0 | compact_tt | 1.68 | 3.38 | 0.994 | 2.49 | 2.01 | ripple_mv iq_ua |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | compact_tt | 0.409 | 3.47 | 1.95 | 2.44 | 2.09 | iq_ua far_error_mv |
| start | compact_tt | 1.13 | 3.38 | -2.07 | 2.01 | 1.99 | ripple_mv iq_ua far_error_mv |
| floor0p05_start | compact_tt | 1.39 | 3.48 | -1.76 | 1.97 | 2.07 | ripple_mv iq_ua |
| plan_k0p01_m0p95 | compact_tt | 3.3 | 3.42 | -3.17 | 4.73 | 1.98 | ripple_mv iq_ua far_error_mv |
| floor0p2_k0p01_m0p95 | compact_tt | 1.01 | 3.81 | -2.81 | 3.63 | 2.34 | ripple_mv iq_ua far_error_mv |

### Trade at tt

`make map` runs four grids at tt, 173 points in all. Every point uses kit rhigh and cap_cmim, the
floor at fl = 0.05 and wn = 0.4 wp. The case name gives its values: k, m, rz in kOhm, cz in pF,
the copy length cl, the output PMOS width wp in um and fl, then the copy gain K and the load-diode
width wd where they differ from K = 1 and 5 um, and ld where the load diodes have the length of the
copies. The tables are copied from build/study/half_loop/map.md.

- map_k: k of 0.5, 0.6 and 0.7 against rz and cz, copies at 3 um, outputs of 12 um.
- map_cz: k of 0.65 and 0.7 with larger cz and copies of 2 and 3 um.
- map_wp: the output PMOS from 8 um down to 2 um, which is the rail-pull size.
- map_load: load diodes of 1 and 2 um, with the copies at the length of the diodes (4.5 and 8 um).

11 of the 173 points meet every figure at tt (misses none). The largest least margin among them
is 48.1 degrees (k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05).

#### map_k

| case | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| k0p5_m0p85_rz250k_cz0p35p_cl3_wp12_fl0p05 | 35.1 | 1.18 | 0.152 | 1.8 | 5.55 | 3.61 | 3.48 | 2.09 | 1.6 | pm_deg trip_mv |
| k0p5_m0p85_rz250k_cz0p5p_cl3_wp12_fl0p05 | 43.4 | 1.02 | 1.33 | 1.91 | 28.8 | 3.43 | 3.48 | 2.09 | -2.31 | pm_deg ripple_mv trip_mv far_error_mv |
| k0p5_m0p85_rz250k_cz0p7p_cl3_wp12_fl0p05 | 51 | 0.922 | 1.79 | 2.04 | 46.2 | 2.97 | 3.47 | 2.09 | -2.9 | ripple_mv overshoot_mv trip_mv far_error_mv |
| k0p5_m0p85_rz350k_cz0p35p_cl3_wp12_fl0p05 | 43.5 | 1.3 | 0.142 | 1.74 | 1.2 | 3.25 | 3.48 | 2.09 | -1.34 | pm_deg trip_mv |
| k0p5_m0p85_rz350k_cz0p5p_cl3_wp12_fl0p05 | 52.7 | 1.17 | 0.176 | 1.83 | 17.6 | 2.87 | 3.48 | 2.09 | -1.93 | trip_mv far_error_mv |
| k0p5_m0p85_rz350k_cz0p7p_cl3_wp12_fl0p05 | 60.4 | 1.83 | 0.229 | 1.92 | 31.3 | 2.14 | 3.47 | 2.09 | -2.37 | overshoot_mv trip_mv far_error_mv |
| k0p5_m0p85_rz500k_cz0p35p_cl3_wp12_fl0p05 | 45 | 2.45 | 0.131 | 1.65 | 1.12 | 2.71 | 3.48 | 2.09 | -1.11 | pm_deg trip_mv |
| k0p5_m0p85_rz500k_cz0p5p_cl3_wp12_fl0p05 | 50.2 | 2.43 | 0.144 | 1.71 | 2.2 | 2.05 | 3.48 | 2.09 | -1.47 | trip_mv |
| k0p5_m0p85_rz500k_cz0p7p_cl3_wp12_fl0p05 | 53.8 | 2.43 | 0.174 | 1.45 | 6.76 | 0.84 | 3.48 | 2.09 | -1.7 | trip_mv |
| k0p6_m0p85_rz250k_cz0p35p_cl3_wp12_fl0p05 | 26.4 | 1.27 | 0.312 | 1.84 | 6.47 | 3.82 | 3.48 | 1.54 | -0.968 | pm_deg |
| k0p6_m0p85_rz250k_cz0p5p_cl3_wp12_fl0p05 | 35.1 | 1.12 | 0.387 | 1.93 | 28.7 | 3.63 | 3.47 | 1.54 | -1.81 | pm_deg far_error_mv |
| k0p6_m0p85_rz250k_cz0p7p_cl3_wp12_fl0p05 | 43.5 | 1 | 0.933 | 2.13 | 45.4 | 3.16 | 3.47 | 1.54 | -2.15 | pm_deg overshoot_mv far_error_mv |
| k0p6_m0p85_rz350k_cz0p35p_cl3_wp12_fl0p05 | 34.7 | 1.38 | 0.312 | 1.79 | 0.943 | 3.45 | 3.48 | 1.54 | 1.32 | pm_deg |
| k0p6_m0p85_rz350k_cz0p5p_cl3_wp12_fl0p05 | 44 | 1.27 | 0.336 | 1.85 | 17.7 | 3.06 | 3.47 | 1.54 | -1.55 | pm_deg |
| k0p6_m0p85_rz350k_cz0p7p_cl3_wp12_fl0p05 | 50.9 | 1.95 | 0.426 | 2.04 | 30.7 | 2.31 | 3.47 | 1.54 | -1.92 | overshoot_mv far_error_mv |
| k0p6_m0p85_rz500k_cz0p35p_cl3_wp12_fl0p05 | 36.7 | 2.52 | 0.315 | 1.71 | 0.892 | 2.91 | 3.48 | 1.54 | -0.907 | pm_deg |
| k0p6_m0p85_rz500k_cz0p5p_cl3_wp12_fl0p05 | 41.7 | 2.51 | 0.318 | 1.76 | 0.924 | 2.25 | 3.47 | 1.54 | -1.2 | pm_deg |
| k0p6_m0p85_rz500k_cz0p7p_cl3_wp12_fl0p05 | 45.2 | 2.51 | 0.33 | 1.91 | 5.42 | 0.925 | 3.47 | 1.54 | -1.37 | none |
| k0p7_m0p85_rz250k_cz0p35p_cl3_wp12_fl0p05 | 17.2 | 1.32 | 0.289 | 1.89 | 8.1 | 4.03 | 3.47 | 1.1 | -1.1 | pm_deg |
| k0p7_m0p85_rz250k_cz0p5p_cl3_wp12_fl0p05 | 25.8 | 1.18 | 0.127 | 1.96 | 29.3 | 3.84 | 3.47 | 1.1 | -1.38 | pm_deg |
| k0p7_m0p85_rz250k_cz0p7p_cl3_wp12_fl0p05 | 34 | 1.08 | 0.446 | 2.15 | 45.3 | 3.37 | 3.47 | 1.1 | -1.4 | pm_deg overshoot_mv |
| k0p7_m0p85_rz350k_cz0p35p_cl3_wp12_fl0p05 | 25.8 | 1.43 | 0.323 | 1.82 | 0.7 | 3.65 | 3.48 | 1.1 | -0.75 | pm_deg |
| k0p7_m0p85_rz350k_cz0p5p_cl3_wp12_fl0p05 | 34.8 | 1.33 | 0.0803 | 1.87 | 18.4 | 3.25 | 3.47 | 1.1 | 1.11 | pm_deg |
| k0p7_m0p85_rz350k_cz0p7p_cl3_wp12_fl0p05 | 42.1 | 2.02 | 0.088 | 2.06 | 30.8 | 2.49 | 3.47 | 1.1 | -1.43 | pm_deg overshoot_mv |
| k0p7_m0p85_rz500k_cz0p35p_cl3_wp12_fl0p05 | 29.3 | 2.54 | 0.145 | 1.75 | 0.697 | 3.09 | 3.47 | 1.1 | 0.908 | pm_deg |
| k0p7_m0p85_rz500k_cz0p5p_cl3_wp12_fl0p05 | 34.2 | 2.53 | 0.042 | 1.78 | 0.592 | 2.43 | 3.47 | 1.1 | -0.95 | pm_deg |
| k0p7_m0p85_rz500k_cz0p7p_cl3_wp12_fl0p05 | 37.6 | 2.53 | 0.0584 | 1.95 | 6 | 0.9 | 3.47 | 1.1 | -1.06 | pm_deg |

#### map_cz

| case | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| k0p65_m0p85_rz350k_cz0p7p_cl2_wp12_fl0p05 | 49.8 | 2.31 | 1.17 | 1.9 | 12.6 | 2.3 | 3.43 | 1.13 | 1.24 | ripple_mv |
| k0p65_m0p85_rz350k_cz0p7p_cl3_wp12_fl0p05 | 46.4 | 1.99 | 0.833 | 2.05 | 30.6 | 2.41 | 3.47 | 1.31 | -1.68 | overshoot_mv |
| k0p65_m0p85_rz350k_cz1p_cl2_wp12_fl0p05 | 54.2 | 2.29 | 2 | 1.98 | 18.9 | 0.805 | 3.43 | 1.13 | -2.09 | ripple_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl3_wp12_fl0p05 | 51.5 | 1.97 | 0.309 | 2.37 | 36.8 | 0.825 | 3.47 | 1.31 | -1.9 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl2_wp12_fl0p05 | 57.2 | 2.29 | 0.895 | 2.37 | 18.6 | 0.82 | 3.43 | 1.13 | -2.71 | far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl3_wp12_fl0p05 | 55 | 2.23 | 0.427 | 2.87 | 33.9 | 0.8 | 3.47 | 1.31 | 2.03 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz500k_cz0p7p_cl2_wp12_fl0p05 | 42.7 | 2.92 | 0.669 | 1.73 | 2.87 | 1 | 3.43 | 1.13 | -1.76 | pm_deg |
| k0p65_m0p85_rz500k_cz0p7p_cl3_wp12_fl0p05 | 41.3 | 2.53 | 0.133 | 1.94 | 5.61 | 0.845 | 3.47 | 1.31 | -1.21 | pm_deg |
| k0p65_m0p85_rz500k_cz1p_cl2_wp12_fl0p05 | 44.9 | 2.93 | 0.483 | 1.65 | 6.92 | 0.795 | 3.43 | 1.13 | -1.96 | pm_deg far_error_mv |
| k0p65_m0p85_rz500k_cz1p_cl3_wp12_fl0p05 | 43.8 | 2.53 | 0.411 | 1.53 | 5.88 | 0.8 | 3.47 | 1.31 | -1.28 | pm_deg |
| k0p65_m0p85_rz500k_cz1p4p_cl2_wp12_fl0p05 | 46.3 | 2.94 | 0.708 | 1.73 | 9.76 | 0.785 | 3.43 | 1.13 | -2.01 | far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp12_fl0p05 | 45.5 | 2.54 | 0.699 | 1.7 | 8.45 | 0.785 | 3.47 | 1.31 | -1.43 | none |
| k0p65_m0p85_rz700k_cz0p7p_cl2_wp12_fl0p05 | 30.6 | 3.5 | 0.189 | 1.56 | 4.53 | 0.8 | 3.43 | 1.13 | -1.42 | pm_deg |
| k0p65_m0p85_rz700k_cz0p7p_cl3_wp12_fl0p05 | 30.2 | 3.05 | 0.125 | 1.54 | 3.78 | 0.805 | 3.47 | 1.31 | -0.781 | pm_deg |
| k0p65_m0p85_rz700k_cz1p_cl2_wp12_fl0p05 | 31.6 | 3.51 | 0.189 | 1.61 | 7.04 | 0.775 | 3.43 | 1.13 | -1.43 | pm_deg |
| k0p65_m0p85_rz700k_cz1p_cl3_wp12_fl0p05 | 31.4 | 3.07 | 0.172 | 1.58 | 6.04 | 0.785 | 3.47 | 1.31 | -0.776 | pm_deg |
| k0p65_m0p85_rz700k_cz1p4p_cl2_wp12_fl0p05 | 32.2 | 3.53 | 1.07 | 1.67 | 7.74 | 0.74 | 3.43 | 1.13 | -1.43 | pm_deg ripple_mv |
| k0p65_m0p85_rz700k_cz1p4p_cl3_wp12_fl0p05 | 32.1 | 3.08 | 1.68 | 1.65 | 6.69 | 0.77 | 3.47 | 1.31 | -1.22 | pm_deg ripple_mv |
| k0p7_m0p85_rz350k_cz0p7p_cl2_wp12_fl0p05 | 45.1 | 2.34 | 1.01 | 1.9 | 11.9 | 2.39 | 3.42 | 0.938 | 1.12 | ripple_mv |
| k0p7_m0p85_rz350k_cz1p_cl2_wp12_fl0p05 | 49.5 | 2.33 | 1.31 | 2.16 | 18 | 0.8 | 3.43 | 0.938 | -1.66 | ripple_mv |
| k0p7_m0p85_rz350k_cz1p_cl3_wp12_fl0p05 | 47.1 | 2 | 1.56 | 2.38 | 36.7 | 0.825 | 3.47 | 1.1 | -1.59 | ripple_mv overshoot_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl2_wp12_fl0p05 | 52.4 | 2.32 | 0.934 | 2.31 | 17.5 | 0.81 | 3.43 | 0.938 | -2.21 | far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl3_wp12_fl0p05 | 50.5 | 1.99 | 1.66 | 2.9 | 33.6 | 0.795 | 3.47 | 1.1 | 1.89 | ripple_mv overshoot_mv far_error_mv |
| k0p7_m0p85_rz500k_cz0p7p_cl2_wp12_fl0p05 | 38.8 | 2.93 | 0.206 | 1.76 | 1.71 | 1.03 | 3.42 | 0.938 | -1.45 | pm_deg |
| k0p7_m0p85_rz500k_cz1p_cl2_wp12_fl0p05 | 40.9 | 2.94 | 0.404 | 1.66 | 5.15 | 0.785 | 3.42 | 0.938 | -1.64 | pm_deg |
| k0p7_m0p85_rz500k_cz1p_cl3_wp12_fl0p05 | 40.2 | 2.54 | 0.321 | 1.5 | 4.3 | 0.805 | 3.47 | 1.1 | -1.08 | pm_deg |
| k0p7_m0p85_rz500k_cz1p4p_cl2_wp12_fl0p05 | 42.4 | 2.95 | 0.617 | 1.72 | 7.84 | 0.775 | 3.43 | 0.938 | -1.67 | pm_deg |
| k0p7_m0p85_rz500k_cz1p4p_cl3_wp12_fl0p05 | 41.9 | 2.55 | 0.563 | 1.68 | 6.76 | 0.78 | 3.47 | 1.1 | -1.17 | pm_deg |
| k0p7_m0p85_rz700k_cz0p7p_cl2_wp12_fl0p05 | 27.3 | 3.49 | 0.0781 | 1.56 | 3.34 | 0.805 | 3.43 | 0.938 | -1.22 | pm_deg |
| k0p7_m0p85_rz700k_cz0p7p_cl3_wp12_fl0p05 | 27.2 | 3.05 | 0.0419 | 1.56 | 2.73 | 0.835 | 3.47 | 1.1 | -0.691 | pm_deg |
| k0p7_m0p85_rz700k_cz1p_cl2_wp12_fl0p05 | 28.3 | 3.51 | 0.0783 | 1.6 | 5.65 | 0.775 | 3.43 | 0.938 | -1.22 | pm_deg |
| k0p7_m0p85_rz700k_cz1p_cl3_wp12_fl0p05 | 28.4 | 3.06 | 0.125 | 1.57 | 4.84 | 0.765 | 3.47 | 1.1 | -0.671 | pm_deg |
| k0p7_m0p85_rz700k_cz1p4p_cl2_wp12_fl0p05 | 29 | 3.52 | 0.775 | 1.65 | 6.5 | 0.74 | 3.42 | 0.938 | -1.21 | pm_deg |
| k0p7_m0p85_rz700k_cz1p4p_cl3_wp12_fl0p05 | 29.1 | 3.08 | 1.26 | 1.63 | 5.62 | 0.725 | 3.47 | 1.1 | -0.862 | pm_deg ripple_mv |

#### map_wp

| case | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| k0p65_m0p85_rz350k_cz1p_cl2_wp2_fl0p05 | 62.7 | 1.88 | 2.48 | 3.39 | 77 | never | 8.39 | 1.2 | -1.78 | ripple_mv settle_us overshoot_mv iq_ua |
| k0p65_m0p85_rz350k_cz1p_cl2_wp3_fl0p05 | 60.5 | 2.09 | 2.69 | 3 | 72.7 | never | 4.63 | 1.2 | -2.23 | ripple_mv overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl2_wp4p5_fl0p05 | 58.3 | 2.29 | 2.59 | 2.65 | 65 | never | 3.43 | 1.18 | -2.31 | ripple_mv overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl2_wp6_fl0p05 | 56.9 | 2.41 | 2.43 | 2.43 | 56.1 | never | 3.43 | 1.16 | -2.29 | ripple_mv overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl2_wp8_fl0p05 | 56.1 | 2.46 | 2.23 | 2.24 | 42.8 | 2.73 | 3.43 | 1.15 | -2.21 | ripple_mv overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl3_wp2_fl0p05 | 53.8 | 0.735 | 2.35 | 3.56 | 76 | never | 8.59 | 1.33 | -2.52 | ripple_mv settle_us overshoot_mv iq_ua far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl3_wp3_fl0p05 | 55.1 | 0.845 | 1.46 | 3.16 | 71.4 | never | 4.79 | 1.32 | -2.25 | ripple_mv settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl3_wp4p5_fl0p05 | 55.1 | 2.01 | 1.49 | 2.81 | 64.6 | never | 3.47 | 1.31 | -2.06 | ripple_mv overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl3_wp6_fl0p05 | 53.9 | 2.12 | 0.978 | 2.58 | 59.3 | never | 3.47 | 1.31 | -1.97 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl3_wp8_fl0p05 | 53.1 | 2.17 | 0.396 | 2.4 | 52.4 | 2.79 | 3.47 | 1.31 | -1.93 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl2_wp2_fl0p05 | 66.5 | 1.86 | 0.683 | 3.94 | 80.4 | never | 6.65 | 1.2 | -3.24 | settle_us overshoot_mv iq_ua far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl2_wp3_fl0p05 | 63.9 | 2.08 | 0.402 | 3.47 | 75.9 | never | 3.78 | 1.2 | -3.02 | settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl2_wp4p5_fl0p05 | 61.4 | 2.28 | 0.727 | 3.07 | 67.6 | never | 3.42 | 1.18 | -2.87 | settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl2_wp6_fl0p05 | 59.8 | 2.4 | 0.277 | 2.82 | 57.3 | 2.71 | 3.43 | 1.16 | -2.8 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl2_wp8_fl0p05 | 58.9 | 2.46 | 0.315 | 2.63 | 42.2 | 0.89 | 3.43 | 1.15 | -2.76 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl3_wp2_fl0p05 | 60.9 | 0.692 | 1.13 | 4.13 | 79 | never | 6.69 | 1.33 | 2.8 | ripple_mv settle_us overshoot_mv iq_ua far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl3_wp3_fl0p05 | 60.6 | 1.83 | 0.644 | 3.65 | 74.5 | never | 3.79 | 1.32 | 2.54 | settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl3_wp4p5_fl0p05 | 58.5 | 2 | 0.695 | 3.24 | 69.2 | never | 3.47 | 1.31 | 2.32 | settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl3_wp6_fl0p05 | 57.1 | 2.11 | 0.225 | 2.99 | 62.9 | 1.15 | 3.47 | 1.31 | 2.21 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl3_wp8_fl0p05 | 56.3 | 2.16 | 0.184 | 2.8 | 53.7 | 0.91 | 3.47 | 1.31 | 2.12 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p_cl2_wp2_fl0p05 | 57.1 | 2.48 | 0.28 | 3.16 | 64.6 | never | 5.63 | 1.2 | -2.28 | settle_us overshoot_mv iq_ua far_error_mv |
| k0p65_m0p85_rz500k_cz1p_cl2_wp3_fl0p05 | 54.1 | 2.73 | 0.57 | 2.75 | 56.4 | never | 3.43 | 1.2 | -2.12 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p_cl2_wp4p5_fl0p05 | 51.3 | 2.95 | 0.511 | 2.39 | 43 | never | 3.43 | 1.18 | -2.03 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p_cl2_wp6_fl0p05 | 49.5 | 3.09 | 0.233 | 2.15 | 28.9 | 2.39 | 3.43 | 1.16 | -1.99 | far_error_mv |
| k0p65_m0p85_rz500k_cz1p_cl2_wp8_fl0p05 | 48.4 | 3.14 | 0.401 | 1.77 | 12.5 | 0.795 | 3.43 | 1.15 | -1.97 | far_error_mv |
| k0p65_m0p85_rz500k_cz1p_cl3_wp2_fl0p05 | 54.7 | 2.17 | 0.22 | 3.33 | 63.3 | never | 5.75 | 1.33 | 1.63 | settle_us overshoot_mv iq_ua |
| k0p65_m0p85_rz500k_cz1p_cl3_wp3_fl0p05 | 51.9 | 2.39 | 0.486 | 2.92 | 56.2 | never | 3.47 | 1.32 | 1.43 | overshoot_mv |
| k0p65_m0p85_rz500k_cz1p_cl3_wp4p5_fl0p05 | 49.2 | 2.6 | 0.505 | 2.56 | 46.9 | never | 3.47 | 1.31 | -1.33 | overshoot_mv |
| k0p65_m0p85_rz500k_cz1p_cl3_wp6_fl0p05 | 47.5 | 2.72 | 0.399 | 2.33 | 37.1 | 2.41 | 3.47 | 1.31 | -1.29 | overshoot_mv |
| k0p65_m0p85_rz500k_cz1p_cl3_wp8_fl0p05 | 46.5 | 2.77 | 0.149 | 2.13 | 24.8 | 0.78 | 3.47 | 1.31 | -1.29 | none |
| k0p65_m0p85_rz500k_cz1p4p_cl2_wp2_fl0p05 | 59 | 2.48 | 0.264 | 3.59 | 64.5 | never | 4.18 | 1.2 | -2.26 | settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl2_wp3_fl0p05 | 55.8 | 2.73 | 0.615 | 3.11 | 55 | never | 3.43 | 1.2 | -2.14 | settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl2_wp4p5_fl0p05 | 52.8 | 2.96 | 0.307 | 2.7 | 38.8 | 1.03 | 3.43 | 1.18 | -2.06 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl2_wp6_fl0p05 | 51 | 3.09 | 0.618 | 2.43 | 23 | 0.825 | 3.43 | 1.16 | -2.03 | far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl2_wp8_fl0p05 | 49.8 | 3.15 | 0.702 | 1.76 | 9.87 | 0.76 | 3.43 | 1.15 | -2.02 | far_error_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp2_fl0p05 | 56.8 | 2.17 | 0.328 | 3.78 | 64 | never | 4.17 | 1.33 | 1.56 | settle_us overshoot_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp3_fl0p05 | 53.8 | 2.4 | 0.56 | 3.29 | 56.8 | never | 3.47 | 1.32 | 1.39 | settle_us overshoot_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp4p5_fl0p05 | 51 | 2.6 | 0.506 | 2.89 | 44.3 | 0.95 | 3.47 | 1.31 | -1.33 | overshoot_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp6_fl0p05 | 49.2 | 2.72 | 0.794 | 2.65 | 31.5 | 0.79 | 3.48 | 1.31 | -1.3 | overshoot_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | 48.1 | 2.78 | 0.48 | 2.43 | 16.5 | 0.745 | 3.47 | 1.31 | -1.3 | none |
| k0p7_m0p85_rz350k_cz1p_cl2_wp2_fl0p05 | 57.4 | 1.93 | 2 | 3.34 | 76.4 | never | 8.64 | 1 | -1.49 | ripple_mv settle_us overshoot_mv iq_ua |
| k0p7_m0p85_rz350k_cz1p_cl2_wp3_fl0p05 | 55.4 | 2.14 | 1.28 | 2.96 | 72 | never | 4.8 | 1 | -1.38 | ripple_mv overshoot_mv |
| k0p7_m0p85_rz350k_cz1p_cl2_wp4p5_fl0p05 | 53.5 | 2.33 | 0.86 | 2.61 | 64.1 | never | 3.42 | 1 | -1.76 | overshoot_mv |
| k0p7_m0p85_rz350k_cz1p_cl2_wp6_fl0p05 | 52.3 | 2.44 | 0.892 | 2.39 | 55.2 | never | 3.42 | 0.976 | -1.81 | overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p_cl2_wp8_fl0p05 | 51.5 | 2.49 | 0.891 | 2.2 | 41.9 | 2.81 | 3.43 | 0.957 | -1.75 | overshoot_mv |
| k0p7_m0p85_rz350k_cz1p_cl3_wp2_fl0p05 | 49 | 0.779 | 0.984 | 3.51 | 75.5 | never | 8.87 | 1.11 | -1.69 | settle_us overshoot_mv iq_ua |
| k0p7_m0p85_rz350k_cz1p_cl3_wp3_fl0p05 | 50.1 | 0.889 | 0.544 | 3.12 | 70.9 | never | 4.98 | 1.11 | -2.02 | settle_us overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p_cl3_wp4p5_fl0p05 | 50.6 | 2.04 | 0.719 | 2.77 | 64.2 | never | 3.47 | 1.1 | -1.79 | overshoot_mv |
| k0p7_m0p85_rz350k_cz1p_cl3_wp6_fl0p05 | 49.6 | 2.14 | 1.17 | 2.55 | 58.9 | never | 3.47 | 1.1 | -1.68 | ripple_mv overshoot_mv |
| k0p7_m0p85_rz350k_cz1p_cl3_wp8_fl0p05 | 48.9 | 2.19 | 1.62 | 2.36 | 52.1 | 2.88 | 3.47 | 1.1 | -1.63 | ripple_mv overshoot_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl2_wp2_fl0p05 | 61 | 1.92 | 3.3 | 3.88 | 79.7 | never | 6.81 | 1 | -2.74 | ripple_mv settle_us overshoot_mv iq_ua far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl2_wp3_fl0p05 | 58.7 | 2.13 | 3.11 | 3.42 | 75.1 | never | 3.87 | 1 | -2.53 | ripple_mv settle_us overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl2_wp4p5_fl0p05 | 56.5 | 2.32 | 2.56 | 3.01 | 66.6 | never | 3.42 | 1 | -2.35 | ripple_mv settle_us overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl2_wp6_fl0p05 | 55.1 | 2.44 | 2.08 | 2.77 | 56.3 | 2.79 | 3.42 | 0.976 | -2.27 | ripple_mv overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl2_wp8_fl0p05 | 54.3 | 2.49 | 1.5 | 2.57 | 41.2 | 0.88 | 3.43 | 0.957 | -2.24 | ripple_mv overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl3_wp2_fl0p05 | 56 | 0.903 | 2.85 | 4.06 | 78.4 | never | 6.87 | 1.11 | -2.34 | ripple_mv settle_us overshoot_mv iq_ua far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl3_wp3_fl0p05 | 55.8 | 1.86 | 1.83 | 3.59 | 74 | never | 3.89 | 1.11 | -1.97 | ripple_mv settle_us overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl3_wp4p5_fl0p05 | 54 | 2.03 | 0.772 | 3.18 | 68.7 | never | 3.47 | 1.1 | 1.97 | settle_us overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl3_wp6_fl0p05 | 52.8 | 2.14 | 0.513 | 2.94 | 62.4 | 1.16 | 3.47 | 1.1 | 2.07 | overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl3_wp8_fl0p05 | 52 | 2.18 | 1.09 | 2.96 | 53.3 | 0.905 | 3.47 | 1.1 | 2.04 | ripple_mv overshoot_mv far_error_mv |
| k0p7_m0p85_rz500k_cz1p_cl2_wp2_fl0p05 | 52.6 | 2.51 | 0.561 | 3.11 | 63.8 | never | 5.8 | 1 | -1.89 | settle_us overshoot_mv iq_ua far_error_mv |
| k0p7_m0p85_rz500k_cz1p_cl2_wp3_fl0p05 | 49.8 | 2.75 | 0.396 | 2.71 | 55.5 | never | 3.42 | 1 | -1.76 | overshoot_mv |
| k0p7_m0p85_rz500k_cz1p_cl2_wp4p5_fl0p05 | 47.3 | 2.96 | 0.393 | 2.35 | 42.1 | never | 3.43 | 1 | -1.69 | overshoot_mv |
| k0p7_m0p85_rz500k_cz1p_cl2_wp6_fl0p05 | 45.7 | 3.1 | 0.208 | 2.11 | 28.1 | 2.47 | 3.43 | 0.976 | -1.66 | none |
| k0p7_m0p85_rz500k_cz1p_cl2_wp8_fl0p05 | 44.6 | 3.15 | 0.338 | 1.72 | 11.6 | 0.79 | 3.43 | 0.957 | -1.65 | pm_deg |
| k0p7_m0p85_rz500k_cz1p_cl3_wp2_fl0p05 | 50.4 | 2.19 | 1.05 | 3.28 | 62.6 | never | 5.94 | 1.11 | 1.42 | ripple_mv settle_us overshoot_mv iq_ua |
| k0p7_m0p85_rz500k_cz1p_cl3_wp3_fl0p05 | 47.9 | 2.41 | 0.44 | 2.88 | 55.9 | never | 3.47 | 1.11 | 1.52 | overshoot_mv |
| k0p7_m0p85_rz500k_cz1p_cl3_wp4p5_fl0p05 | 45.6 | 2.61 | 0.421 | 2.52 | 46.7 | never | 3.47 | 1.1 | 1.15 | overshoot_mv |
| k0p7_m0p85_rz500k_cz1p_cl3_wp6_fl0p05 | 44 | 2.73 | 0.287 | 2.3 | 37 | 2.5 | 3.47 | 1.1 | -1.08 | pm_deg overshoot_mv |
| k0p7_m0p85_rz500k_cz1p_cl3_wp8_fl0p05 | 43 | 2.78 | 0.128 | 2.37 | 24.8 | 0.775 | 3.47 | 1.1 | -1.08 | pm_deg |
| k0p7_m0p85_rz500k_cz1p4p_cl2_wp2_fl0p05 | 54.4 | 2.51 | 0.162 | 3.53 | 63.5 | never | 4.26 | 1 | -1.83 | settle_us overshoot_mv far_error_mv |
| k0p7_m0p85_rz500k_cz1p4p_cl2_wp3_fl0p05 | 51.5 | 2.75 | 0.447 | 3.06 | 54 | never | 3.42 | 1 | -1.73 | settle_us overshoot_mv |
| k0p7_m0p85_rz500k_cz1p4p_cl2_wp4p5_fl0p05 | 48.9 | 2.97 | 0.204 | 2.65 | 37.7 | 1.03 | 3.43 | 1 | -1.69 | overshoot_mv |
| k0p7_m0p85_rz500k_cz1p4p_cl2_wp6_fl0p05 | 47.1 | 3.1 | 0.389 | 2.37 | 22 | 0.82 | 3.43 | 0.976 | -1.67 | none |
| k0p7_m0p85_rz500k_cz1p4p_cl2_wp8_fl0p05 | 46 | 3.16 | 0.551 | 1.73 | 7.12 | 0.755 | 3.43 | 0.957 | -1.67 | none |
| k0p7_m0p85_rz500k_cz1p4p_cl3_wp2_fl0p05 | 52.6 | 2.19 | 0.252 | 3.72 | 63.4 | never | 4.26 | 1.11 | 1.51 | settle_us overshoot_mv |
| k0p7_m0p85_rz500k_cz1p4p_cl3_wp3_fl0p05 | 49.8 | 2.41 | 0.43 | 3.24 | 56.3 | never | 3.47 | 1.11 | -1.1 | settle_us overshoot_mv |
| k0p7_m0p85_rz500k_cz1p4p_cl3_wp4p5_fl0p05 | 47.3 | 2.61 | 0.414 | 2.84 | 43.9 | 0.96 | 3.47 | 1.1 | -1.07 | overshoot_mv |
| k0p7_m0p85_rz500k_cz1p4p_cl3_wp6_fl0p05 | 45.6 | 2.73 | 0.678 | 2.6 | 31.3 | 0.785 | 3.47 | 1.1 | -1.06 | overshoot_mv |
| k0p7_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | 44.6 | 2.78 | 0.479 | 2.39 | 16.5 | 0.73 | 3.47 | 1.1 | -1.06 | pm_deg |

#### map_load

| case | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| k0p65_m0p85_rz350k_cz1p_cl4p5_wp8_fl0p05_wd1_ld | 55.9 | 2.84 | 0.195 | 2.38 | 45 | 2.35 | 3.47 | 1.4 | 1.7 | overshoot_mv |
| k0p65_m0p85_rz350k_cz1p_cl4p5_wp8_fl0p05_wd2_ld | 53.9 | 2.34 | 0.32 | 2.4 | 49.9 | 2.54 | 3.52 | 1.5 | 1.8 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl8_wp8_fl0p05_wd1_ld | 43.9 | 0.806 | 1.65 | 3.28 | 85.8 | 1.04 | 3.49 | 1.6 | 2.05 | pm_deg ripple_mv settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p_cl8_wp8_fl0p05_wd2_ld | 31.5 | 0.716 | 3.5 | 2.91 | 76.2 | 3.56 | 3.51 | 1.6 | -2.07 | pm_deg ripple_mv overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | 58.3 | 2.83 | 0.321 | 2.83 | 47 | 0.905 | 3.48 | 1.4 | 1.73 | overshoot_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl4p5_wp8_fl0p05_wd2_ld | 56.9 | 2.34 | 0.462 | 2.83 | 51.5 | 0.91 | 3.52 | 1.5 | 1.87 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl8_wp8_fl0p05_wd1_ld | 51 | 0.8 | 1.73 | 3.84 | 88 | 1.06 | 3.49 | 1.6 | 2.84 | ripple_mv settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz350k_cz1p4p_cl8_wp8_fl0p05_wd2_ld | 38.8 | 0.683 | 0.725 | 3.41 | 77.6 | 1.01 | 3.51 | 1.6 | 2.6 | pm_deg settle_us overshoot_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p_cl4p5_wp8_fl0p05_wd1_ld | 46.8 | 3.63 | 0.276 | 2.03 | 12.7 | 0.82 | 3.48 | 1.4 | -1.11 | none |
| k0p65_m0p85_rz500k_cz1p_cl4p5_wp8_fl0p05_wd2_ld | 46.3 | 3.02 | 0.373 | 2.13 | 20.7 | 0.85 | 3.52 | 1.5 | -1.11 | none |
| k0p65_m0p85_rz500k_cz1p_cl8_wp8_fl0p05_wd1_ld | 45.5 | 2.28 | 0.348 | 2.98 | 67.6 | 0.975 | 3.49 | 1.6 | 1.87 | overshoot_mv far_error_mv |
| k0p65_m0p85_rz500k_cz1p_cl8_wp8_fl0p05_wd2_ld | 40.5 | 0.872 | 0.402 | 2.7 | 57.9 | 0.92 | 3.51 | 1.6 | 1.25 | pm_deg overshoot_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | 48 | 3.64 | 0.351 | 1.8 | 8.59 | 0.785 | 3.48 | 1.4 | -1.39 | none |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd2_ld | 47.8 | 3.02 | 0.476 | 2.44 | 13.2 | 0.78 | 3.52 | 1.5 | -1.47 | none |
| k0p65_m0p85_rz500k_cz1p4p_cl8_wp8_fl0p05_wd1_ld | 47.6 | 2.28 | 0.496 | 3.48 | 54.2 | 0.915 | 3.49 | 1.6 | 1.69 | settle_us overshoot_mv |
| k0p65_m0p85_rz500k_cz1p4p_cl8_wp8_fl0p05_wd2_ld | 45.8 | 0.858 | 0.298 | 3.21 | 48.1 | 0.775 | 3.51 | 1.6 | 2.48 | settle_us overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p_cl4p5_wp8_fl0p05_wd1_ld | 51.4 | 2.89 | 0.688 | 2.33 | 43.4 | 2.4 | 3.48 | 1.2 | 1.25 | overshoot_mv |
| k0p7_m0p85_rz350k_cz1p_cl4p5_wp8_fl0p05_wd2_ld | 49.6 | 2.38 | 0.275 | 2.36 | 49.1 | 2.61 | 3.52 | 1.21 | 1.4 | overshoot_mv |
| k0p7_m0p85_rz350k_cz1p_cl8_wp8_fl0p05_wd1_ld | 39.7 | 0.829 | 1.05 | 3.15 | 84.3 | 1.04 | 3.49 | 1.31 | 1.41 | pm_deg ripple_mv settle_us overshoot_mv |
| k0p7_m0p85_rz350k_cz1p_cl8_wp8_fl0p05_wd2_ld | 27.5 | 0.726 | 1.64 | 2.92 | 76.4 | 3.67 | 3.51 | 1.3 | 2.78 | pm_deg ripple_mv overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | 53.8 | 2.89 | 0.298 | 2.77 | 45.3 | 0.895 | 3.48 | 1.2 | 1.75 | overshoot_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl4p5_wp8_fl0p05_wd2_ld | 52.6 | 2.37 | 1.64 | 2.77 | 50.5 | 0.895 | 3.52 | 1.21 | 1.39 | ripple_mv overshoot_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl8_wp8_fl0p05_wd1_ld | 46.6 | 0.796 | 2.31 | 3.67 | 86.5 | 1.06 | 3.49 | 1.31 | 1.89 | ripple_mv settle_us overshoot_mv far_error_mv |
| k0p7_m0p85_rz350k_cz1p4p_cl8_wp8_fl0p05_wd2_ld | 34.7 | 0.694 | 4.8 | 3.4 | 77.7 | 1.01 | 3.51 | 1.3 | -2.33 | pm_deg ripple_mv settle_us overshoot_mv far_error_mv |
| k0p7_m0p85_rz500k_cz1p_cl4p5_wp8_fl0p05_wd1_ld | 43 | 3.67 | 0.266 | 1.96 | 11.3 | 0.825 | 3.48 | 1.2 | -0.911 | pm_deg |
| k0p7_m0p85_rz500k_cz1p_cl4p5_wp8_fl0p05_wd2_ld | 42.8 | 3.03 | 0.307 | 2.09 | 20 | 0.78 | 3.52 | 1.21 | -0.915 | pm_deg |
| k0p7_m0p85_rz500k_cz1p_cl8_wp8_fl0p05_wd1_ld | 42.4 | 2.29 | 0.885 | 2.85 | 64.9 | 0.965 | 3.49 | 1.31 | 1.82 | pm_deg overshoot_mv far_error_mv |
| k0p7_m0p85_rz500k_cz1p_cl8_wp8_fl0p05_wd2_ld | 36.9 | 0.879 | 0.317 | 2.7 | 58.8 | 0.93 | 3.51 | 1.3 | 1.97 | pm_deg overshoot_mv far_error_mv |
| k0p7_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | 44.3 | 3.67 | 0.297 | 1.79 | 6.38 | 0.775 | 3.48 | 1.2 | -1.16 | pm_deg |
| k0p7_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd2_ld | 44.3 | 3.04 | 0.39 | 2.37 | 12.5 | 0.765 | 3.52 | 1.21 | -1.23 | pm_deg |
| k0p7_m0p85_rz500k_cz1p4p_cl8_wp8_fl0p05_wd1_ld | 44.5 | 2.29 | 0.401 | 3.28 | 50.3 | 0.89 | 3.49 | 1.31 | 1.64 | pm_deg settle_us overshoot_mv |
| k0p7_m0p85_rz500k_cz1p4p_cl8_wp8_fl0p05_wd2_ld | 42.1 | 0.865 | 0.268 | 3.21 | 49.3 | 0.775 | 3.51 | 1.3 | -1.3 | pm_deg settle_us overshoot_mv |

### Candidates at every corner and design case

`make corners` runs two more grids (corner_rz over rz and cz, corner_gain over m and K), two points
with rppd in place of rhigh, and six candidates at the five corners and both design cases, 24
points at seven conditions each. The candidates are the starting point and the five best
points of the trade at tt, each for one end of it. The tables below are copied from
build/study/half_loop/corners.md, one table per point, one row per corner.

#### k0p65_m0p85_rz250k_cz1p4p_cl3_wp8_fl0p05

24 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 54.9 | 0.887 | 1.66 | 3.01 | 73.5 | 1.22 | 3.47 | 1.31 | -2.84 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ss_hot | 42.7 | 0.511 | 4.31 | 3.73 | 84.4 | never | 3.46 | 1.72 | 1.96 | never | pm_deg ripple_mv settle_us overshoot_mv far_error_mv |
| ff_cold | 53.5 | 2.45 | 0.246 | 2.6 | 61.2 | 2.61 | 3.52 | 1.03 | -2.01 | 4.23 | overshoot_mv far_error_mv |
| sf_hot | 33.1 | 0.492 | 1.16 | 3.29 | 83.8 | never | 3.48 | 1.69 | 2.94 | never | pm_deg ripple_mv settle_us overshoot_mv far_error_mv |
| fs_cold | 51.6 | 2.97 | 2.44 | 2.81 | 54.6 | 0.9 | 3.49 | 1.1 | -1.33 | 4.81 | ripple_mv overshoot_mv |
| ff_cold_rwcs | 46.3 | 3.49 | 1.13 | 2.28 | 23 | 0.77 | 3.52 | 1.03 | -1.26 | 3.98 | ripple_mv |
| compact_tt | 26.8 | 1.03 | 0.925 | 3.35 | 98.3 | 0.34 | 3.48 | 1.31 | 3.14 | 4.26 | pm_deg settle_us overshoot_mv iq_ua far_error_mv |

#### k0p65_m0p85_rz250k_cz2p_cl3_wp8_fl0p05

28 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 61.8 | 0.847 | 2.88 | 3.66 | 76.3 | 1.06 | 3.47 | 1.31 | 3.33 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ss_hot | 50.6 | 0.47 | 3.21 | 4.52 | 87.2 | 1.19 | 3.47 | 1.72 | 5.39 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ff_cold | 57.3 | 2.44 | 2.84 | 3.16 | 67.6 | 0.995 | 3.51 | 1.03 | -2.13 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| sf_hot | 40.7 | 0.439 | 5.08 | 3.95 | 88.6 | never | 3.49 | 1.69 | 2.83 | never | pm_deg ripple_mv settle_us overshoot_mv far_error_mv |
| fs_cold | 53.7 | 2.97 | 1.3 | 3.46 | 49.8 | 0.885 | 3.52 | 1.1 | 2.52 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ff_cold_rwcs | 47.8 | 3.49 | 1.67 | 2.77 | 17 | 0.805 | 3.52 | 1.03 | -1.35 | 4.71 | ripple_mv |
| compact_tt | 33.3 | 1 | 6.15 | 4.47 | 96.7 | 0.36 | 3.48 | 1.31 | -3.63 | 4.9 | pm_deg ripple_mv settle_us overshoot_mv iq_ua far_error_mv |

#### k0p65_m0p85_rz350k_cz1p4p_cl3_wp8_fl0p05

20 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 56.3 | 2.16 | 0.184 | 2.8 | 53.7 | 0.91 | 3.47 | 1.31 | 2.12 | 4.9 | overshoot_mv far_error_mv |
| ss_hot | 53.6 | 0.611 | 1.78 | 3.28 | 73.3 | 1.33 | 3.46 | 1.72 | 3.64 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ff_cold | 49.2 | 3.11 | 1.34 | 2.42 | 39.5 | 0.85 | 3.52 | 1.03 | 1.58 | 4.09 | ripple_mv overshoot_mv |
| sf_hot | 44.4 | 0.554 | 3.31 | 3.1 | 76.5 | never | 3.47 | 1.69 | 1.73 | never | pm_deg ripple_mv settle_us overshoot_mv |
| fs_cold | 44 | 3.7 | 0.275 | 2.59 | 20.8 | 0.8 | 3.49 | 1.1 | -1.51 | 4.58 | pm_deg |
| ff_cold_rwcs | 37.2 | 4.27 | 0.348 | 1.72 | 5.35 | 0.8 | 3.52 | 1.03 | -0.944 | 3.72 | pm_deg |
| compact_tt | 32 | 1.23 | 1.71 | 3.2 | 91.3 | 0.325 | 3.47 | 1.31 | -2.3 | 4.04 | pm_deg ripple_mv settle_us overshoot_mv iq_ua far_error_mv |

#### k0p65_m0p85_rz350k_cz2p_cl3_wp8_fl0p05

22 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 58.7 | 2.16 | 0.492 | 3.4 | 46.6 | 0.875 | 3.47 | 1.31 | 2.15 | never | settle_us overshoot_mv far_error_mv |
| ss_hot | 60.3 | 0.587 | 0.456 | 3.91 | 70.9 | 1.11 | 3.46 | 1.72 | 4.17 | 4.85 | settle_us overshoot_mv far_error_mv |
| ff_cold | 51.3 | 3.11 | 1.96 | 2.94 | 36.6 | 0.82 | 3.52 | 1.03 | 1.61 | 4.86 | ripple_mv overshoot_mv |
| sf_hot | 52.2 | 0.515 | 2.24 | 3.67 | 79.4 | never | 3.48 | 1.69 | 4 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| fs_cold | 45.1 | 3.71 | 1.13 | 2.02 | 9.89 | 0.79 | 3.49 | 1.1 | -2.38 | never | ripple_mv far_error_mv |
| ff_cold_rwcs | 38 | 4.28 | 1.71 | 1.84 | 6.47 | 0.77 | 3.51 | 1.03 | 1.16 | 4.33 | pm_deg ripple_mv |
| compact_tt | 36.2 | 1.22 | 1.16 | 3.31 | 83.6 | 0.325 | 3.48 | 1.31 | 2.17 | 4.84 | pm_deg ripple_mv settle_us overshoot_mv iq_ua far_error_mv |

#### k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05

15 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48.1 | 2.78 | 0.48 | 2.43 | 16.5 | 0.745 | 3.47 | 1.31 | -1.3 | 4.6 | none |
| ss_hot | 59.3 | 1.51 | 0.338 | 2.9 | 45.8 | 0.955 | 3.46 | 1.72 | 2.77 | never | overshoot_mv far_error_mv |
| ff_cold | 40.4 | 3.89 | 0.266 | 1.67 | 6.63 | 0.81 | 3.52 | 1.03 | -1.03 | 3.86 | pm_deg |
| sf_hot | 54.9 | 0.681 | 1.12 | 2.81 | 58.9 | never | 3.47 | 1.69 | 2.56 | never | ripple_mv overshoot_mv far_error_mv |
| fs_cold | 32.4 | 4.52 | 1.96 | 1.78 | 5.76 | 0.775 | 3.49 | 1.1 | 1.04 | 4.24 | pm_deg ripple_mv |
| ff_cold_rwcs | 23.6 | 4.35 | 1.48 | 1.65 | 4.61 | 0.775 | 3.52 | 1.03 | -1.55 | 3.31 | pm_deg ripple_mv |
| compact_tt | 31.1 | 2.12 | 0.409 | 2.36 | 78.7 | 0.295 | 3.47 | 1.31 | 1.95 | 3.76 | pm_deg settle_us overshoot_mv iq_ua far_error_mv |

#### k0p65_m0p85_rz500k_cz2p_cl3_wp8_fl0p05

17 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 49.2 | 2.78 | 1.04 | 3.14 | 11.1 | 0.74 | 3.47 | 1.31 | -1.71 | never | ripple_mv settle_us |
| ss_hot | 61.5 | 1.51 | 0.652 | 3.36 | 32.5 | 0.8 | 3.46 | 1.72 | 2.76 | never | settle_us overshoot_mv far_error_mv |
| ff_cold | 41.5 | 3.9 | 0.599 | 1.89 | 7.26 | 0.79 | 3.52 | 1.03 | -1.16 | 4.53 | pm_deg |
| sf_hot | 61 | 0.661 | 0.771 | 3.26 | 53.8 | 1.19 | 3.48 | 1.69 | 3.58 | never | settle_us overshoot_mv far_error_mv |
| fs_cold | 32.9 | 4.53 | 0.467 | 1.91 | 5.14 | 0.72 | 3.49 | 1.1 | -3.56 | 4.89 | pm_deg far_error_mv |
| ff_cold_rwcs | 23.9 | 4.36 | 0.697 | 1.73 | 3.81 | 0.645 | 3.51 | 1.03 | -2.53 | 3.73 | pm_deg far_error_mv |
| compact_tt | 32.8 | 2.12 | 0.138 | 2.86 | 69.2 | 0.29 | 3.47 | 1.31 | -1.8 | 4.44 | pm_deg settle_us overshoot_mv iq_ua |

#### k0p7_m0p85_rz250k_cz1p4p_cl3_wp8_fl0p05

25 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50 | 0.877 | 1.02 | 3.11 | 73 | 1.24 | 3.47 | 1.1 | 2.18 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ss_hot | 38.4 | 0.543 | 2.88 | 3.74 | 84.1 | never | 3.46 | 1.42 | 2.82 | never | pm_deg ripple_mv settle_us overshoot_mv far_error_mv |
| ff_cold | 49.3 | 2.48 | 0.444 | 2.56 | 60.5 | 2.7 | 3.51 | 0.9 | -1.89 | 4.18 | overshoot_mv far_error_mv |
| sf_hot | 28.8 | 0.52 | 3.09 | 3.45 | 83.5 | never | 3.48 | 1.4 | -2.5 | never | pm_deg ripple_mv settle_us overshoot_mv far_error_mv |
| fs_cold | 48 | 2.98 | 0.408 | 2.76 | 54 | 0.895 | 3.49 | 0.901 | -2.42 | 4.74 | overshoot_mv far_error_mv |
| ff_cold_rwcs | 43.2 | 3.49 | 0.0644 | 2.23 | 22.4 | 0.76 | 3.52 | 0.9 | -1.06 | 3.92 | pm_deg |
| compact_tt | 21.9 | 1.05 | 101 | 3.9 | 98.3 | 0.34 | 4.8 | 1.1 | 45 | 4.22 | pm_deg ripple_mv settle_us overshoot_mv iq_ua far_error_mv |

#### k0p7_m0p85_rz250k_cz2p_cl3_wp8_fl0p05

27 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 56.8 | 0.891 | 3.81 | 3.87 | 75.7 | 1.04 | 3.47 | 1.1 | -2.88 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ss_hot | 46.4 | 0.505 | 3.74 | 4.51 | 86.8 | 1.2 | 3.46 | 1.42 | 4.05 | 4.98 | ripple_mv settle_us overshoot_mv far_error_mv |
| ff_cold | 53.1 | 2.46 | 0.764 | 3.1 | 66.8 | 0.985 | 3.51 | 0.9 | -2.34 | 4.99 | settle_us overshoot_mv far_error_mv |
| sf_hot | 36.7 | 0.47 | 3.79 | 4.13 | 88.2 | never | 3.49 | 1.4 | 3.33 | never | pm_deg ripple_mv settle_us overshoot_mv far_error_mv |
| fs_cold | 50.1 | 2.98 | 1.77 | 3.7 | 48.8 | 0.87 | 3.51 | 0.901 | -2.63 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ff_cold_rwcs | 44.7 | 3.49 | 0.303 | 2.7 | 16.3 | 0.795 | 3.52 | 0.9 | -1.11 | 4.63 | pm_deg |
| compact_tt | 28.2 | 1.03 | 70.9 | never | 96.7 | 0.355 | 4.01 | 1.1 | 26.6 | never | pm_deg ripple_mv settle_us overshoot_mv iq_ua far_error_mv |

#### k0p7_m0p85_rz350k_cz1p4p_cl3_wp8_fl0p05

20 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 52 | 2.18 | 1.09 | 2.96 | 53.3 | 0.905 | 3.47 | 1.1 | 2.04 | 4.83 | ripple_mv overshoot_mv far_error_mv |
| ss_hot | 48.8 | 0.645 | 1.93 | 3.45 | 73 | 1.36 | 3.46 | 1.42 | 2.1 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ff_cold | 45.7 | 3.11 | 0.073 | 2.38 | 38.7 | 0.845 | 3.52 | 0.9 | -1.23 | 4.03 | overshoot_mv |
| sf_hot | 39.9 | 0.586 | 0.992 | 3.05 | 76.1 | never | 3.47 | 1.4 | 2.24 | never | pm_deg settle_us overshoot_mv far_error_mv |
| fs_cold | 41.1 | 3.69 | 0.265 | 2.53 | 20.4 | 0.8 | 3.48 | 0.901 | -0.973 | 4.52 | pm_deg |
| ff_cold_rwcs | 34.7 | 4.25 | 0.264 | 1.72 | 4.21 | 0.79 | 3.52 | 0.9 | 1.04 | 3.67 | pm_deg |
| compact_tt | 27.3 | 1.25 | 2.39 | 3.14 | 91.6 | 0.325 | 3.48 | 1.1 | -2.41 | 4 | pm_deg ripple_mv settle_us overshoot_mv iq_ua far_error_mv |

#### k0p7_m0p85_rz350k_cz2p_cl3_wp8_fl0p05

23 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 54.4 | 2.18 | 1.02 | 3.67 | 45.9 | 0.86 | 3.47 | 1.1 | 2.14 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ss_hot | 55.2 | 0.624 | 1.08 | 4.14 | 70.3 | 1.11 | 3.46 | 1.42 | 3.77 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| ff_cold | 47.8 | 3.11 | 0.874 | 2.88 | 35.6 | 0.81 | 3.52 | 0.9 | -1.17 | 4.78 | overshoot_mv |
| sf_hot | 47.7 | 0.55 | 3.16 | 3.6 | 78.9 | never | 3.48 | 1.4 | 1.82 | never | ripple_mv settle_us overshoot_mv far_error_mv |
| fs_cold | 42.2 | 3.7 | 2.84 | 1.98 | 9.35 | 0.78 | 3.49 | 0.901 | -1.13 | never | pm_deg ripple_mv |
| ff_cold_rwcs | 35.5 | 4.26 | 1.32 | 1.81 | 5.34 | 0.765 | 3.51 | 0.9 | 1.44 | 4.25 | pm_deg ripple_mv |
| compact_tt | 31.4 | 1.24 | 2.86 | 4.07 | 84.4 | 0.325 | 3.48 | 1.1 | -1.83 | 4.78 | pm_deg ripple_mv settle_us overshoot_mv iq_ua far_error_mv |

#### k0p7_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05

14 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 44.6 | 2.78 | 0.479 | 2.39 | 16.5 | 0.73 | 3.47 | 1.1 | -1.06 | 4.54 | pm_deg |
| ss_hot | 54.5 | 1.36 | 0.236 | 2.84 | 45.7 | 0.95 | 3.46 | 1.42 | 2.44 | never | overshoot_mv far_error_mv |
| ff_cold | 37.6 | 3.88 | 0.251 | 1.65 | 6.25 | 0.81 | 3.52 | 0.9 | -0.881 | 3.81 | pm_deg |
| sf_hot | 50 | 0.713 | 1.98 | 2.76 | 58.5 | never | 3.47 | 1.4 | 1.31 | never | ripple_mv overshoot_mv |
| fs_cold | 30 | 4.5 | 1.57 | 1.76 | 4.73 | 0.765 | 3.49 | 0.901 | 1.44 | 4.18 | pm_deg ripple_mv |
| ff_cold_rwcs | 21.2 | 4.33 | 1.28 | 1.64 | 3.82 | 0.78 | 3.52 | 0.9 | -1.16 | 3.26 | pm_deg ripple_mv |
| compact_tt | 27.1 | 2.14 | 0.372 | 2.31 | 80.1 | 0.305 | 3.47 | 1.1 | -1.2 | 3.72 | pm_deg settle_us overshoot_mv iq_ua |

#### k0p7_m0p85_rz500k_cz2p_cl3_wp8_fl0p05

17 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 45.7 | 2.79 | 0.795 | 1.81 | 9.1 | 0.73 | 3.47 | 1.1 | -1.46 | never | none |
| ss_hot | 56.7 | 1.54 | 0.462 | 3.28 | 32.5 | 0.775 | 3.46 | 1.42 | 2.43 | never | settle_us overshoot_mv far_error_mv |
| ff_cold | 38.7 | 3.88 | 1.31 | 1.87 | 5.88 | 0.79 | 3.52 | 0.9 | 1.24 | 4.45 | pm_deg ripple_mv |
| sf_hot | 55.8 | 0.696 | 0.988 | 3.19 | 53.2 | 1.18 | 3.47 | 1.4 | 3.1 | never | settle_us overshoot_mv far_error_mv |
| fs_cold | 30.5 | 4.51 | 0.353 | 1.88 | 4.37 | 0.72 | 3.49 | 0.901 | -3.03 | 4.8 | pm_deg far_error_mv |
| ff_cold_rwcs | 21.6 | 4.34 | 0.507 | 1.71 | 3.29 | 0.66 | 3.51 | 0.9 | -2.19 | 3.66 | pm_deg far_error_mv |
| compact_tt | 28.7 | 2.14 | 1.84 | 2.78 | 70.8 | 0.3 | 3.47 | 1.1 | 1.29 | 4.39 | pm_deg ripple_mv settle_us overshoot_mv iq_ua |

#### k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5

10 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 41.1 | 3.26 | 0.0804 | 1.44 | 5.8 | 0.735 | 4.38 | 1.3 | 1.08 | 3.71 | pm_deg |
| ss_hot | 52.3 | 1.85 | 0.305 | 2.1 | 26.8 | 1.3 | 4.36 | 1.71 | 1.56 | 4.81 | none |
| ff_cold | 34.1 | 4.51 | 0.0437 | 1.57 | 3.29 | 0.79 | 4.45 | 1.01 | -0.584 | 3.09 | pm_deg |
| sf_hot | 51.8 | 0.843 | 0.453 | 2.12 | 36.7 | 3.86 | 4.38 | 1.63 | 2 | 4.21 | overshoot_mv far_error_mv |
| fs_cold | 25.8 | 5.17 | 1.13 | 1.57 | 3.97 | 0.77 | 4.4 | 1.06 | -1.73 | 3.36 | pm_deg ripple_mv |
| ff_cold_rwcs | 17 | 4.93 | 0.584 | 1.54 | 3.26 | 0.78 | 4.45 | 1.01 | -1.77 | 2.52 | pm_deg |
| compact_tt | 27.1 | 2.45 | 0.907 | 1.68 | 82.8 | 0.305 | 4.39 | 1.3 | 1.58 | 2.93 | pm_deg overshoot_mv iq_ua |

#### k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05

12 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48 | 2.77 | 0.454 | 2.38 | 18.1 | 0.755 | 3.49 | 1 | -1.65 | 4.52 | none |
| ss_hot | 59.3 | 1.51 | 0.541 | 2.83 | 46.4 | 1.25 | 3.48 | 1.31 | 3 | never | overshoot_mv far_error_mv |
| ff_cold | 40.4 | 3.89 | 0.677 | 1.64 | 7.84 | 0.815 | 3.54 | 0.801 | -1.31 | 3.79 | pm_deg |
| sf_hot | 55.4 | 0.692 | 2.76 | 2.76 | 58.6 | never | 3.5 | 1.26 | 0.983 | never | ripple_mv overshoot_mv |
| fs_cold | 32.4 | 4.52 | 0.725 | 1.75 | 6.01 | 0.77 | 3.5 | 0.804 | -0.892 | 4.16 | pm_deg |
| ff_cold_rwcs | 23.6 | 4.35 | 0.717 | 1.63 | 4.73 | 0.77 | 3.53 | 0.801 | -0.752 | 3.24 | pm_deg |
| compact_tt | 31.3 | 2.12 | 1.38 | 2.25 | 78.9 | 0.295 | 3.49 | 1 | -1.63 | 3.68 | pm_deg ripple_mv settle_us overshoot_mv iq_ua |

#### k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5

10 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 41 | 3.26 | 0.284 | 1.42 | 5.29 | 0.785 | 4.41 | 1 | -1 | 3.65 | pm_deg |
| ss_hot | 52.2 | 1.85 | 0.512 | 2.06 | 26.8 | 3.3 | 4.39 | 1.3 | 1.87 | 4.74 | far_error_mv |
| ff_cold | 34 | 4.51 | 0.251 | 1.56 | 2.71 | 0.805 | 4.47 | 0.8 | -0.855 | 3.03 | pm_deg |
| sf_hot | 52.2 | 0.857 | 1.55 | 2.09 | 36 | never | 4.41 | 1.22 | 0.973 | 4.15 | ripple_mv overshoot_mv |
| fs_cold | 25.7 | 5.16 | 0.499 | 1.55 | 4.15 | 0.76 | 4.43 | 0.802 | -0.526 | 3.3 | pm_deg |
| ff_cold_rwcs | 17.1 | 4.93 | 0.349 | 1.53 | 3.28 | 0.79 | 4.47 | 0.8 | -0.568 | 2.48 | pm_deg |
| compact_tt | 27.2 | 2.46 | 0.902 | 1.6 | 83.1 | 0.305 | 4.41 | 1 | -0.829 | 2.85 | pm_deg overshoot_mv iq_ua |

#### rppd_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8

13 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 36.2 | 2.57 | 0.299 | 2.57 | 20.3 | 0.75 | 3.47 | 1.31 | -1.43 | 4.75 | pm_deg |
| ss_hot | 48.1 | 1.58 | 0.336 | 2.83 | 36.4 | 0.86 | 3.46 | 1.72 | 2.46 | never | overshoot_mv far_error_mv |
| ff_cold | 26.2 | 3.58 | 0.399 | 1.7 | 8.18 | 0.815 | 3.52 | 1.03 | -1.04 | 3.98 | pm_deg |
| sf_hot | 49.9 | 1.49 | 0.426 | 2.62 | 40.9 | 3.26 | 3.48 | 1.69 | 2.76 | never | overshoot_mv far_error_mv |
| fs_cold | 22.9 | 3.7 | 0.428 | 1.81 | 6.66 | 0.79 | 3.49 | 1.1 | 1.06 | 4.56 | pm_deg |
| ff_cold_rwcs | 18.5 | 3.87 | 0.188 | 1.74 | 5.56 | 0.8 | 3.52 | 1.03 | -0.794 | 3.8 | pm_deg |
| compact_tt | 20.3 | 2.01 | 1.18 | 2.44 | 81.5 | 0.305 | 3.47 | 1.31 | 1.08 | 3.92 | pm_deg ripple_mv settle_us overshoot_mv iq_ua |

#### rppd_k0p65_m0p85_rz350k_cz1p4p_cl3_wp8

21 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50.8 | 2.09 | 0.209 | 2.87 | 56.4 | 0.925 | 3.48 | 1.31 | 2.19 | never | overshoot_mv far_error_mv |
| ss_hot | 54.6 | 0.652 | 0.912 | 3.24 | 68.1 | 1.21 | 3.46 | 1.72 | 3.61 | never | settle_us overshoot_mv far_error_mv |
| ff_cold | 41.9 | 3.04 | 0.428 | 2.48 | 41.1 | 0.855 | 3.52 | 1.03 | 1.66 | 4.18 | pm_deg overshoot_mv |
| sf_hot | 50.5 | 0.623 | 2.13 | 2.97 | 67.8 | never | 3.47 | 1.69 | 1.97 | never | ripple_mv overshoot_mv far_error_mv |
| fs_cold | 39.8 | 3.21 | 1.91 | 2.78 | 41.2 | 0.815 | 3.49 | 1.1 | 1.96 | 4.8 | pm_deg ripple_mv overshoot_mv far_error_mv |
| ff_cold_rwcs | 35.6 | 3.42 | 0.768 | 2.31 | 21.7 | 0.765 | 3.52 | 1.03 | -1.22 | 4.05 | pm_deg |
| compact_tt | 28.5 | 1.21 | 2.34 | 3.29 | 92.3 | 0.33 | 3.47 | 1.31 | -2.5 | 4.16 | pm_deg ripple_mv settle_us overshoot_mv iq_ua far_error_mv |

#### start

16 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 52.3 | 1.17 | 0.299 | 1.88 | 17.1 | 3.04 | 3.38 | 1.96 | -2.04 | 3.02 | trip_mv far_error_mv |
| ss_hot | 41.7 | 0.689 | 1.72 | 2.05 | 48.6 | never | 3.36 | 2.53 | -1.74 | 3.79 | pm_deg ripple_mv overshoot_mv trip_mv |
| ff_cold | 46.3 | 2.72 | 0.012 | 1.77 | 0.446 | 2.68 | 3.44 | 1.6 | -1.27 | 2.51 | none |
| sf_hot | 33.4 | 0.687 | 0.24 | 1.89 | 41.2 | never | 3.37 | 2.44 | 1.79 | 3.26 | pm_deg overshoot_mv trip_mv |
| fs_cold | 45.5 | 3.18 | 0.0372 | 1.79 | 1.54 | 2.09 | 3.4 | 1.61 | -1.15 | 2.87 | none |
| ff_cold_rwcs | 37.5 | 3.74 | 0.0133 | 1.66 | 1.09 | 1.49 | 3.44 | 1.6 | -1.12 | 2.36 | pm_deg |
| compact_tt | 24 | 1.24 | 1.13 | 1.77 | 96.9 | 0.285 | 3.38 | 1.96 | -2.07 | 2.42 | pm_deg ripple_mv overshoot_mv iq_ua trip_mv far_error_mv |

#### k0p7_m0p85_rz500k_cz1p4p_cl2_wp6_fl0p05

11 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 47.1 | 3.1 | 0.389 | 2.37 | 22 | 0.82 | 3.43 | 0.976 | -1.67 | 4.89 | none |
| ss_hot | 58.6 | 1.68 | 0.536 | 2.95 | 50.5 | never | 3.38 | 1.31 | 2.79 | 4.89 | overshoot_mv far_error_mv |
| ff_cold | 39.8 | 4.44 | 0.424 | 1.69 | 6 | 0.79 | 3.52 | 0.719 | -1.38 | 3.94 | pm_deg |
| sf_hot | 58.4 | 0.824 | 2.79 | 2.86 | 61.3 | never | 3.4 | 1.27 | 1.11 | never | ripple_mv overshoot_mv |
| fs_cold | 32.4 | 5.14 | 0.562 | 1.81 | 5.94 | 0.75 | 3.47 | 0.776 | 1.17 | 4.4 | pm_deg |
| ff_cold_rwcs | 24.8 | 5.78 | 0.24 | 1.68 | 4.64 | 0.75 | 3.51 | 0.719 | -0.892 | 3.32 | pm_deg |
| compact_tt | 32.8 | 2.33 | 0.32 | 2.16 | 70.4 | 0.265 | 3.43 | 0.976 | -1.67 | 3.77 | pm_deg settle_us overshoot_mv iq_ua |

#### k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld

14 misses in 7 conditions.

| corner | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | trip_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48 | 3.64 | 0.351 | 1.8 | 8.59 | 0.785 | 3.48 | 1.4 | -1.39 | 4.75 | none |
| ss_hot | 62.5 | 2.03 | 0.273 | 2.92 | 37.6 | 0.9 | 3.49 | 1.8 | 2.28 | never | overshoot_mv trip_mv far_error_mv |
| ff_cold | 40 | 5.02 | 0.421 | 1.78 | 4.38 | 0.82 | 3.48 | 1.11 | -0.76 | 3.91 | pm_deg |
| sf_hot | 65.5 | 0.756 | 0.841 | 2.94 | 51.4 | 3.5 | 3.51 | 1.74 | 2.6 | never | overshoot_mv far_error_mv |
| fs_cold | 31.2 | 5.83 | 0.287 | 1.86 | 5.48 | 0.78 | 3.46 | 1.18 | -2.94 | 4.33 | pm_deg far_error_mv |
| ff_cold_rwcs | 21.1 | 5.36 | 0.0612 | 1.71 | 3.81 | 0.76 | 3.48 | 1.11 | -2.29 | 3.34 | pm_deg far_error_mv |
| compact_tt | 36.7 | 2.58 | 0.934 | 2.24 | 50.6 | 0.205 | 3.48 | 1.4 | 1.19 | 3.53 | pm_deg settle_us overshoot_mv iq_ua |

No point meets the structure table at every corner and design case. Three mechanisms set the
limits, and each candidate trades one against another.

- Cold corners raise the loop gain. The pair and the output device work in weak inversion, so their
  transconductance at a fixed current rises as the temperature falls, and rhigh rises by about 16%
  at -40 C and more at wcs. For k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 the least margin falls from
  48.1 degrees at tt (crossing at 2.78 MHz) to 40.4 at ff_cold (3.89 MHz), 32.4 at fs_cold (4.52
  MHz) and 23.6 at ff_cold_rwcs (4.35 MHz), always at 1.65 V, where both halves drive the gate
  nodes. In the loop runs at 1.65 V with 1 uA sourced the lines lag 62 degrees at tt and 69 degrees
  at ff_cold_rwcs, and the gate path (copies, link mirror, rz with the gate capacitance) 51 and 69
  degrees. A lower rz lowers the crossing and brings ff_cold_rwcs back to 46.3 degrees at rz = 250
  kOhm, but then cz loads the gate during turn-off, and the overshoot reaches 54.6 to 98.3 mV at
  every other condition.
- Hot corners widen the window and slow the turn-off. The trip points grow with the temperature
  (1.31 mV at tt, 1.72 mV at ss_hot for k = 0.65 and m = 0.85), and the far-end error reaches
  2.77 mV at ss_hot and 2.56 mV at sf_hot. After a full-range step the gate node returns to its
  rail only as fast as the comparator current recharges cz. The overshoot rises from 16.5 mV at tt
  to 45.8 mV at ss_hot and 58.9 mV at sf_hot, and at sf_hot the output PMOS carries more than 1%
  of its peak current to the end of the edge. A copy gain of K = 1.5 cuts the hot overshoot to
  26.8 and 36.7 mV, and a ratio of m = 0.88 brings the hot trip points to 1.31 and 1.26 mV. K
  raises the loop gain, though, and the cold margins fall to 34.1, 25.8 and 17 degrees.
- The compact ladder lags 53 to 66 degrees at the crossing, against 30 to 38 degrees for the main
  ladder (loop runs of k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05), so the 24 points keep only
  20.3 to 36.7 degrees there. It also needs a turn-off within about 0.13 us, and the overshoot is
  50.6 to 98.3 mV. Its own rows of 2 us and 3 uA are missed too, because the study keeps the
  currents of column_buffer.
- rppd has a temperature coefficient of +170 ppm/K in the kit's models, against -2300 ppm/K for
  rhigh, but a 500 kOhm rppd is 982 um long, and its capacitance on the gate node costs 12 degrees
  at tt (36.2 against 48.1).

The points with the fewest misses are those with K = 1.5 (10 of 49 judged figures), and
k0p7_m0p85_rz500k_cz1p4p_cl2_wp6_fl0p05 (11). Each of them misses the phase margin at the cold
corners and in both design cases.

### Turn-off delay and the tenfold PMOS cut

The cut bench repeats the step with the output PMOS cut to a tenth of its width. The starting
point's 12 um PMOS becomes 1.2 um and settles in 3.02 us at tt, just past the 3 us row, in 3.79 and
3.26 us at ss_hot and sf_hot, and within the row at ff_cold (2.51 us), fs_cold (2.87 us),
ff_cold_rwcs (2.36 us) and compact_tt (2.42 us). The other candidates have 6 and 8 um outputs, and
cut tenfold they settle in 3.65 to 4.89 us at tt, or not within the record, so at tt the fault
fails the settling row by at least 0.65 us. At ff_cold_rwcs and compact_tt the cut of
k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 settles within the row (2.48 and 2.85 us). The
output-width map reaches 2 um, the rail-pull size. Narrower outputs raise the margin at tt but
also the overshoot (75.9 mV for k0p65_m0p85_rz350k_cz1p4p_cl2_wp3_fl0p05 against 42.2 mV at 8 um),
because the gate swings further and recharges cz for longer.

The turn-off delay of the five candidates other than the starting point is 0.745 to 0.875 us at
tt on the full-range step, measured from out crossing the target until the output device falls
below 1% of its peak current. A slow tail counts in full, as in the starting point (3.04 us at tt
with 17.1 mV of overshoot), so this delay bounds the overshoot only loosely.

### Mismatch

`make mismatch` runs 40 samples of the kit's mismatch sections (mos_tt_mismatch, mos_ss_mismatch,
mos_ff_mismatch with the matching rhigh and cap_cmim sections) at tt, ss_hot and ff_cold. Sample n
has its own folder and the seed 1000 + n (`.option seed`), so every sample of a point reproduces.
Each sample runs the hold bench and the dead-zone deck. The pair, the
load diodes, the cross-coupled devices, the floor devices and, in the second-stage halves, the
link devices have mm_ok=0, because in the buffer they lie between the input and output choppers,
which invert their offset every phase. The link mirror and the comparator copies keep the kit's
mismatch.

A sample reads its trip points from the currents of the two output devices, not from their sum:
the lower trip point is where the output NMOS falls below 100 nA and the upper one where the
output PMOS rises above it. While the window is open the two readings agree with the dead-zone
figures above. When mismatch closes the window, both devices conduct together, the upper trip
point lies below the lower one and the window width turns negative. For each side and level the
table gives the mean and sigma over the samples and mean plus 3 sigma in magnitude. The closure
margin at each level is the mean width of the window over its sigma. A common offset of the copies
moves both trip points and leaves the width unchanged, and only the difference between the two
comparators of a half can close the window. The summary row judges the worst side at mean plus
3 sigma against 2.3 mV, the least closure margin against 5 and the greatest iq_ua of any sample
against 5 uA. A sample with a missing or unreadable run fails the row.

The table below is copied from build/study/half_loop/mismatch.md.

| case | corner | samples | side_3sigma_mv | side_at | closure_sigma | closure_at | iq_ua | iq_sample | ripple_mv | far_error_mv | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | tt | 40 | 3.03 | upper at 0.1 V | 4.2 | 0.1 V | 3.74 | s05 | 0.845 | 2.34 | side_3sigma_mv closure_sigma |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | tt | 40 | 2.37 | upper at 0.1 V | 3.52 | 0.1 V | 4.76 | s05 | 0.511 | -1.77 | side_3sigma_mv closure_sigma |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | tt | 40 | 2.92 | upper at 0.1 V | 4.38 | 3.2 V | 3.73 | s05 | 0.722 | 2.09 | side_3sigma_mv closure_sigma |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | tt | 40 | 3.03 | upper at 0.1 V | 4.2 | 0.1 V | 4.39 | s05 | 0.844 | -3.56 | side_3sigma_mv closure_sigma |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | tt | 40 | 2.99 | lower at 0.1 V | 4.41 | 3.2 V | 5.25 | s14 | 2.91 | -2.92 | side_3sigma_mv closure_sigma iq_ua |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | tt | 40 | 2.23 | lower at 0.1 V | 10.1 | 3.2 V | 5.19 | s14 | 3.38 | 3.7 | iq_ua |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ss_hot | 40 | 3.47 | upper at 0.1 V | 5.83 | 0.1 V | 3.67 | s05 | 0.755 | 3.81 | side_3sigma_mv |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | ss_hot | 40 | 2.72 | upper at 0.1 V | 4.99 | 0.1 V | 4.67 | s05 | 1.15 | 2.49 | side_3sigma_mv closure_sigma |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | ss_hot | 40 | 3.38 | upper at 0.1 V | 5.94 | 3.2 V | 3.7 | s05 | 1.04 | 3.37 | side_3sigma_mv |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | ss_hot | 40 | 3.47 | upper at 0.1 V | 5.83 | 0.1 V | 4.27 | s05 | 1.56 | 3.84 | side_3sigma_mv |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | ss_hot | 40 | 3.11 | lower at 0.1 V | 5.94 | 3.2 V | 5.27 | s14 | 1.45 | 3.32 | side_3sigma_mv iq_ua |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | ss_hot | 40 | 2.43 | lower at 0.1 V | 13.9 | 3.2 V | 5.23 | s14 | 3.29 | 4.43 | side_3sigma_mv iq_ua |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ff_cold | 40 | 2.65 | upper at 0.1 V | 3.2 | 0.1 V | 3.84 | s05 | 1.49 | -1.9 | side_3sigma_mv closure_sigma |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | ff_cold | 40 | 2.09 | upper at 0.1 V | 2.57 | 0.1 V | 4.89 | s05 | 1 | -1.59 | closure_sigma |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | ff_cold | 40 | 2.55 | upper at 0.1 V | 3.4 | 3.2 V | 3.78 | s05 | 1.42 | -2.02 | side_3sigma_mv closure_sigma |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | ff_cold | 40 | 2.65 | upper at 0.1 V | 3.2 | 0.1 V | 4.54 | s05 | 1.35 | -3.09 | side_3sigma_mv closure_sigma |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | ff_cold | 40 | 3 | lower at 0.1 V | 3.4 | 0.1 V | 5.19 | s14 | 2.99 | 2.87 | side_3sigma_mv closure_sigma iq_ua |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | ff_cold | 40 | 2.16 | lower at 0.1 V | 8.91 | 0.1 V | 5.12 | s14 | 2.46 | 3.18 | iq_ua |

Per side and level:

| case | corner | level | lower_mean_mv | lower_sigma_mv | lower_3sigma_mv | upper_mean_mv | upper_sigma_mv | upper_3sigma_mv | window_mean_mv | window_sigma_mv | closure_sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | tt | 0.1 | -0.664 | 0.48 | 2.1 | 1.41 | 0.539 | 3.03 | 2.07 | 0.493 | 4.2 |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | tt | 1.65 | -0.857 | 0.342 | 1.88 | 1.05 | 0.299 | 1.94 | 1.9 | 0.361 | 5.27 |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | tt | 3.2 | -1.04 | 0.455 | 2.41 | 0.834 | 0.385 | 1.99 | 1.88 | 0.404 | 4.65 |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | tt | 0.1 | -0.377 | 0.397 | 1.57 | 1.05 | 0.441 | 2.37 | 1.43 | 0.405 | 3.52 |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | tt | 1.65 | -0.588 | 0.293 | 1.47 | 0.776 | 0.247 | 1.52 | 1.36 | 0.303 | 4.5 |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | tt | 3.2 | -0.787 | 0.388 | 1.95 | 0.608 | 0.329 | 1.6 | 1.4 | 0.349 | 4 |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | tt | 0.1 | -0.987 | 0.417 | 2.24 | 1.48 | 0.479 | 2.92 | 2.47 | 0.433 | 5.69 |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | tt | 1.65 | -0.941 | 0.307 | 1.86 | 1.03 | 0.272 | 1.85 | 1.97 | 0.326 | 6.05 |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | tt | 3.2 | -0.964 | 0.436 | 2.27 | 0.762 | 0.367 | 1.86 | 1.73 | 0.394 | 4.38 |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | tt | 0.1 | -0.664 | 0.48 | 2.1 | 1.41 | 0.539 | 3.03 | 2.07 | 0.493 | 4.2 |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | tt | 1.65 | -0.857 | 0.342 | 1.88 | 1.05 | 0.299 | 1.94 | 1.9 | 0.361 | 5.27 |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | tt | 3.2 | -1.04 | 0.455 | 2.41 | 0.834 | 0.385 | 1.99 | 1.88 | 0.404 | 4.65 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | tt | 0.1 | -1.52 | 0.491 | 2.99 | 0.591 | 0.5 | 2.09 | 2.11 | 0.468 | 4.51 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | tt | 1.65 | -0.899 | 0.264 | 1.69 | 0.754 | 0.267 | 1.55 | 1.65 | 0.266 | 6.22 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | tt | 3.2 | -0.44 | 0.326 | 1.42 | 0.885 | 0.344 | 1.92 | 1.33 | 0.301 | 4.41 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | tt | 0.1 | -1.51 | 0.239 | 2.23 | 1.05 | 0.246 | 1.79 | 2.56 | 0.234 | 11 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | tt | 1.65 | -1.03 | 0.135 | 1.44 | 0.928 | 0.128 | 1.31 | 1.96 | 0.135 | 14.6 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | tt | 3.2 | -0.679 | 0.166 | 1.18 | 0.878 | 0.166 | 1.38 | 1.56 | 0.154 | 10.1 |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ss_hot | 0.1 | -1.1 | 0.488 | 2.57 | 1.82 | 0.548 | 3.47 | 2.92 | 0.502 | 5.83 |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ss_hot | 1.65 | -1.28 | 0.361 | 2.37 | 1.44 | 0.317 | 2.39 | 2.72 | 0.378 | 7.2 |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ss_hot | 3.2 | -1.46 | 0.485 | 2.91 | 1.19 | 0.413 | 2.42 | 2.65 | 0.435 | 6.08 |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | ss_hot | 0.1 | -0.721 | 0.405 | 1.94 | 1.36 | 0.453 | 2.72 | 2.08 | 0.417 | 4.99 |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | ss_hot | 1.65 | -0.917 | 0.308 | 1.84 | 1.06 | 0.267 | 1.86 | 1.98 | 0.324 | 6.12 |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | ss_hot | 3.2 | -1.1 | 0.421 | 2.37 | 0.874 | 0.355 | 1.94 | 1.98 | 0.374 | 5.29 |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | ss_hot | 0.1 | -1.37 | 0.442 | 2.7 | 1.88 | 0.5 | 3.38 | 3.25 | 0.46 | 7.06 |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | ss_hot | 1.65 | -1.37 | 0.333 | 2.37 | 1.44 | 0.303 | 2.35 | 2.81 | 0.358 | 7.87 |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | ss_hot | 3.2 | -1.46 | 0.49 | 2.93 | 1.19 | 0.417 | 2.44 | 2.64 | 0.445 | 5.94 |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | ss_hot | 0.1 | -1.1 | 0.488 | 2.57 | 1.82 | 0.548 | 3.47 | 2.92 | 0.502 | 5.83 |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | ss_hot | 1.65 | -1.28 | 0.361 | 2.37 | 1.44 | 0.317 | 2.39 | 2.72 | 0.378 | 7.2 |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | ss_hot | 3.2 | -1.46 | 0.485 | 2.91 | 1.19 | 0.413 | 2.42 | 2.65 | 0.435 | 6.08 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | ss_hot | 0.1 | -1.77 | 0.448 | 3.11 | 0.846 | 0.455 | 2.21 | 2.61 | 0.426 | 6.13 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | ss_hot | 1.65 | -1.23 | 0.271 | 2.05 | 1.08 | 0.282 | 1.93 | 2.31 | 0.276 | 8.37 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | ss_hot | 3.2 | -0.742 | 0.377 | 1.87 | 1.27 | 0.389 | 2.44 | 2.01 | 0.339 | 5.94 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | ss_hot | 0.1 | -1.77 | 0.222 | 2.43 | 1.3 | 0.226 | 1.98 | 3.07 | 0.215 | 14.3 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | ss_hot | 1.65 | -1.38 | 0.135 | 1.79 | 1.27 | 0.136 | 1.67 | 2.65 | 0.136 | 19.5 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | ss_hot | 3.2 | -1.03 | 0.183 | 1.58 | 1.26 | 0.19 | 1.84 | 2.3 | 0.165 | 13.9 |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ff_cold | 0.1 | -0.359 | 0.458 | 1.73 | 1.13 | 0.507 | 2.65 | 1.49 | 0.465 | 3.2 |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ff_cold | 1.65 | -0.574 | 0.324 | 1.54 | 0.792 | 0.271 | 1.6 | 1.37 | 0.327 | 4.18 |
| k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | ff_cold | 3.2 | -0.775 | 0.424 | 2.05 | 0.602 | 0.344 | 1.63 | 1.38 | 0.378 | 3.64 |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | ff_cold | 0.1 | -0.134 | 0.373 | 1.25 | 0.839 | 0.418 | 2.09 | 0.974 | 0.379 | 2.57 |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | ff_cold | 1.65 | -0.363 | 0.267 | 1.16 | 0.58 | 0.229 | 1.27 | 0.943 | 0.276 | 3.42 |
| k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 | ff_cold | 3.2 | -0.575 | 0.356 | 1.64 | 0.433 | 0.295 | 1.32 | 1.01 | 0.315 | 3.2 |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | ff_cold | 0.1 | -0.732 | 0.388 | 1.9 | 1.2 | 0.449 | 2.55 | 1.93 | 0.405 | 4.77 |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | ff_cold | 1.65 | -0.669 | 0.271 | 1.48 | 0.763 | 0.243 | 1.49 | 1.43 | 0.287 | 5 |
| k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld | ff_cold | 3.2 | -0.661 | 0.379 | 1.8 | 0.503 | 0.322 | 1.47 | 1.16 | 0.342 | 3.4 |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | ff_cold | 0.1 | -0.359 | 0.458 | 1.73 | 1.13 | 0.507 | 2.65 | 1.49 | 0.465 | 3.2 |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | ff_cold | 1.65 | -0.574 | 0.324 | 1.54 | 0.792 | 0.271 | 1.6 | 1.37 | 0.327 | 4.18 |
| aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8 | ff_cold | 3.2 | -0.775 | 0.424 | 2.05 | 0.602 | 0.344 | 1.63 | 1.38 | 0.378 | 3.64 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | ff_cold | 0.1 | -1.38 | 0.539 | 3 | 0.347 | 0.541 | 1.97 | 1.73 | 0.508 | 3.4 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | ff_cold | 1.65 | -0.655 | 0.245 | 1.39 | 0.518 | 0.242 | 1.24 | 1.17 | 0.246 | 4.77 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd | ff_cold | 3.2 | -0.241 | 0.277 | 1.07 | 0.627 | 0.288 | 1.49 | 0.868 | 0.255 | 3.4 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | ff_cold | 0.1 | -1.37 | 0.265 | 2.16 | 0.863 | 0.266 | 1.66 | 2.23 | 0.25 | 8.91 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | ff_cold | 1.65 | -0.776 | 0.117 | 1.13 | 0.67 | 0.123 | 1.04 | 1.45 | 0.125 | 11.6 |
| stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd | ff_cold | 3.2 | -0.447 | 0.134 | 0.848 | 0.629 | 0.135 | 1.03 | 1.08 | 0.116 | 9.27 |

The points are:

- k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05, the best point of the trade at tt,
- the same with K = 1.5 and m = 0.88 (copies 1.5 times larger), and with load diodes of 1 um and
  the copies at 4.5 um (_wd1_ld),
- the same point with the turn-off aid of the second fallback,
- the second-stage point of the first fallback (attempt 2, B below), and the same with matched
  copies of four times the area (attempt 3, P below).

The gate-RC point and the same point with the turn-off aid share their trip points, since the
aid is off at DC. Each side at mean plus 3 sigma reaches 2.65 to 3.47 mV and the closure margin
falls to 3.2 sigma at ff_cold, where the window is narrowest (1.49 mV at 0.1 V). K = 1.5 with
m = 0.88 brings the worst side to 2.09 to 2.72 mV but narrows the window, and its closure margin
falls to 2.57. The second-stage point B has three matched pairs in each comparator path instead
of two and does not do better (2.99 to 3.11 mV, 3.4 to 5.94 sigma), and its link mirror takes the
supply current of every sample past 5 uA. With copies of four times the area (P) the closure
margin is 8.9 to 13.9 sigma and the sides 2.16 to 2.43 mV, which is what the copy-size rule of
the Loop structure document predicts, but P has no phase margin.

The seed of a sample fixes the draws of the instances in the order of the netlist, so all points
of one form (phalf with or without the aid, or phalf2) share their draws. An earlier run of the
gate-RC point, made before phalf2 was added to cell.sp, drew other numbers with the same seeds:
its window sigma at 0.1 V at tt was 0.429 mV against 0.493 mV here, and the worst side 2.60
against 3.03 mV. A sigma from 40 samples carries about 11 % of sampling uncertainty, and this pair
of runs differs by about 1.3 times that.

### Hand estimate

hand.py checks the sigma of the trip points and the closure margin against a hand estimate. It
runs the operating point (sigma.sp) at each nominal trip point and takes gm/ID, the drain current
and the area of every copy from the PSP instances. Each copy's current sigma is

    sigma_I / I = sqrt((gm/ID x A / sqrt(W L))^2 + (B / sqrt(W L))^2 + (3 nm / W)^2 + (3 nm / L)^2)

with A and B the kit's one-device coefficients (7 mV um and 0.5 % um for sg13_hv_nmos, 4.5 mV um
and 0.4 % um for sg13_hv_pmos), which hand.py reads from the installed kit. The upper trip point
depends on xlink, xlinkd, xupp and xdownp, the lower one on xlink, xlinkd, xupn and xdownn. Their
current sigmas add in squares and the sum divides by g = (1 + k)/(1 - k) and the gm/ID of the
pair. The window width depends only on xupp, xdownp, xupn and xdownn, because the link is common
to both comparators. The estimate is made at 0.1 V and 3.2 V, where one half works alone, on
k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 at tt (`make hand`, build/study/half_loop/hand_*.md).
hand.py fails when a ratio falls outside 0.67 to 1.5.

At 0.1 V:

| figure | hand | simulated | ratio | agrees |
|---|---|---|---|---|
| lower_sigma_mv | 0.404 | 0.48 | 0.842 | yes |
| upper_sigma_mv | 0.437 | 0.539 | 0.81 | yes |
| window_sigma_mv | 0.42 | 0.493 | 0.853 | yes |
| closure_sigma | 4.79 | 4.2 | 1.14 | yes |

At 3.2 V:

| figure | hand | simulated | ratio | agrees |
|---|---|---|---|---|
| lower_sigma_mv | 0.368 | 0.455 | 0.81 | yes |
| upper_sigma_mv | 0.349 | 0.385 | 0.908 | yes |
| window_sigma_mv | 0.358 | 0.404 | 0.886 | yes |
| closure_sigma | 5.08 | 4.65 | 1.09 | yes |

The copies at the trip points of 0.1 V:

| device | side | gm_id | area_um2 | ids_ua | sigma_pct |
|---|---|---|---|---|---|
| xp.xlink | upper | 19.8 | 16.5 | 0.277 | 3.42 |
| xp.xlinkd | upper | 10.4 | 12 | 0.278 | 1.36 |
| xp.xupp | upper | 10.4 | 12 | 0.277 | 1.36 |
| xp.xdownp | upper | 19.2 | 14 | 0.276 | 3.59 |
| xp.xin | upper | 25.9 | 24 | 0.296 | 2.4 |
| xp.xlink | lower | 19.3 | 16.5 | 0.312 | 3.33 |
| xp.xlinkd | lower | 9.93 | 12 | 0.312 | 1.3 |
| xp.xupn | lower | 9.93 | 12 | 0.314 | 1.3 |
| xp.xdownn | lower | 19.7 | 19.4 | 0.312 | 3.13 |
| xp.xin | lower | 25.8 | 24 | 0.304 | 2.39 |

The rows of xin give the gm/ID that the estimate divides by; the pair carries no mismatch in the
samples. The copies of lb (xdownp, 14 um2, and xdownn, 19.4 um2) and the link copy (xlink,
16.5 um2) work at a gm/ID near 19 to 20 /V and carry 3.1 to 3.6 % of current sigma each. The PMOS
link mirror (12 um2) works near 10 /V and adds 1.3 to 1.4 % each. The NMOS copies set the result.
The estimate reads 0.81 to 0.91 of the simulated sigmas. It leaves out the bias and tail devices,
which keep their mismatch in the samples, and a sigma from 40 samples carries about 11 % of
sampling uncertainty.

### Factor of each side and level

`hand.py --factors` reads the pair's gm/ID at every trip point (pairs.sp) and divides each side
by the one-sided estimate 2 (1 - m) / ((1 + m) g gm/ID). At 1.65 V it takes the mean gm/ID of the
two pairs. The factors of k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 (`make hand`,
build/study/half_loop/factors_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05.md):

| corner | lower_0.1 | upper_0.1 | lower_1.65 | upper_1.65 | lower_3.2 | upper_3.2 | gm_id_0.1 | gm_id_1.65 | gm_id_3.2 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.531 | 0.983 | 0.708 | 0.751 | 0.949 | 0.614 | 25.8 | 26.9 | 29.6 |
| ss_hot | 0.654 | 0.987 | 0.785 | 0.781 | 0.994 | 0.72 | 19.8 | 20.3 | 22.5 |
| ff_cold | 0.381 | 0.967 | 0.602 | 0.697 | 0.882 | 0.541 | 32.4 | 34.2 | 37.1 |
| sf_hot | 0.644 | 0.987 | 0.779 | 0.778 | 0.99 | 0.666 | 20.1 | 20.6 | 22.6 |
| fs_cold | 0.458 | 1.02 | 0.652 | 0.699 | 0.957 | 0.581 | 31.8 | 33.7 | 36.9 |
| ff_cold_rwcs | 0.381 | 0.967 | 0.602 | 0.697 | 0.882 | 0.541 | 32.4 | 34.2 | 37.1 |
| compact_tt | 0.531 | 0.983 | 0.708 | 0.751 | 0.949 | 0.614 | 25.8 | 26.9 | 29.6 |

The outer side at each end of the range (upper at 0.1 V, lower at 3.2 V) stays at 0.88 to 1.02 of
the estimate at every condition. The inner sides are 0.38 to 0.78 of it and fall at the cold
corners. The estimate itself follows the pair's gm/ID, which goes from 37 /V at ff_cold to 20 /V
at ss_hot, so the worst side is set at the hot corners.

### First fallback: a second stage without matched copies

In the halves phalf2 and nhalf2 (form = 1) the load lines carry no matched copy. A small link
device on each line (xlinka, xlinkb) copies the line current into a PMOS diode (da, db). The
pull-ups of gp and gn (xupp, xupn) are copies of da. The pull-downs come from db through a PMOS
copy (xturn) into an NMOS diode nb, whose copies sink m and 1/m of it from gp and gn (xdownp,
xdownn). A diode node has the pole gm/C instead of (1 - k) gm/C, so the matched copies can hang
there. The output chopper then swaps the drains of the link devices, which puts them between the
choppers with the pair and the load. The NMOS-input half is the mirror image. diodes.sp reads the
poles of da, db and nb of both halves at 1.65 V with 1 uA sourced and sunk, as part of the nodes
bench.

| Device (phalf2) | Type | W / L (um) | Function |
|---|---|---|---|
| xbias, xtail, xin, xfb | as in phalf | | bias, tail and pair |
| xloada, xloadb | sg13_hv_nmos | wd / ld | diode loads on la and lb |
| xcrossa, xcrossb | sg13_hv_nmos | k wd / ld | cross-coupled pair |
| xlinka, xlinkb | sg13_hv_nmos | kl (1 + k) wd / ld | link devices into da and db |
| xdioda, xdiodb | sg13_hv_pmos | kl mw / ml | link diodes da and db |
| xupp, xupn | sg13_hv_pmos | K mw / ml | copies of da, pull-ups of gp and gn |
| xturn | sg13_hv_pmos | kl mw / ml | copy of db into nb |
| xdiodnb | sg13_hv_nmos | kl cw / cl | diode nb |
| xdownp, xdownn | sg13_hv_nmos | m K cw / cl and K cw / (m cl) | copies of nb, pull-downs of gp and gn |
| xfloora, xfloorb | sg13_hv_pmos | fl x 10 / 20 | floor current |

In nhalf2 the link diodes, xturn and the gate-node copies of da are sg13_hv_nmos of mw/2 by ml, and
nb with its copies is sg13_hv_pmos. kl is the link current over the line current. `make stage`
runs the four attempts at every condition (build/study/half_loop/fallback_stage.md); the case
names carry the values, with _rppd for rppd in place of rhigh.

| Attempt | Point | What it showed |
|---|---|---|
| 1 | k 0.65 and 0.8, rz 0.5 MOhm, cz 1.4 pF (rhigh), wp 8 um, 1 um load diodes, copies as at cl = 3 um | The line pole moves from 1.2 to 1.3 MHz to 15 MHz at tt. Without it the loop gain stays high above the gate zero and the crossing climbs to 6.7 MHz at tt and 10.3 MHz at ff_cold_rwcs, where the gate path with the da and nb poles lags 115 to 133 degrees. The margin is 21 degrees at tt and negative at fs_cold and ff_cold_rwcs. |
| 2 | k 0.7, rz 105 kOhm, cz 1.5 and 1.6 pF, rppd, wp 32 to 80 um (sweeps in the groups fallback_stage_2_sweep1 to 6) | With rz cut to a fifth and rppd, whose temperature coefficient is small, the margin is at least 45 degrees at all five corners and at ff_cold_rwcs (B, wp 80 um: 46.2 to 59.4 degrees). The same point with rhigh keeps 32.3 degrees at ff_cold_rwcs. The holds of B fail at every condition but ss_hot (ripple 1.1 to 3.5 mV), and its far-end error reaches 2.3 to 2.8 mV at ss_hot, sf_hot and fs_cold: after a 20 mV step the output passes the far trip point and the other gate creeps from its rail through cz. The hot overshoot stays within 30 mV only with outputs of 48 to 80 um. iq_ua reaches 4.97 uA at the hot corners, because the link mirror adds about 1.2 uA. compact_tt keeps 38 degrees. |
| 3 | attempt 2 with the matched copies at four times the area (P), with a lower crossing (Q), and in strong inversion at the first area (R) | The diode nodes now carry the capacitance that the lines carried. P puts da and nb at 1.25 to 1.3 MHz against a crossing of 1.9 to 2.1 MHz at the cold corners, and the margin falls to 22 to 32 degrees at every condition. Q collapses at hot (85 mV overshoot), and R keeps 29 to 38 degrees. |
| 4 | attempt 2 with the copies in strong inversion at a quarter of the area (cw 0.5 um, cl 10 and 12 um, mw 0.5 um, ml 12 um) | The margin stays at 36 to 47 degrees, below 45 at ss_hot, ff_cold, sf_hot and ff_cold_rwcs, and iq_ua reaches 5.5 and 5.7 uA at sf_hot. |

Point B of attempt 2 meets the phase margin where the gate-RC structure cannot, and misses the
holds, the supply current under mismatch and the compact ladder. The copy size that the closure
margin asks for brings the slow node back, now at the diode nodes.

### Second fallback: the turn-off aid

The aid (subcircuit offaid, aid = 1 to 3) pulls gp to vdd when comparator N trips and gn to vss
when comparator P trips, through switches of aidswitch by 0.5 um, and resets the capacitor node
behind rz (zp, zn) with it, so that cz does not hold the gate off its rail. Mode 1 reads the trip
from the comparator current itself: a pair of 1 / 1 um devices compares the gate node with its
capacitor node, whose difference is the comparator current times rz, so a gate that already sits
at its rail cannot hide a trip. The pair's tail (0.2 uA), a mirror of ratio aidratio and a driver
against a 0.2 uA load turn the switches. Mode 2 compares the gate voltage with the threshold of a
sense device, and mode 3 passes only the edge of that sense through a cap_cmim of 30 fF. With
aidclamp > 0 the capacitor node is reset not to the rail but to a diode replica of the output
device (aidclamp wide, 0.5 um long, carrying a copy of the bias), which leaves cz at the
threshold of the output device. All currents of the aid are copies of the 0.2 uA bias.

| Device (mode 1, one side) | Type | W / L (um) | Function |
|---|---|---|---|
| xref, xrefd | sg13_hv_pmos, sg13_hv_nmos | 0.5 / 4 | NMOS bias of the aid (nref) |
| xtailn | sg13_hv_pmos | 2 / 4 | tail of the sense pair, a copy of the bias |
| xgn, xzn | sg13_hv_pmos | 1 / 1 | sense pair on gn and zn |
| xmirrorn, xcopyn | sg13_hv_nmos | 1 / 4, aidratio / 4 | mirror that turns the pair's difference into one node |
| xdriven, xloadn | sg13_hv_nmos, sg13_hv_pmos | 1 / 1, 2 / 4 | driver of the switch gate offp |
| xpullgp, xpullzp | sg13_hv_pmos | aidswitch / 0.5, aidswitch / aidreset | switches on gp and zp |
| xclampp, xsinkp | sg13_hv_pmos, sg13_hv_nmos | aidclamp / 0.5, 0.5 / 4 | replica of the output PMOS that zp is reset to |

The side that pulls gn and zn to vss is the mirror image. `make aid` runs the three attempts and
the points without the aid at every condition (build/study/half_loop/fallback_aid.md), and `make
aidtrials` the trials between them.

| Attempt | Point | What it showed |
|---|---|---|
| 1 | the three modes on k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 | Mode 1 cuts the turn-off at tt from 0.745 to 0.555 us and the hot overshoot from 45.8 and 58.9 mV to 28.1 and 27.1 mV. The cold margins stay where they were (39.2, 30.7 and 22.1 degrees), because the aid does not act on the small-signal loop, and the far-end error grows past 1.8 mV at most conditions. Under 1 uA of load the low margins turn into relaxation oscillations (12.1 mV at ff_cold_rwcs, 66.1 mV at compact_tt): ringing trips the opposite comparator, the aid resets the conducting gate, and restarting it through cz takes microseconds. Mode 2 locks, because while the PMOS conducts gn is held at vss and comparator N's trip cannot be seen. Modes 2 and 3 turn off later (0.735 to 1.02 us) and leave the hot overshoot at 47.8 to 71 mV. |
| 2 | mode 1 with rz 0.25 and 0.35 MOhm and cz 2 to 4 pF | At rz = 0.25 MOhm the cold corners and ff_cold_rwcs keep 46.8 to 61.4 degrees, but the full-range step at tt does not settle within the edge at any cz, and with cz of 3 and 4 pF the cold corners miss the 3 us too. At rz = 0.35 MOhm ff_cold_rwcs keeps only 36.4 to 37.3 degrees. The holds ripple past 1 mV at most conditions. |
| 3 | mode 1 with the capacitor node reset to the replica and half-width switches, on rz of 0.4 and 0.5 MOhm and on the K = 1.5 point | The overshoot is 0.99 to 31 mV at every condition of the main ladder. The cold margins are still 16 to 47.2 degrees, the worst far-end error of each point is 2.2 to 4.2 mV, and the aid adds 0.64 uA of supply current (4.11 against 3.47 uA at tt). |

### Both fallbacks together

`make both` runs the aid of the third attempt on the second-stage points of 32, 48 and 80 um
outputs (build/study/half_loop/fallback_both.md). The aid does not shorten the hot turn-off of
these points (overshoot 26.1 to 67.2 mV at ss_hot, against 24.8 to 66.1 mV without it), the holds
still ripple by 1.7 to 3.4 mV at the cold corners, and the aid's own bias raises iq_ua to 5.4 to
5.6 uA at every condition.

## Conclusion of the structure study

No point of this structure meets the structure table at every corner and in both design cases.
At tt 11 mapped points meet every figure. At the corners the cold cases need a lower loop gain
and the hot cases a faster turn-off and a narrower window, and rz, cz, K and m each move one of
these against the other. The plan expects one point of this structure to hold at every corner,
so here the study and the plan disagree.

Neither fallback of the plan closes the table. The second stage takes the load lines out of the
loop and holds 45 degrees at every corner and at ff_cold_rwcs, but only with rppd, 80 um outputs
and a link mirror that takes the supply current past 5 uA under mismatch, and its holds miss. The
turn-off aid fixes the hot overshoot of the gate-RC point and leaves its cold margin where it
was. Under mismatch the copies at 3 um give each side 2.65 to 3.47 mV at mean plus 3 sigma and a
closure margin of 3.2 to 5.8 sigma. Copies large enough for the closure margin slow whichever node
carries them below the crossing. Of the six points run at every condition and under mismatch,
k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 misses the fewest figures of the whole table (15 of
58), the same point at K = 1 and m = 0.85 misses 20 and 19 with the aid, and the engine starts from
the first. The rules that the study gives for the engine are collected in the project document
Loop structure.

Rules that the corners give for the engine:

- The worst trip point grows 1.29 to 1.34 times from tt to ss_hot over the 24 points of
  `make corners`, so the window is sized at ss_hot.
- The least margin is at 1.65 V, where both halves drive the gate nodes, and at the cold corners.
  ff_cold_rwcs is 17 to 25 degrees below tt for rz of 350 to 500 kOhm.
- At fixed cz the overshoot falls and the cold margin falls as rz rises. The larger overshoot of
  ss_hot and sf_hot is 1.1 to 6.8 times that at tt over the same points.
- Load diodes of 1 um instead of 5 um, with the copies at the length of the diodes (the _ld
  points), keep the margin of copies at 3 um (48.0 against 48.1 degrees at tt) with a window 7%
  wider (1.40 against 1.31 mV), while each copy has less than half the area. They are a start for
  the copy size under mismatch.

## Known limits of the benches

- With the default trapezoidal integration of ngspice, a fast edge on a gate node leaves the PSP
  output PMOS with a false terminal current of 0.3 to 0.8 uA at a gate-source voltage near zero,
  which lasts microseconds. Gear integration removes it, and the same device alone does not show
  it. It was seen on the aided points, where the aid snaps a gate to its rail, and it enters the
  output-device currents that end_of_record reads at the end of the holds (ioutp_ua). The judged
  figures moved little in a Gear check of the hold and step benches at the seven conditions, run on
  the best point without the aid and with the aid of the first and third attempts (far-end error
  at tt 1.80 and 1.92 mV with the two methods, iq_ua unchanged). That check was run on a copy of
  tran.sp and is not reproduced by run.py.
- ripple_mv is the peak-to-peak of out in the last 2 us of a hold, so a slow final approach that
  is still under way reads as ripple, as in the holds of the second stage.
- The tables print three significant digits. A figure just past its limit can print as the limit
  (a trip point printed as -1.8 and listed as a miss lies past -1.8 mV by less than the last
  digit); the misses column is judged on the full value.
- The gate capacitance of the nodes bench is read at 1 MHz with the rz-cz branch on the node, so
  gate_c_ff and gate_pole_khz include about 69 fF from that branch at 500 kOhm and 1.4 pF.
- The turn-off delay of the best point at sf_hot reads never because both output devices conduct
  2 to 5 uA late in the edge, above 1% of the 236 uA peak, and not because a gate fails to return.

## Not run

- The chop, quiescent and deadzone benches in their specified form with choppers (the choppers
  are not in these decks), and the error row. The mismatch runs leave the devices between the
  choppers without mismatch instead.
- The crossing study.
- The compact ladder at corners other than tt, and a compact buffer with its own currents. The
  study keeps the 0.2 uA bias of column_buffer.
- Mismatch samples at sf_hot, fs_cold and in the design cases, and mismatch of the loop, step and
  cut benches. The mismatch runs cover the hold bench and the dead-zone deck at tt, ss_hot and
  ff_cold.
- The hand estimate at 1.65 V, where both halves drive the gate nodes, and for the second-stage
  halves, whose copies hand.py does not read.
- The groups fallback_aid_trials and fallback_stage_2_sweep1 to 6 hold the trials between the
  attempts. No table of this README quotes them, and they were not run again after both fallbacks
  were merged into one cell.sp. `make study` does not include them (`make aidtrials` runs the
  first).
- Mismatch of the turn-off aid's own sense pairs, whose offset moves its threshold of about 47 mV,
  and the recovery and idle benches of the aided points.
- Layout, width and area. The rhigh resistors of the candidates are 154 um long each, the rppd of
  105 kOhm 206 um, and none was placed.
- The floor devices were not checked against the kit's layout rules. At fl = 0.05 the NMOS ones
  are 0.25 um wide and 20 um long.
- In the first part, sweeps of k, rz, cz and output width with the kit parts were run outside
  run.py (about 50 points). Only the rows of its tables are reproduced by run.py.

## Running

From the project root, with PDK_ROOT set:

    make -C study/half_loop test      # tests of the figures, the probe, the corner handling and the mismatch statistics
    make -C study/half_loop run       # the first part, at tt
    make -C study/half_loop study     # plan, floor, map, corners, idle, stage, aid, both, mismatch, hand and plot
    make -C study/half_loop short     # first_cut_half, first_cut and final
    cd study/half_loop && python3 run.py start --corners ss_hot,compact_tt --benches loop,step
    cd study/half_loop && python3 run.py start --corners tt --samples 40

The Makefile sets PDK=ihp-sg13g2 and one ngspice thread, and run.py runs JOBS decks at once (4
unless JOBS is given). Every run gets its own folder under build/study/half_loop/CORNER/CASE/RUN
with a copy of the kit's .spiceinit, the decks, corner.sp and case.sp, and a mismatch sample under
build/study/half_loop/CORNER/CASE/sNN/RUN. The figures of each case go to TABLE.json in its case
folder and the table of all cases to build/study/half_loop/TABLE.md, where TABLE is the name that
the make target passes with --table. With --samples the benches are fixed to hold and deadzone.
On this machine (8 cores) `make plan floor run map corners idle JOBS=8` took 23 minutes, and
`make mismatch JOBS=8` (20880 runs) took 78 minutes with other runs on the same cores for most of
that time. run.py returns a failure when a run breaks or a figure cannot be read, and when a case
given with --require misses a limit. hand.py returns a failure when a hand estimate and the
mismatch run differ by more than a factor of 1.5.
