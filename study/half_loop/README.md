# Loop of the class-B buffer at first cut

This study simulates the small-signal loop of column_buffer at the first cut of the architecture,
with the kit models at tt, and changes the structure until one schematic passes the loop, hold and
step benches together. The buffer is the class-B buffer of Driver Circuits Design for TFT-LCD
Display, section 3.3, with the cross-coupled load of the architecture. The choppers are left out,
so the chop phase is fixed.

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

The NMOS-input half is the mirror image. Its tail (3 / 4, 3 fingers) copies an NMOS diode (1 / 4)
that carries a 0.2 uA PMOS copy (2 / 4) of the bias. Its pair is 28 / 2 with 4 fingers (56 um2),
its loads, cross-coupled pair and copies are sg13_hv_pmos of the sizes above, and its link diode
and pull-downs are sg13_hv_nmos 1.5 / 4. The two halves share the gate nodes gp and gn.

The copy widths follow K (1 + k) times the diode width, so that each comparator branch carries K
times half the tail current at balance. The options below select the attempts.

| Parameter | Meaning | First cut |
|---|---|---|
| halves | 1 for the PMOS-input half alone, 2 for both halves | 2 |
| kx | ratio k of the cross-coupled devices to the diodes | 0.8 |
| kc | copy gain K | 1 |
| mr | comparator ratio m, with n = 1/m | 0.8 |
| cl | length of the copies, with their width scaled to keep W/L | 4.5 um |
| wp, wn | output device widths (L 0.5 um) | 2.5 um, 1 um |
| rz, cz | series resistor and capacitor from gn to vss and from gp to vdd | none |
| kit | 0 for an ideal rz and cz, 1 for rhigh (0.5 um wide) and cap_cmim | 0 |
| cm | capacitor from each gate node to out | none |
| rs, cs | series resistor and capacitor between the two load lines of each half | none |

## Benches

Every deck with kit devices uses `.lib cornerMOShv.lib mos_tt` with res_typ and cap_typ, at 3.3 V
and 27 C. In the loop deck, Tv is the ratio of the voltages on the two sides of the probe source
in the run with voltage injection, and Ti the ratio of the currents on the two sides of the
injection point in the run with current injection, as in Middlebrook's general double injection.

| Deck | Method | Figures |
|---|---|---|
| loop.sp | ac analysis from 10 Hz to 1 GHz with a 0 V source between the output drains and out and a current source into the drains, run once with voltage injection and once with current injection, combined as T = (Tv Ti - 1) / (Tv + Ti + 2). Input at 0.1, 1.65 and 3.2 V (0.1 and 1.65 V for one half), 1 uA sourced and sunk at out by an ideal source. | gain_db, ugf_mhz, pm_deg (least margin of all crossings), lags at the unity-gain frequency |
| probe.sp | the same probe on a loop of known gain | compared with the analytic gain by test_probe.py |
| nodes.sp | the feedback opened for ac only (1 MH from out to the pair gate, 1 F from that gate to ground), current injected into the conducting gate node, and differentially into the two load lines of the PMOS-input half | conductance at 10 Hz, capacitance at 1 MHz, pole G / (2 pi C) |
| tran.sp, hold | levels 0.1, 1.65 and 3.2 V entered at 1 us by a full-range step (from 3.2 V to 0.1 V, from 0.1 V to the others) and by a 20 mV step, load 0, +1 and -1 uA, held 10 us | ripple_mv (peak-to-peak of out in the last 2 us), iq_ua at 0 uA and at 0.8 and 2.5 V (supply current averaged over the last 1 us, bias included) |
| tran.sp, step | 0.1 V to 3.2 V at 1 us, back at 6 us, read at the far end | settle_us (slower edge, until the far end stays within 10 mV), overshoot_mv (larger edge) |
| deadzone.sp | out held by a source, in swept by 30 mV either side in 0.1 mV steps | lower_mv and upper_mv (input offsets where the output current passes 100 nA), deadzone_mv |

The probe sources carry no DC, so the loop keeps its operating point. The lag of the lines is
that of v(la) - v(lb) over v(out), the lag of the gate is that of the conducting gate node over
the lines (copies, link mirror and gate node together), and the ladder figure is the phase of the
near-end impedance. These three are read on the PMOS-input half at 0.1 V and 1.65 V. They do not
add up to the loop phase, because the link path and the direct path are not separated and the
output device is not counted.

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
unity-gain frequency is the one of that run. Limits are 45 degrees, 1 mV, 3 us and 30 mV.

| Case | Change from the first cut | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | iq_ua | deadzone_mv |
|---|---|---|---|---|---|---|---|---|
| first_cut_half | PMOS-input half alone | -42.0 | 4.09 | not run | not run | not run | not run | 1.8 |
| first_cut | none | -43.7 | 4.45 | 2173 | no | 23.6 | 108 | 1.4 to 1.8 |
| miller_0p2 | cm 0.2 pF | -36.5 | 1.48 | 1242 | no | 63.2 | 37.9 | 1.4 to 1.8 |
| miller_1p | cm 1 pF | -47.2 | 0.57 | 405 | no | 95.6 | 17.3 | 1.4 to 1.8 |
| k_0p5 | k 0.5 | -35.2 | 4.74 | 2031 | no | 0 | 99.3 | 4.2 to 5.4 |
| gain_k2 | K 2 | -35.4 | 3.26 | 1954 | no | 58.2 | 85.0 | 1.5 to 1.8 |
| zero_1meg_0p2 | rz 1 MOhm, cz 0.2 pF | 20.7 | 2.84 | 0.57 | 2.20 | 43.7 | 3.41 | 1.4 to 1.8 |
| zero_0p5p | rz 1 MOhm, cz 0.5 pF | 28.4 | 2.84 | 0.18 | 2.69 | 48.0 | 3.41 | 1.4 to 1.8 |
| zero_1p | rz 1 MOhm, cz 1 pF | 30.9 | 2.85 | 0.10 | 2.92 | 42.9 | 3.41 | 1.4 to 1.8 |
| shunt_500k_2p | rz 1 MOhm, cz 0.3 pF, rs 0.5 MOhm, cs 2 pF | 54.2 | 0.63 | 7.3 | 3.78 | 93.1 | 3.40 | 1.4 to 1.8 |
| shunt_1meg_1p | rz 1 MOhm, cz 0.3 pF, rs 1 MOhm, cs 1 pF | 47.5 | 2.48 | 0.28 | 3.55 | 87.0 | 3.40 | 1.4 to 1.8 |
| zero_k0p6 | k 0.6, rz 1 MOhm, cz 0.2 pF | 30.0 | 2.89 | 0.03 | 1.95 | 34.7 | 3.41 | 3.2 to 4.0 |
| zero_k0p6_1p | k 0.6, rz 1 MOhm, cz 1 pF | 40.0 | 2.91 | 0.17 | 2.61 | 34.7 | 3.41 | 3.2 to 4.0 |
| zero_k0p5 | k 0.5, rz 1 MOhm, cz 0.2 pF | 35.6 | 2.90 | 0.03 | 1.93 | 30.5 | 3.41 | 4.2 to 5.4 |
| zero_k0p5_0p5p | k 0.5, rz 1 MOhm, cz 0.5 pF | 43.2 | 2.90 | 0.17 | 2.36 | 39.4 | 3.41 | 4.2 to 5.4 |
| zero_k0p5_gain2 | k 0.5, K 2, rz 0.5 MOhm, cz 0.5 pF | 38.9 | 1.15 | 0.05 | 2.30 | 61.1 | 5.21 | 4.3 to 5.3 |
| zero_k0p5_small_out | k 0.5, rz 1 MOhm, cz 0.5 pF, wp 2 um, wn 0.8 um | 45.3 | 2.76 | 0.21 | 2.54 | 42.9 | 3.41 | 4.2 to 5.4 |
| zero_k0p4_0p2p | k 0.4, rz 1 MOhm, cz 0.2 pF | 42.0 | 2.87 | 0.03 | 1.92 | 26.7 | 3.41 | 5.3 to 6.9 |
| zero_k0p4_0p3p | k 0.4, rz 1 MOhm, cz 0.3 pF | 46.4 | 2.87 | 0.04 | 2.28 | 32.9 | 3.41 | 5.3 to 6.9 |
| zero_k0p4_1p5meg | k 0.4, rz 1.5 MOhm, cz 0.2 pF | 32.5 | 3.60 | 0.03 | 1.95 | 16.7 | 3.41 | 5.3 to 6.9 |
| zero_k0p3_0p2p | k 0.3, rz 1 MOhm, cz 0.2 pF (ideal rz and cz, copies below 40 um2) | 49.3 | 2.80 | 0.03 | 2.13 | 23.9 | 3.41 | 6.7 to 8.7 |
| zero_k0p4_wide | k 0.4, rz 1 MOhm, cz 0.3 pF, wp 3.5 um, wn 1.4 um | 43.3 | 3.08 | 0.03 | 1.89 | 25.8 | 3.41 | 5.3 to 6.9 |
| zero_k0p4_wide_m0p9 | the same with m 0.9 | 43.3 | 3.06 | 1.35 | 1.79 | 19.1 | 4.99 | 1.9 to 2.6 |
| zero_k0p4_wide_m0p95 | the same with m 0.95 | 43.3 | 3.08 | 0.28 | 1.73 | 16.1 | 25.7 | 0.4 to 0.7 |
| kit_k0p4_wide | zero_k0p4_wide with rhigh and cap_cmim | 35.9 | 2.85 | 0.04 | 2.16 | 30.9 | 3.41 | 5.3 to 6.9 |
| kit_k0p3_1meg | k 0.3, rz 1 MOhm, cz 0.25 pF, wp 4.5 um, wn 1.8 um, kit | 39.8 | 2.90 | 0.03 | 1.96 | 19.5 | 3.40 | 6.7 to 8.6 |
| kit_k0p3_wider | k 0.3, rz 0.85 MOhm, cz 0.25 pF, wp 5.5 um, wn 2.2 um, kit | 43.8 | 2.75 | 0.03 | 1.69 | 18.2 | 3.40 | 6.6 to 8.6 |
| kit_k0p3_small_copies | k 0.3, rz 0.85 MOhm, cz 0.25 pF, wp 4.5 um, wn 1.8 um, kit | 45.4 | 2.66 | 0.03 | 1.99 | 24.6 | 3.40 | 6.7 to 8.6 |
| kit_k0p3_copies40 | the same with copies kept at 40.5 um2 (cl 5.3 um) | 42.6 | 2.40 | 0.04 | 2.14 | 38.7 | 3.42 | 6.7 to 9.0 |
| kit_k0p3_copies40_wide | the same with cz 0.2 pF, wp 6.5 um, wn 2.6 um | 37.2 | 2.54 | 0.04 | 1.65 | 24.2 | 3.42 | 6.7 to 8.9 |
| kit_k0p2_copies40 | k 0.2, rz 0.85 MOhm, cz 0.2 pF, wp 6.5 um, wn 2.6 um, cl 5.51 um, kit | 44.0 | 2.39 | 0.04 | 2.00 | 25.9 | 3.42 | 8.1 to 11.1 |
| kit_k0p2_1meg | k 0.2, rz 1 MOhm, cz 0.3 pF, wp 10 um, wn 4 um, cl 5.51 um, kit | 41.0 | 2.67 | 0.04 | 2.15 | 15.4 | 3.42 | 8.1 to 11.1 |
| kit_k0p2_0p85meg | k 0.2, rz 0.85 MOhm, cz 0.35 pF, wp 10 um, wn 4 um, cl 5.51 um, kit | 48.6 | 2.45 | 0.06 | 2.10 | 21.9 | 3.42 | 8.1 to 11.1 |
| final | k 0.2, rz 0.75 MOhm, cz 0.35 pF, wp 12 um, wn 4.8 um, cl 5.51 um, kit | 52.0 | 2.28 | 0.08 | 2.06 | 21.5 | 3.42 | 8.1 to 11.1 |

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

## Conclusion

The case holds. With the kit models the first cut has a phase margin of -36 to -44 degrees and
oscillates in every hold. The numbers differ from the case (a gate node of 11 to 20 fF, a crossing
at 3.4 to 5.1 MHz), but the line pole at 0.4 to 0.5 MHz and its lag of about 70 degrees are as
stated. No Miller capacitor, gate capacitance or copy gain alone gives a positive margin.

One schematic passes the loop, hold and step benches together at tt. It needs two changes: a
series RC zero on each gate node and a load ratio k lowered from 0.8 to 0.2. The price is the load
gain, and with it the dead zone and the division of the copy mismatch, so this schematic misses
the error budget of the architecture. No structure was found that keeps g near 9 and a margin of
45 degrees. The shunted load came closest on the loop alone, but it failed the step.

## Not run

- Corners other than tt, mismatch samples and the crossing study.
- The chop, quiescent and deadzone benches in their specified form with choppers (the choppers
  are not in these decks), and the error row.
- The turn-off delay as a separate figure, and the tenfold output-device fault with the final
  output sizes.
- Layout, width and area. The two rhigh resistors are 231 um long each and were not placed.
- Sweeps of k, rz, cz and output width with the kit parts were run outside run.py (about 50
  points). Only the rows above are reproduced by run.py.

## Running

From the project root, with PDK_ROOT set:

    make -C study/half_loop          # tests of the figures and the probe, then every case
    make -C study/half_loop short    # first_cut_half, first_cut and final
    cd study/half_loop && python3 run.py final --benches loop,step

The Makefile sets PDK=ihp-sg13g2 and one ngspice thread, and run.py runs at most three decks at
once. Every run gets its own folder under build/study/half_loop/CASE/RUN with a copy of the kit's
.spiceinit, the decks and case.sp, and the table of all cases is written to
build/study/half_loop/summary.md. The full set takes about 5 minutes. run.py returns a failure
when a run breaks or a figure cannot be read, and when a case given with --require misses a limit.
