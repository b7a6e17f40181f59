Design review
=============

Each row is one finding of the design review of the architecture. The last column names the
test or run that covers the finding and the build step at which it lands. A row whose cover is
not built yet has a matching ``build:`` row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Matched load and comparator mirrors outside the choppers need about 6/40 um per device for
       a 0.33 mV trip-point sigma. Their poles at 0.3 uA fall to 100 to 600 kHz, and the
       turn-off delay comes to about 1 us, past the 0.6 us at which the far end overshoots by
       30 mV.
     - high
     - Gain inside the choppers: each pair drives diode loads with a cross-coupled pair of ratio
       k near 0.8, and only small comparator copies remain outside.
     - Load-gain hand calculation (step 2); turn-off delay on a schematic step (step 3);
       settling, overshoot and phase_margin rows (steps 3 to 5).
   * - R2
     - Flip and turn-off of the first sized chain: gate current reaches 0.15 uA only after
       0.27 us, mirror nodes collapse during a long slew, and turn-off after a return to balance
       takes 2.5 us.
     - high
     - A floor current in every mirror diode, output devices as small as the settling row allows,
       compensation sized for turn-off, and a predicted turn-off delay; adaptive bias if needed.
     - Engine turn-off prediction against a schematic transient (step 3); overshoot and
       oscillation rows.
   * - R3
     - At 3.2 V the NMOS-input half works alone with its sources near 2.2 V, and strong-inversion
       PMOS loads leave the pair 6 to 70 mV of drain-source voltage. Gain falls from 27 /V to
       1.2 /V and the dead zone grows to 27 mV at fs_cold.
     - high
     - Loads at low Vsg inside the choppers, at least 0.15 V of drain-source voltage on each
       working pair at 0.1 V and 3.2 V at every corner, PMOS or transmission-gate switches in the
       NMOS half.
     - Deadzone bench at 0.1, 1.65 and 3.2 V at every corner (steps 3 and 4); error_corners row.
   * - R4
     - The CI budget counted one configuration, and faults on sampled rows re-run 40 samples:
       85 to 98 minutes of wall time on 2 cores.
     - high
     - A budget line per configuration, faults pointed at rows without samples, per-bench budgets
       measured at step 3, short forms cut by line and hold time only.
     - Bench timing table (step 3); CI wall time of every landing. The step 0 signoff run of both
       configurations takes about 30 s on 8 cores.
   * - R5
     - At 3 uA the compact specification left 0.17 uA a branch, and its matched mirrors gave a
       time constant near 5 us against a 2 us row.
     - high
     - The architecture of R1 removes the large mirrors. The engine predicts the compact
       specification before any compact layout; a row out of reach after three recorded attempts
       stays listed with its best figure.
     - Step 2 prediction; signoff run of column_buffer_compact (step 7).
   * - R6
     - With m = 0.967 and a strong-inversion PMOS copy the output gate sits 0.5 to 0.6 V from its
       rail at balance, and the output devices carry 5 to 12.5 uA.
     - medium
     - Copies in moderate inversion and m near 0.8, output current at balance under 50 nA at
       sf_hot, added to the predicted quiescent current.
     - quiescent_current row at ss_hot and sf_hot (steps 4 and 5).
   * - R7
     - 2 x 1.2 mV of dead zone against 5 sqrt(2) x 0.33 mV with the drain-voltage offset of the
       copies and the cold corner counted leaves 3.3 to 3.9 sigma, so some columns of a chip run
       in class A.
     - medium
     - m near 0.8 for a 20 % current margin; the engine counts the drain-voltage offset and checks
       5 sigma at ff_cold.
     - ``make mc`` with the dead-zone closure check at ff_cold (step 4); quiescent_current_mismatch
       row.
   * - R8
     - Pairs sized for 10 mV of raw offset at 3 sigma: with the chop phase fixed about 2 % of
       columns never settle within 10 mV.
     - medium
     - Pairs sized for 4 mV at 3 sigma (first cut in doc/input_pairs.md: 3.90 mV and 3.97 mV);
       the step bench under mismatch in ``make mc``.
     - tests/schematic.test for the first-cut areas (step 0); ``make mc`` and the offset
       prediction check (steps 4 and 7).
   * - R9
     - An output PMOS cut tenfold from 10 um still settles in 2.0 to 2.5 us, so the fault would
       rest on unmodelled delay.
     - medium
     - Output devices sized by the rail-pull model as small as the row allows; the engine
       predicts the faulted figure, and a fault that is not caught is listed as a miss.
     - Fault entry on spec:settling (step 7).
   * - R10
     - Tables at VSB = 0 put the NMOS pair's Vgs at 0.53 V against 1.01 V in the cell at 3.2 V,
       and three VDS points cannot resolve a pair at 35 to 200 mV.
     - medium
     - VSB of 0, 0.7, 1.4 and 2.2 V, a dense VDS grid below 0.3 V, and a body-biased point against a
       direct operating point.
     - The spot points of tests/tables.test: the NMOS source 2.2 V above its bulk and the PMOS
       source 0.7 V below its bulk, between two gate steps, against ngspice (step 1, built). A plane at VSB = 2.5 V was added,
       because the NMOS pair at 3.2 V sits at 2.23 V at sf_hot.
   * - R11
     - A hold started from the operating point has both output devices off, so ripple reads zero
       even for a buffer that limit-cycles after every step.
     - medium
     - Every hold is entered by a full-range step and by a 20 mV step, with 0 and plus or minus
       1 uA of load.
     - Hold bench, and a test case with the compensation removed that must read more than 1 mV
       (step 3).
   * - R12
     - The only measured offset was the largest half difference over five levels, whose spread is
       0.48 to 0.71 of a pair's sigma, so a correct engine fails a 1.5x check on most seeds.
     - medium
     - The chop bench prints the signed raw offset of each pair, offset_low_mv and offset_high_mv,
       and the check compares their 40-sample spread with the engine.
     - Prediction check (step 7).
   * - R13
     - With a capacitive load and n chosen on its own, m = 1 only moves one trip point, and the
       supply current barely changes.
     - medium
     - The engine derives n = 1/m, so the fault closes both trip points and the drain-voltage
       offset turns both output devices on.
     - Fault entry on spec:quiescent_current (step 7).

Second review
-------------

The second review worked cases from the plan and the specification by reading. Each row says
whether the case held and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Status
     - Rule
     - Covered by
   * - C1
     - The cross-coupled load puts a pole of (1 - k) gm over the line capacitance into the loop,
       and with comparator copies of 40 um2 at K = 1 the loop cannot reach 45 degrees of phase
       margin with a 1 uA load.
     - held in simulation at tt; open and listed
     - The first cut with the kit models gives -36 to -44 degrees and oscillates (line pole 0.41 to
       0.48 MHz, crossing at 3.4 to 5.1 MHz). A series RC on each gate node with k = 0.2 passes loop
       (52 degrees), hold (0.08 mV) and step (2.06 us, 21.5 mV) together, but its dead zone of 8 to
       11 mV breaks the error row. The engine must predict the line pole and check loop, hold and
       step together with the error budget before it writes a sizing.
     - study/half_loop (``make -C study/half_loop``); build:loop_structure in signoff/pending.
   * - C2
     - The crossing study ran only the shortest bench (loop), which misses a dead zone that closes
       at fast and hot (supply current) and slow settling at slow and cold. Its 3.135 V run also
       asked for a 3.2 V level, above the supply, which no design can reach.
     - held by reading; the study is not built yet
     - Every crossing runs the step, quiescent, chop and loop benches. In the 3.135 V run only, the
       top level is vdd - 0.1 V (3.035 V); runs at 3.3 V keep 3.2 V.
     - build:crossings in signoff/pending, which carries the rule.

Review of the loop-structure change
-----------------------------------

The third review read the changed plan, its loop-structure table and the raw outputs of the runs
behind it. The structure study (build step 2a) in ``study/half_loop`` is the cover of every row.
Its corners, design cases, mismatch runs and both fallbacks of the plan are built. No point meets
the structure table in full, so build:loop_structure stays in signoff/pending with the best
figures, and the project document Loop structure gives the point and the rules that the engine
starts from.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L1
     - The starting point (k = 0.5, m = 0.85) has copies of 13 to 18 um2 and a copy current sigma
       near 5%. Divided by g = 3 and a pair gm/ID of 25 /V, a trip point moves by 2 mV at 3 sigma,
       and the closure margin of 15% is only 3 sigma.
     - high
     - The error budget divides by the chosen g. Each side's trip point is bounded at mean plus
       3 sigma over 40 samples at tt, ss_hot and ff_cold, and the closure margin at 5 sigma.
     - Mismatch runs of the structure study (``make -C study/half_loop mismatch``, with the
       statistics, the missing-sample and worst-side cases in test_mismatch.py and the hand
       estimate of ``make hand``); error row with 40 samples (step 4).
   * - L2
     - The worst side of the starting point is 1.97 mV, not the full width halved, and the centre
       of the window moves with the level.
     - high
     - Every trip point is reported per side and level, bounded at 1.8 mV at every corner.
     - Dead-zone runs of the structure study at five corners and two design cases
       (``make -C study/half_loop corners``), with the worst-side pick in test_run.py; deadzone
       bench (step 3).
   * - L3
     - A 20 mV step ends at the far side of the window: 2.04 mV below the input at 0.1 V for the
       starting point.
     - high
     - The far-end error after 20 mV and full-range steps from both sides is bounded at 1.8 mV,
       and the chop bench approaches every level in these four ways.
     - Holds of the structure study entered from both sides (far_error_mv, test_run.py); chop
       bench (step 3); error rows.
   * - L4
     - The least phase margin lies outside the five corners: fast devices at -40 C with rhigh at
       wcs, and the compact ladder.
     - high
     - Both are design cases of the structure study and of the engine, and rows of the crossing
       study.
     - Design cases ff_cold_rwcs and compact_tt of the structure study (corner handling in
       test_run.py); crossing study (build:crossings); compact phase_margin row.
   * - L5
     - Every point of the plan's table uses a 12/0.5 um output PMOS, and a tenfold cut settles
       within 3 us, so the width fault would not fail settling.
     - medium
     - The study sweeps the output width down to the rail-pull size and reports the settling of
       each candidate with the PMOS cut tenfold. The design is not made weaker for the fault.
     - Output-width map and the cut bench of the structure study; fault entry on spec:settling
       (step 7, build:fault:pmos_width).

Review of the two-stage preamp
------------------------------

The fourth review read the change of the loop structure to the two-stage preamp against the
requirements, the prototype's decks and their results. The structure study in ``study/half_loop``
covers rows S1 to S5, at the five corners, the two design cases and under mismatch, with the
targets named below. No point meets the structure table in full with kit elements only, so
build:loop_structure stays in signoff/pending with the chosen point, its figures and the attempts
of every move.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - After a full-range step both output devices of the prototype conduct together, the driving
       device never turns off, and each edge passes 29.6 to 50.6 pC through both (``make
       prototype``).
     - high
     - A gate return from the rectifier currents, with a boost held while either device conducts.
       Each of the three attempts turns off within 0.55 us and passes at most 10.5 pC at every
       condition of the main ladder (``make return``). On the held clamps the same return leaves a
       slow swing in the holds without load, and the best point turns off in 0.655 us at fs_cold.
     - turnoff_us and through_pc of the structure study at seven conditions (``make return``,
       ``make joined``), with the edge, device and garbled-record cases in test_run.py and
       test_two_stage.py and the through charge against the supply charge at tt in the study's
       README; build:loop_structure.
   * - S2
     - The prototype's replica clamps leave the device window negative at every condition and
       0.72 to 3.55 uA in an output device at the end of a hold.
     - high
     - Replicas held at the output device's largest drain voltage with one reference for the
       buffer, in three attempts (``make clamp``). The window is positive at every condition with
       each side within 1.8 mV from the second attempt on, and each device carries at most 41 nA
       at balance (under 20 nA with the first and third attempts). With the gate return the best point still carries 50.6 to 89.8 nA at the end of a
       hold at tt, ss_hot and sf_hot, because its gates rest closer to conduction to damp the swing
       of S1.
     - The device window, the gate rest (rest.py) and ioff_na at seven conditions, with the
       worst-side, worst-device and just-past cases in test_two_stage.py; ioff_na of every mismatch
       sample (``make chop_1_mismatch``: 82.5 to 125 nA, ``make ratio_1_mismatch``: 50.8 to 83.1
       nA, and ``make balance_1`` with the gates resting further), with its cases in test_mismatch.py; build:loop_structure.
   * - S3
     - The copies cannot meet the closure margin and the mismatch share of the error budget with
       the first moves.
     - high
     - Confirmed on the two-stage preamp. Over 40 samples at tt, ss_hot and ff_cold the point of
       fewest misses reaches 2.29 to 3.74 mV on a side and a closure margin of 1.75 to 3.45 (``make
       two_stage_mismatch``). The output chopper at the copy gates takes the diode devices between
       the choppers and brings this to 1.96 to 3.3 mV and 2.06 to 3.79 (``make chop_1_mismatch``),
       with the misses at 3.2 V, where G is 97 /V against 143 /V at 0.1 V. More window gain, one set
       of copies and larger copies each cost the phase margin (``make gain_1`` to ``gain_3``,
       ``shared_1`` to ``shared_3``, ``copies_1`` and ``copies_2``, with their 20-sample screens).
       A lower m (0.8) lifts the closure margin to 3.71 to 7.1 and widens the sides to 2.39 to
       4.23 mV (``make ratio_1_mismatch``), and that point is the chosen one of the Loop structure
       document.
       The hand estimate of each side agrees with the samples of the chosen point within 0.85 to
       1.12 (``make hand_two_stage``), and the engine checks the feasibility of the copies before it sizes them.
     - ``make two_stage_mismatch``, ``make chop_1_mismatch``, ``make ratio_1_mismatch``, ``make
       hand_two_stage`` and the screens of the moves, with the just-past, both-order, missing-sample and short-run cases in
       test_mismatch.py and test_hand2.py; build:loop_structure.
   * - S4
     - Where a half fades, a second pair with a fixed tail dilutes the window gain of the other.
     - medium
     - The second-pair tail as copies of the first pair's line loads, and a dead-zone run at one
       level in each band where a half fades, found per condition (fade.sp). On the prototype's clamps
       the tails of the prototype's line loads latch with both output devices on at one or more
       cold conditions. With wider NMOS-input line loads a tail of 1/3 (5 um loads) and a tail of
       0.25 (3.5 um loads) stay stable and draw 4.4 to 5.9 and 6.1 to 7.3 uA (``make
       headroom``). On the third joined attempt the tail costs 4.2 to 7.7 degrees at tt and the
       hot corners (``make joined``), so the best point keeps the fixed tail. The fade levels are run on every point,
       and under mismatch the side statistics include them.
     - Device-window sides at the fade levels of the structure study, with the fade-level cases in
       test_two_stage.py; build:loop_structure.
   * - S5
     - The raw offset of a half is about 1.5 times that of its pair, because the line loads and
       the second pair add to it.
     - medium
     - The engine predicts the offset of each whole half. Over 40 samples at tt with only pair 1,
       the line loads and the second pair drawn with mismatch, the PMOS-input half has 1.59 mV of
       sigma at 0.1 V against 1.89 mV by hand, and the NMOS-input half 1.47 mV at 3.2 V against
       1.46 mV (``make raw``).
     - ``make raw``, with the agreement and garbled-record cases in test_hand2.py; the engine's
       offset prediction (step 2b, build:engine) against the chop bench (step 7).

Review of the split output stage
--------------------------------

The fifth review read the architecture after the output stage was split into a small stage that
drives fb and a big stage that drives out, with R_c from fb to out. The structure study in
``study/half_loop`` draws the split stage, the input chopper and the loop bench on the fb wire, and
runs the named points of the split and three attempts at each of their misses at the five corners
and both design cases. The chosen split point, holds_2, takes R_c as a tracking pair and was run
under mismatch. No split point meets the structure table, so build:loop_structure stays in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - At N = 10 the small NMOS is 0.32 um wide, and the mismatch of the two stages' currents
       moves R_s by 40 to 50 % at one sigma.
     - high
     - The small stage is one finger of each output device's finger width and length (split = N,
       with N of 2 to 4 to start). Drawn so, the loop bench reads R_s within 1 % of R_c / (N + 1)
       on the N = 10 points (3.97 to 4 kOhm for 4 kOhm), where a big stage in one finger reads
       2.4 to 5.91 kOhm without mismatch (``make split_1``, ``make split_onefinger``). On the
       chosen split point at N = 3 the hand sigma of R_s is 17 to 25 % where the NMOS conducts and
       5 to 8 % where the PMOS does, and 0.43 to 0.81 of the samples' spread (``make hand_split``).
       Under mismatch the margin holds at tt and ss_hot (49.1 and 53.2 degrees in the worst sample)
       and falls to 15.4 and 16.8 degrees at ff_cold and ff_cold_rwcs, a collapse that the hand R_s
       does not explain (``make split_mismatch``).
     - rs_kohm and drop_mv of every loop run, with the share cases in test_split.py; ``make
       split_mismatch`` and ``make hand_split`` with the cases of test_hand_split.py,
       build:loop_structure.
   * - P2
     - During a full-range step fb leads out by the small stage's current times R_s, so R_s paces
       the whole approach to the target.
     - high
     - The small stage's current is limited by a series device whose reference is a copy of the
       bias (ilimit). At N = 3 with a 2 uA limit the point settles in 2.3 to 2.62 us at the six
       conditions of the main ladder with R_c ideal, and in 2.3 to 2.63 and 2.45 to 2.62 us with
       R_c in rhigh and in rppd (``make split_4`` to ``split_6``), against 2.54 to 2.92 us on the
       N = 10 points without a limit. The tracking pair of the chosen split point conducts in
       proportion to the output current, and with the 2 uA limit that point settles in 2.09 to
       2.37 us at the six conditions (``make holds_2``). Without the limiter the tracking
       pair alone settles in 3.05 to 3.17 us, and with limits of 1 and 4 uA in up to 3.63 and
       2.53 us (``make settling_1`` to ``settling_3``).
     - settle_us of ``make split`` and of the settling attempts at seven conditions; the engine's
       settling model (step 2b part 2), build:engine.
   * - P3
     - A net rest current of 50 nA drifts the ladder by 2 mV over the 2 us of ripple_mv, and the
       small stage's share drops across R_c.
     - high
     - The holds judge the net current of both stages into the line (inet_na, 25 nA, 12.5 nA on
       the compact ladder) and the drop across R_c (rc_mv, 0.1 mV) at the end of every hold
       without load. Every fixed-R_c split point misses both at two to six conditions (up to
       -91.7 nA and -0.489 mV), and its holds ripple by 0.73 to 4.9 mV, with 0 to 9.2 degrees of
       margin at a 30 nA load. The tracking pair of the chosen split point keeps 44.2 to 56.7
       degrees at 30 nA and the net current within 22.7 nA, and its holds ripple by 0.47 to 1.6 mV,
       but its 200 kOhm at rest takes the drop across R_c to 0.46 to 0.82 mV (``make holds_2``).
     - inet_na, rc_mv and the loop bench at 30 nA (fbslow), with the just-past, both-sense and
       both-order cases in test_split.py; ``make holds_1`` to ``holds_3``, build:loop_structure.
   * - P4
     - A voltage alone injected on the fb wire reads the margin high, and the deadzone bench reads
       the window at out instead of fb.
     - medium
     - fbloop.sp injects voltage and current on the wire from fb to both halves, in both chop
       phases with the input chopper drawn. On the chosen point without the split it agrees with
       the bench at out to 1e-7 degrees at the six conditions of the main ladder (``make
       loop_check``). The device window is referred to fb by the drop across R_c at each edge.
       The same bench with a 30 nA load (fbslow) reads the loop near rest on every attempt of
       ``make split_attempts``, where the fixed-R_c points keep 0 to 9.2 degrees.
     - ``make loop_check``, with the one-point comparison of both benches, the phase-order and
       referred-window cases in test_split.py; the loop bench at step 3, build:benches.
   * - P5
     - A small stage derived from a PMOS cut tenfold falls below the kit's least width.
     - medium
     - The cut bench narrows the big PMOS's fingers alone and keeps the small stage and R_c. At
       N = 3 with a fixed R_c the cut point settles in 2.87 to 2.98 us at two or three conditions
       (``make split_4`` to ``split_6``). With the tracking pair of the chosen split point it never
       settles at any condition (``make holds_2``), so the width fault would fail the settling
       row.
     - cut_settle_us of ``make split``; the fault at step 7, build:fault:pmos_width.
