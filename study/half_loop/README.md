# Loop of the class-B buffer

This study simulates the loop of column_buffer with the IHP SG13G2 kit models (sg13_hv_nmos,
sg13_hv_pmos, cap_cmim, rhigh and rppd). The buffer is the class-B buffer of Driver Circuits Design
for TFT-LCD Display, section 3.3. A preamp of two halves compares the input with the output, two
current-mirror comparators turn its currents into the gate voltages of the output PMOS and NMOS, and
the mirror ratio m holds both gates off at balance. The choppers are left out, so the chop phase is
fixed.

The preamp under study is the two-stage preamp of the architecture, sections The buffer and Loop
structure. In each half the input pair works into two diode line loads in strong inversion, and a
second pair in weak inversion steers its tail between two diode nodes, on which the comparator
copies hang. Two rectifiers feed the positive part of the difference of the second pair's branch
currents back into its tail, each gate node carries a Miller capacitor and a nulling resistor to
out, and replica clamps hold each gate short of its output device's threshold. The bias source
models the generator of the architecture. The benches judge the preamp against the structure table
of the architecture, section Loop structure, against the headroom rule of section Headroom at the
ends of the range, and against the quiescent-current budget of section Budgets. The window follows
section Dead zone and error, and is read from the currents of the two output devices.

No point of the two-stage preamp meets the structure table at every condition and under mismatch
with kit elements only. Section Runs of the two-stage preamp gives the prototype, the attempts at
each finding and the best point with its misses, and section Mismatch of the two-stage preamp its
mismatch samples, the moves of the architecture in their order, the raw offset of each half and the
hand estimate of each side.

The gate-RC family of the first plan (a cross-coupled load with a series RC from each gate node to
its rail, its second-stage fallback and its turn-off aid) is closed. Its cells and make targets stay
in the study, and section The gate-RC family (closed) condenses its results. Its targets were not
run again after the two-stage preamp was added. The parameters cut and wleast and the Gear
integration leave its decks as they were, because in its buffer only the output PMOS is drawn wp
wide.

## Circuit

cell.sp builds the two-stage preamp in the subcircuit buffer when form = 2. The buffer contains the
PMOS-input half (ptwo), the NMOS-input half (ntwo), the clamps (clamps or heldclamps), the gate
return (gatereturn and holdsense), the output stage (outstage), and the Miller branches. The ladder
is a bench element. Widths are the total width over all fingers, as the kit's w parameter counts
them. The sizes below are those of the case prototype.

### PMOS-input half

| Device | Type | W / L (um) | Function |
|---|---|---|---|
| xtail | sg13_hv_pmos | 6 / 4, 3 fingers | first-pair tail from bias, three times the bias current |
| xin, xfb | sg13_hv_pmos | 24 / 1, 4 fingers | first pair, gates at in and fb, drains on the lines la and lb, bulk at vdd |
| xloada, xloadb | sg13_hv_nmos | 0.5 / 10 | diode line loads on la and lb |
| xsa, xsb | sg13_hv_nmos | 4 / 1 | second pair, gates on la and lb, drains on the diode nodes da and db, sources on t2 |
| xtail2 | sg13_hv_nmos | 1 / 4 | base tail of the second pair, a copy of nref (tail2 = 0) |
| xtail2a, xtail2b | sg13_hv_nmos | tail2 x 0.5 / 10 | copies of la and lb as the second-pair tail (tail2 > 0) |
| xref, xrefd | sg13_hv_pmos, sg13_hv_nmos | 2 / 4, 1 / 4 | copy of the bias into the NMOS reference diode nref (share = 0) |
| xda, xdb | sg13_hv_pmos | 0.8 / 5 | diodes da and db |
| xupp, xupn | sg13_hv_pmos | 0.8 / 5 | copies of da, pull-ups of gp and gn |
| xlink | sg13_hv_pmos | 0.8 / 5 | copy of db into dn |
| xdn | sg13_hv_nmos | 0.4 / 10 | diode dn |
| xdownp | sg13_hv_nmos | 0.34 / 10 | copy of dn at m, pull-down of gp |
| xdownn | sg13_hv_nmos | 0.47 / 10 | copy of dn at 1/m, pull-down of gn |
| ximage, xdna | sg13_hv_pmos, sg13_hv_nmos | 0.8 / 5, 0.4 / 10 | copy of da into the diode dna |
| xr1p, xr1n | sg13_hv_pmos, sg13_hv_nmos | 0.4 / 5, 0.2 / 10 | copy of da against a copy of dn |
| xu1 | sg13_hv_nmos | 0.4 / 10 | diode u1, which carries the excess of da over db (out above in) |
| xr2p, xr2n | sg13_hv_pmos, sg13_hv_nmos | 0.4 / 5, 0.2 / 10 | copy of db against a copy of dna |
| xu2 | sg13_hv_nmos | 0.4 / 10 | diode u2, which carries the excess of db over da |
| xboost1, xboost2 | sg13_hv_nmos | 0.48 / 10 | copies of u1 and u2 into t2, the adaptive part of the second-pair tail |
| xrup | sg13_hv_nmos | 0.1 / 2.5 | copy of u1 drawn from rup (ret > 0) |
| xcopyu2, xdiodeu2 | sg13_hv_nmos, sg13_hv_pmos | 0.1 / 2.5, 0.4 / 2.5 | copy of u2 into the diode ru2 (ret > 0) |
| xrdn | sg13_hv_pmos | 0.4 / 2.5 | copy of ru2 into rdn (ret > 0) |
| xholdp, xholdn | sg13_hv_nmos | 4 / 1 | switches from t2 to hold, gated by psense and nsensen (ret = 2) |
| xhold | sg13_hv_nmos | 0.5 / 1 | held boost of rethold times the bias, a copy of nref (ret = 2) |

The first pair, the line loads and the second pair have mm_ok = 0, because in the buffer they lie
between the choppers, which cancel their offset. The other devices keep the kit's mismatch.

Several of these devices are narrower than the 0.3 um least width of the kit's sg13_hv devices
(nmosHV_minW and pmosHV_minW): the rectifier copies xr1n and xr2n (0.2 um), xrup and xcopyu2 (0.1 um)
of ptwo, xdiodeu2 and xrup (0.2 um) of ntwo, xsensen of holdsense (0.16 um) and xsink and xsource of
clamps (0.1 and 0.2 um). With wleast = 0.3 um the rectifier copies and the return copies below that
width take the width and length of the diode they copy (the rectifier copy then 0.4 / 20), and the
hold-sense replica takes 0.3 um at the length of the output device, with its level current scaled by
the same width. The later points set rect = 0.75, so that the rectifier copies are 0.6 / 5 against
0.3 / 10 and need no change. test_two_stage.py expands the netlist of the best point and of the
prototype with ngspice and lists every device narrower than 0.3 um, and it expects none in the best
point.

The NMOS-input half is the mirror image of ptwo, with each device type swapped. Its sizes are a tail
of 3 / 4 with 3 fingers on nref, a pair of 28 / 2 with 4 fingers (bulk at vss), line loads of
2.5 / 10 and a second pair of 8 / 1. Its base tail xtail2 is a 2 / 4 sg13_hv_pmos copy of bias. Its
diode nodes da and db, the copies of da that pull gn and gp down, the link xlink and the image
ximage are sg13_hv_nmos of 0.4 / 10, and the rectifier copies xr1n and xr2n 0.2 / 10. The link diode
dp, the image diode dpa, the diodes u1 and u2 and the rectifier copies xr1p and xr2p are
sg13_hv_pmos of 0.8 / 5 (0.4 / 5 for the rectifier copies), with xupn at m (0.68 / 5) to gn and xupp
at 1/m (0.94 / 5) to gp. The boost devices are sg13_hv_pmos of 0.96 / 5. Here u2 carries the excess
for out above in and feeds rup, and u1 feeds rdn, through copies of half the copy size (sg13_hv_pmos
0.4 / 2.5, sg13_hv_nmos 0.2 / 5). The held boost uses sg13_hv_pmos switches of 8 / 1, gated by
psensep and nsense, and an xhold of 1 / 1 on bias.

### Clamps

With clamp = 1 the subcircuit clamps holds each gate short of its output device's threshold at
balance. The replicas are diode-connected and see their gate-source voltage as drain voltage.

| Device | Type | W / L (um) | Function |
|---|---|---|---|
| xref, xrefd | sg13_hv_pmos, sg13_hv_nmos | 2 / 4, 1 / 4 | reference nref (share = 0) |
| xsink | sg13_hv_nmos | 0.1 / 4 | 20 nA sink from nref |
| xsource | sg13_hv_pmos | 0.2 / 4 | 20 nA source from bias |
| xrepp | sg13_hv_pmos | 8 / 0.5 (wp / lo) | diode replica of the output PMOS from vdd (rp) |
| xshiftp | sg13_hv_pmos | 4 / 0.5 | diode below rp, bulk at its source, sunk by xsink, gives refp |
| xclampp | sg13_hv_pmos | 1 / 0.5 | clamp with source and bulk at gp, gate at refp, drain at vss |
| xrepn | sg13_hv_nmos | 3.2 / 0.5 (wn / lo) | diode replica of the output NMOS from vss (rn) |
| xshiftn | sg13_hv_nmos | 2 / 0.5 | diode above rn, fed by xsource, gives refn |
| xclampn | sg13_hv_nmos | 0.5 / 0.5 | clamp with source at gn, gate at refn, drain at vdd |

With clamp = 2 the subcircuit heldclamps holds each replica at the largest drain voltage of its
output device. The PMOS replica xrepp (sg13_hv_pmos, wp/4 by lo, 2 / 0.5 at wp = 8 um) has its gate
on rp and its drain on the NMOS diode yp (1 / 4) near vss. Its current is mirrored by xturnp into
the PMOS diode tp (1 / 4 each) and pushed back into rp twice over by xpushp (2 / 4). The level shift
xshiftp (sg13_hv_pmos, shiftp x 1 um by 2 um, bulk at its source rp) carries the 20 nA that xsinkp
(sg13_hv_nmos 0.5 / 20 on nref) draws from refp, so the replica settles at half that current. The
clamp xclampp (sg13_hv_pmos 1 / 2, source and bulk at gp, drain at vss) keeps gp from rising past
the level that refp sets. A cap_cmim of 13 by 13 um (about 0.25 pF) on rp keeps the replica loop
stable, because without it the loop oscillates. With tilt = 1 a second sink (xtiltp, sg13_hv_nmos
1 / 1 with its gate at in, and xsinktp, 0.5 / 20) doubles the PMOS shift current once the input
passes about 0.5 V, where the NMOS-input half adds its excess to gp. The NMOS side is the mirror
image, with the replica xrepn at wn/2 (1.6 / 0.5), xpulln of 2 / 4, xshiftn of shiftn x 1 um by
2 um, the source xsourcen (sg13_hv_pmos 1 / 20 on bias), the clamp xclampn (sg13_hv_nmos 1 / 2) on
gn and a cap_cmim of 13 by 13 um on rn.

### Gate return

With ret > 0 the subcircuit gatereturn takes the rectifier currents of both halves on rup and rdn.
On rup, xlevelup (sg13_hv_pmos, retlevel x 2 um by 4 um on bias) supplies retlevel times the bias,
and the rest flows through the diode xdiodeup (sg13_hv_pmos 1 / 1), whose copy xreturnp
(sg13_hv_pmos, retcopy x 1 um by 1 um) pulls gp up. On rdn, xleveldn (sg13_hv_nmos, retlevel x 1 um
by 4 um on nref), the diode xdiodedn (sg13_hv_nmos 0.5 / 1) and the copy xreturnn (sg13_hv_nmos,
retcopy x 0.5 um by 1 um) pull gn down. At the default retlevel and retcopy the level and return
devices are xlevelup 0.7 / 4, xreturnp 4 / 1, xleveldn 0.35 / 4 and xreturnn 2 / 1. A gate is
brought back to rest while the boost that turns its device off is on.

With ret = 2 the subcircuit holdsense adds the held boost. A replica of each output device at a
twentieth of its width (xsensep, sg13_hv_pmos 0.4 / 0.5 on gp, and xsensen, sg13_hv_nmos 0.16 / 0.5
on gn) is offset by retsense/20, which xlevelp (sg13_hv_nmos 2.5 / 4 on nref) and xleveln
(sg13_hv_pmos 5 / 4 on bias) take away. The rest flows into the diodes psense (sg13_hv_nmos 1 / 1)
and nsense (sg13_hv_pmos 2 / 1), and the copies xcopyp and xcopyn mirror it into the diodes psensep
(sg13_hv_pmos 2 / 1) and nsensen (sg13_hv_nmos 1 / 1). While an output device carries more than
about retsense, the switches xholdp and xholdn of each half add up to rethold times the bias to its
second-pair tail.

### Output chopper, third stage and shared copies

Three options of the cell serve the moves under mismatch (section Mismatch of the two-stage preamp).
All three are off in every case before that section.

With gatechop = 1 each half draws the output chopper at the gates of its copies. The copies of da
(xupp and xupn or xdownn and xdownp, ximage, and the first rectifier copy) take their gates from the
line ca, and the link and the second rectifier copy from the line cb. Four transmission gates of
0.5 / 0.5 um devices (xs1n to xs4p) connect ca to da and cb to db in phase 0, and ca to db and cb to
da in phase 1. The diode devices xda and xdb then lie between the choppers and are drawn with
mm_ok = 0. The buffer holds chop and chopb at the rails by two sources set by phase, and the input
chopper is not drawn, so only phase 0 closes the loop with the right sense. With gatechop = 0 both
lines are tied to the diode nodes by 0 V sources, which leaves the earlier cases unchanged.

With stages = 3 the second pair drives a pair of diode loads in strong inversion (xmloada and
xmloadb, wmp or wmn by lm, with its own tail xtailm of tailm times the bias), and a third pair in
weak inversion (xta and xtb, w3p or w3n by l2) steers the adaptive tail t2 between the diode nodes.
The middle loads and the third pair lie between the choppers.

With onecopy = 1 the NMOS-input half is nshared. Its second pair is NMOS (w2n by l2), with its gates
on its own lines and its drains on da and db of the PMOS-input half. Its tail xtail2 is a 1 / 4 um
copy of the diode tc, which takes two PMOS copies of the line loads (tail2 times wln by ll), so the
tail follows the first pair's current. Its boost copies take the rectifier diodes u1 and u2 of the
PMOS-input half, and its held boost is drawn as in ptwo. The PMOS-input half's copies, rectifiers and
gate return serve both halves. tail2 > 0 makes the PMOS-input half's tail a copy of its lines as well.

### Output stage, Miller branches and ladder

outstage holds the output devices, sg13_hv_pmos xoutp of wp / lo (8 / 0.5) and sg13_hv_nmos xoutn of
wn / lo (3.2 / 0.5), with their drains on drv. A 0 V source in series with the source of each device
(vsensep, vsensen) reads its current.

In the subcircuit buffer, form = 2 adds the bias diode xbias (sg13_hv_pmos 2 / 4), which the bias
source sinks from. With share = 1 one reference (xref 2 / 4, xrefd 1 / 4) serves the whole buffer,
and with share = 2 it runs at half the bias current at the same density (xref 2 / 8, xrefd 1 / 8).
With share = 0 the halves and the clamps each add a reference branch on the common net nref.

Each gate node carries a nulling resistor in series with a Miller capacitor to drv. A 0 V source
(vmp, vmn) between each branch and drv reads the branch current for the zero bench. The kit
parameter selects the elements.

| kit | Nulling resistor (rmp, rmn) | Miller capacitor (cmp, cmn) |
|---|---|---|
| 0 | ideal resistor rm | ideal capacitor cm |
| 1 | rhigh, 0.5 um wide and 308 um per MOhm long (154 um at 0.5 MOhm) | cap_cmim, 14 um square per 0.296 pF (18.2 um square at 0.5 pF) |
| 2 | rppd, 0.5 um wide and 1964 um per MOhm long (982 um at 0.5 MOhm) | cap_cmim as for kit 1 |
| 3 | triode device, sg13_hv_pmos 0.5 / 6.6 on gp and sg13_hv_nmos 0.5 / 12.3 on gn at 0.5 MOhm, lengths scaled with rm | cap_cmim as for kit 1 |

With kit = 3 each triode device is gated by a replica diode that hangs from the gate node itself, so
that its overdrive holds while the gate swings. On gp the replica is an sg13_hv_pmos of 0.5 / 70
with its source at gp, sunk by an sg13_hv_nmos of 1 / 20 on nref, and an sg13_hv_pmos copy of 1 / 10
on bias (xreturnp) returns the replica's current into gp. On gn the replica is an sg13_hv_nmos of
0.5 / 100 fed by an sg13_hv_pmos of 1 / 10 on bias (xsourcen), and an sg13_hv_nmos of 1 / 20 on nref
(xreturnn) takes the current back out of gn.

The ladder is five equal sections of a series resistor rsec and a capacitor csec to ground, from the
near end out to the far end far. The corner table below gives its values.

### Parameters

run.py passes all parameters of BASE to each deck, and a case replaces some of them. The table gives
the parameters that the two-stage preamp uses, with their values in the case prototype (TWO_STAGE in
run.py over BASE).

| Parameter | Meaning | prototype |
|---|---|---|
| form | 2 selects the two-stage preamp (0 and 1 the gate-RC family) | 2 |
| wlp | width of the line loads of the PMOS-input half | 0.5 um |
| wln | width of the line loads of the NMOS-input half | 2.5 um |
| ll | length of the line loads in both halves, and of the tail2 copies | 10 um |
| w2p | width of the second pair of the PMOS-input half | 4 um |
| w2n | width of the second pair of the NMOS-input half | 8 um |
| l2 | length of both second pairs | 1 um |
| wcp, lcp | width and length of the PMOS copies, diodes and links, which scale the PMOS rectifier, boost and gate-return devices | 0.8 um, 5 um |
| wcn, lcn | the same for the NMOS devices | 0.4 um, 10 um |
| rect | size of the rectifier copies against the copies | 0.5 |
| boost | size of the adaptive-tail copies against the copies | 1.2 |
| tail2 | 0 for a second-pair tail from the reference, or the size of the two tail copies of the line loads against wl | 0 |
| share | 0 for a reference in each half and in the clamps, 1 for one reference in the buffer, 2 for one at half current | 0 |
| clamp | 0 for no clamps, 1 for clamps, 2 for heldclamps | 1 |
| lo | length of the output devices, of the devices of clamps, of the replicas of heldclamps and of the hold-sense replicas | 0.5 um |
| cm | Miller capacitor from each gate node to out | 0.5 pF |
| rm | nulling resistor in series with cm | 0.5 MOhm |
| kit | elements of the Miller branches (0 ideal, 1 rhigh, 2 rppd, 3 triode device, cap_cmim for 1 to 3) | 0 |
| shiftp, shiftn | width in um of the level-shift diodes of heldclamps (length 2 um) | 8, 8 |
| tilt | 1 doubles the PMOS shift current of heldclamps above about 0.5 V at the input | 0 |
| ret | 0 for no gate return, 1 for the rectifier return, 2 for the return with the held boost | 0 |
| retcopy | copy ratio of the gate return into gp and gn | 4 |
| rethold | held boost in multiples of the bias | 2 |
| retsense | output-device current above which the held boost acts | 10 uA |
| retlevel | rectifier current, in multiples of the bias, that the gate return subtracts before it acts | 0.35 |
| scaled | 1 scales the bias source with the condition (next section) | 1 |
| mr | ratio m of the comparator copies, m to gp and 1/m to gn in the PMOS-input half and the reverse in the NMOS-input half | 0.85 |
| wp, wn | widths of the output PMOS and NMOS, which also size the clamp replicas and the hold-sense replicas | 8 um, 3.2 um |
| cut | the output PMOS alone is drawn wp / cut wide (10 in the cut bench) | 1 |
| wleast | least device width of the rectifier, return and hold-sense copies, and of the tail2 copies of the PMOS-input half (0 keeps the drawn sizes) | 0 |
| base | width of the base tail xtail2 against its drawn 1 um (NMOS) or 2 um (PMOS), so the base current in multiples of the bias | 1 |
| stages | 2, or 3 for a third stage between the choppers (section Attempts of the moves) | 2 |
| tailm, wmp, wmn, lm, w3p, w3n | with stages = 3, the middle pair's tail in multiples of the bias, the widths of its diode loads in each half and their length, and the widths of the third pair in each half | 1, 0.5 um, 0.5 um, 10 um, 4 um, 8 um |
| gatechop | 1 draws the output chopper at the gates of the copies and of the link, so that xda and xdb lie between the choppers | 0 |
| phase | chop phase of gatechop, which holds chop and chopb at the rails | 0 |
| onecopy | 1 draws the NMOS-input half as nshared, without copies of its own | 0 |

## Bias model

The architecture takes the bias from a generator shared by the channels, whose current is
proportional to absolute temperature over an rppd resistance (the architecture, section The buffer).
The decks model it by an ideal source ibias that sinks 0.2 uA (BIAS_A in run.py) from the node bias.
In a case with scaled = 1, run.bias_current multiplies this current by the scale of the condition,
which is T / 300.15 K times the ratio of the typical rppd resistance at 27 C to the rppd resistance
at the condition's resistor section and temperature. run.py holds the scale of each corner in
CORNERS, and the column Bias scale of the corner table lists it. A name with the prefix compact_
takes the scale of its corner. The gate-RC cases have scaled = 0 and run the 0.2 uA source
unchanged.

test_two_stage.py checks the model in two ways. PlanTest calls run.bias_current and expects 0.26 uA
at sf_hot with scaled = 1, 0.2 uA at sf_hot with scaled = 0, and 0.2 uA at compact_tt with scaled =
1. BiasScaleTest runs ngspice on a small deck that holds 1 V across an rppd of 0.5 um by 200 um,
with the kit's .spiceinit, the section of cornerRES.lib and the temperature of the condition, and
takes the resistance from the current of the source at the operating point. The typical resistance
(res_typ at 27 C) must lie within 0.01 MOhm of 0.1 MOhm. For each of the six entries of CORNERS the
test then forms (temperature + 273.15) / 300.15 times the typical resistance over the resistance at
that entry, and the scale in CORNERS must agree with it within 1 percent. The MOS and capacitor
sections do not enter the test. It needs PDK_ROOT and fails without it.

## Benches

The decks of the two-stage preamp integrate by Gear (`.options method=gear` in case.sp), because the
default trapezoidal integration leaves the output PMOS with a false current of tens of nA for
microseconds after a gate edge, which the currents at the end of a hold read (73 nA reversed against
14.5 nA with Gear, in a hold at 3.2 V at tt). The gate-RC cases keep the default.

Every deck but probe.sp includes corner.sp, which run.py writes for the corner or design case of the
run (section Corners and design cases), and case.sp with the parameters of the case, and runs at
3.3 V. In the loop deck, Tv is the ratio of the voltages on the two sides of the probe source in the
run with voltage injection, and Ti the ratio of the currents on the two sides of the injection point
in the run with current injection, as in Middlebrook's general double injection.

| Deck | Method | Figures |
|---|---|---|
| loop.sp | ac analysis from 10 Hz to 1 GHz with a 0 V source between the output drains and out and a current source into the drains, run once with voltage injection and once with current injection, combined as T = (Tv Ti - 1) / (Tv + Ti + 2). Input at 0.1, 1.65 and 3.2 V, 1 uA sourced and sunk at out by an ideal source. | gain_db, ugf_mhz, pm_deg (least margin of all crossings), lags at the unity-gain frequency, and the operating point (out_v, gp_v, gn_v, isupply_ua) |
| probe.sp | the same probe on a loop of known gain | compared with the analytic gain by test_probe.py |
| nodes.sp | the feedback opened for ac only (1 MH from out to the pair gate, 1 F from that gate to ground), current injected into the conducting gate node, and differentially into the two load lines of the PMOS-input half, at 0.1 and 1.65 V | conductance at 10 Hz, capacitance at 1 MHz, pole G / (2 pi C) |
| tran.sp, hold | levels 0.1, 1.65 and 3.2 V entered at 1 us by a full-range step and by a 20 mV step, held 10 us. The 18 loaded holds enter 0.1 V from above and 1.65 and 3.2 V from below, with 0, +1 and -1 uA of load. Four more holds without load enter from the other side (1.65 V from 3.2 V, and 20 mV steps from 0.08, 1.67 and 3.22 V). | ripple_mv (peak-to-peak of out in the last 2 us, largest of all holds), far_error_mv (far end minus input at the end of each hold without load, largest magnitude), iq_ua (supply current averaged over the last 1 us, bias included), and at the end of each hold without load the gate voltages, the line voltages and the current of each output device (ioutp_ua, ioutn_ua) |
| tran.sp, quiescent | 0.8 and 2.5 V entered by a 20 mV step from below and by a full-range step (from 3.2 V and from 0.1 V), no load | iq_ua, which with the holds covers 0.1, 0.8, 1.65, 2.5 and 3.2 V after both kinds of step, and in the two-stage preamp the end-of-record figures of the holds |
| tran.sp, step | 0.1 V to 3.2 V at 1 us, back at 6 us, read at the far end | settle_us (slower edge, until the far end stays within 10 mV), overshoot_mv (larger edge), turnoff_us (slower edge, from out crossing the target until the driving output device carries less than 1% of its peak current), and in the two-stage preamp the through charge, the supply charge and the ring-down below |
| tran.sp, cut | the step with the output PMOS alone cut tenfold (cut = 10), the replicas keeping wp | cut_settle_us, cut_overshoot_mv |
| deadzone.sp | out held by a source at the level, in swept by 30 mV either side in 0.1 mV steps. In the two-stage preamp the sweep also runs at the two fade levels that fade.sp finds. | lower_mv and upper_mv (input offsets where the summed output current passes 100 nA), lower_device_mv and upper_device_mv (where the output NMOS falls below and the output PMOS rises above 100 nA), window_mv (their difference), and the gate rest below |
| fade.sp | out tied to in, in swept from 0.05 to 3.25 V in 5 mV steps, the drain current of the first-pair tail of each half read | level_v (the input at which a half's first-pair current has fallen to half its value at 1.65 V, above 1.65 V for the PMOS-input half and below it for the NMOS-input half), fade_start_v (the same at 0.9) |
| budget.sp | operating point at 0.1, 1.65 and 3.2 V with out held at the input by a source, no load. A first pass lists the expanded netlist, and a second pass writes the current of every MOS device with its drain, gate or source on vdd. | isupply_ua, one line a branch (BUDGET_LINES), vds_p_mv and vds_n_mv (least drain-source voltage in magnitude of each first pair), vds_mv (that of the working pair, the PMOS-input pair at 0.1 V and the NMOS-input pair at 3.2 V) |
| zero.sp | operating point and ac analysis from 1 kHz to 100 MHz at 0.1, 1.65 and 3.2 V with out held at the input, an ac current into both gate nodes, each Miller branch read as the gate voltage over the current of its 0 V source | gp_v, gn_v, and for each branch (p, n) r_mohm and c_pf (series resistance and capacitance read at 10 kHz), zero_khz (1 / (2 pi R C)), branch_khz (where the branch phase passes -45 degrees, parasitics included) |

The probe sources carry no DC, so the loop keeps its operating point. The lag of the lines is that
of v(la) - v(lb) over v(out), the lag of the gate is that of the conducting gate node over the
lines, and the ladder figure is the phase of the near-end impedance. The lines and gate lags are
read on the PMOS-input half at 0.1 V and 1.65 V. They do not add up to the loop phase, because the
paths of the two halves are not separated and the output device is not counted.

The default bench list of run.py is loop, nodes, hold, step and deadzone. The make targets of the
two-stage preamp run loop, hold, step, cut, deadzone and budget, `make kit` the same without budget,
and `make zero` the zero bench alone. No make target of the two-stage preamp runs nodes.sp. The
recovery bench (tran.sp, a full-range step held 40 us) and the decks pairs.sp, sigma.sp and
diodes.sp serve the gate-RC family.

The figures that the two-stage preamp adds are read as follows.

- Through charge (through_rise_pc, through_fall_pc and their larger, through_pc). The smaller of the
  two output-device currents, integrated from each edge of the step to the next edge or the end of
  the record.
- Supply charge (supply_rise_pc, supply_fall_pc). The supply charge over the same interval, less the
  charge that the ladder keeps (5 csec times the rise of the far end, on the rising edge only) and
  less the standing supply current averaged over the 0.5 us before the first edge. It counts each
  branch that draws more than at rest, the boosted tails included, and gives the through charge from
  the supply side for comparison.
- ioff_na. The larger output-device current at the end of the holds without load and of the
  quiescent runs, in nA.
- Device window. The sides lower_device_mv and upper_device_mv at 0.1, 1.65 and 3.2 V and at the two
  fade levels. window_mv is judged as the least width and side_mv as the largest side in magnitude
  over these five levels.
- Fade level. fade.sp runs in the folder of each dead-zone run at a fade level, at each condition,
  and the dead-zone sweep runs around level_v rounded to 0.1 mV.
- vds of the working first pair. vds_p_mv and vds_n_mv come from the node voltages of the tails and
  lines of both halves, and vds_mv is judged at 0.1 V and 3.2 V only, where one half works alone.
- Budget lines. Each device on vdd is assigned to a branch by its instance path (BRANCHES in
  run.py), and the lines are `bias input`, `references`, `first pairs`, `second pairs`, `copies,
  links and rectifiers`, `clamps and replicas`, `gate return` and `output devices`. The
  output-device line is the current of the output PMOS. The lines must add up to the supply current
  within 1% and 1 nA, or the run fails.
- Gate rest (gate_p_v, gate_p_100n_v, short_p_mv, rest_p_na, and the same for n). Read from the
  dead-zone sweep, so the output device sees the drain voltage of the level. gate_p_v is gp at zero
  offset, gate_p_100n_v the gate voltage at which the output PMOS passes 100 nA (interpolated on the
  logarithm of the current), short_p_mv how far the gate rests short of that voltage (positive when
  the device is off), and rest_p_na the device current at zero offset. rest.py collects these at the
  five levels from the record of a case and writes TABLE_rest.md.
- Ring-down (reengage, swing_mv, other_ua, each also per edge). Over the 1.5 us after out first
  reaches the target, the number of times the driving device comes back above 5 uA, the peak-to-peak
  swing of out, and the largest current of the other device. These figures are printed and kept in
  the record of the case, and are neither tabulated nor judged.
- Zero spread. zero.py reads zero_khz of both branches of prototype_rhigh, prototype_rppd and
  prototype_triode at the seven conditions and the three levels, and tabulates the zero at 1.65 V,
  the spread (largest over least), the drawn area of each resistor (with the replica devices for the
  triode), and the resistor of least spread whose area stays within that of one Miller capacitor.
  test_probe.py compares the zero of prototype_rppd at tt and 1.65 V with the kit's rppd sheet
  resistance and cap_cmim area capacitance, within 15 percent.

A run of two-stage cases alone writes four tables to build/study/half_loop/TABLE.md: the summary row
of each case and condition with its misses, the device-window sides at each level with the fade
levels, the first-pair headroom with the through and supply charges, and the budget lines with the
supply current at each level. In the second table the columns lower_0.1 to upper_3.2 hold the
device-window sides, where a gate-RC table holds the trip points of the summed current. A run that
mixes two-stage and gate-RC cases writes the gate-RC tables.

## Judged limits

The summary row of a two-stage case judges these figures. The misses column names each figure past
its limit, and any run that did not finish.

| Figure | Value judged | Limit | Source |
|---|---|---|---|
| pm_deg | least margin of the six loop runs | at least 45 degrees | the architecture, section Loop structure |
| ripple_mv | largest of all holds | at most 1 mV | the architecture, section Loop structure |
| settle_us | slower edge of the full-range step | at most 3 us, 2 us on the compact ladder | the architecture, section Loop structure, and for the compact ladder section Specification |
| overshoot_mv | larger edge of the full-range step | at most 30 mV | the architecture, section Loop structure |
| iq_ua | largest over the holds without load and the quiescent runs | at most 5 uA, 3.5 uA at tt, 3 uA on the compact ladder | the architecture, section Loop structure, at tt section Budgets, and for the compact ladder section Specification |
| turnoff_us | slower edge of the full-range step | at most 0.6 us | the architecture, section Loop structure |
| through_pc | larger edge of the full-range step | at most 15 pC | the architecture, section Loop structure |
| ioff_na | largest output-device current at the end of the holds without load and the quiescent runs | at most 50 nA | the architecture, section Loop structure |
| window_mv | least device window over the five levels | above 0 | the architecture, section Loop structure |
| side_mv | largest device-window side in magnitude over the five levels | at most 1.8 mV | the architecture, section Loop structure |
| far_error_mv | largest magnitude at the end of the holds without load | at most 1.8 mV | the architecture, section Loop structure |
| vds_mv | least first-pair drain-source voltage of the working half at 0.1 V and 3.2 V | at least 150 mV | the architecture, section Headroom at the ends of the range |

run.limits_for picks the set. A condition on the compact ladder (prefix compact_) takes the limits
of the main ladder with settle_us and iq_ua of the compact specification, tt takes the lower iq_ua
ceiling, and the other conditions the limits of the main ladder. The trip points of the summed
output current stay in the record of a two-stage case and are not judged. A run with --samples
judges the three mismatch rows of the structure table (each side at mean plus 3 sigma, the closure
margin and iq_ua of each sample) from the device window at 0.1, 1.65 and 3.2 V.

## Corners and design cases

| Name | MOS | Temperature | Resistors (rhigh, rppd) | cap_cmim | Ladder | Bias scale |
|---|---|---|---|---|---|---|
| tt | mos_tt | 27 C | res_typ | cap_typ | 5 x 2 kOhm, 10 pF | 1.000 |
| ss_hot | mos_ss | 125 C | res_wcs | cap_wcs | 5 x 2 kOhm, 10 pF | 1.182 |
| ff_cold | mos_ff | -40 C | res_bcs | cap_bcs | 5 x 2 kOhm, 10 pF | 0.871 |
| sf_hot | mos_sf | 125 C | res_typ | cap_typ | 5 x 2 kOhm, 10 pF | 1.300 |
| fs_cold | mos_fs | -40 C | res_typ | cap_typ | 5 x 2 kOhm, 10 pF | 0.784 |
| ff_cold_rwcs | mos_ff | -40 C | res_wcs | cap_bcs | 5 x 2 kOhm, 10 pF | 0.713 |
| compact_tt | mos_tt | 27 C | res_typ | cap_typ | 5 x 1 kOhm, 5 pF | 1.000 |

The first five are the corners of the locked specification. ff_cold_rwcs is the design case of least
phase margin, with fast devices at -40 C and the resistors at wcs. The negative temperature
coefficient of rhigh makes it about 1.45 times its typical value at that condition, which also has
the lowest bias scale. cap_cmim stays at bcs, the low side of the ff_cold corner. compact_tt is the
compact ladder of 5 kOhm and 25 pF at tt. The prefix compact_ puts the compact ladder on any corner
and keeps that corner's bias scale. The bias scale applies only to cases with scaled = 1. An unknown
name stops run.py before any run.

## Runs of the two-stage preamp

Every table below comes from the make target named with it, run on eight cores with JOBS=8 on the
tree of this README. A column is one figure of section Judged limits, and misses names the figures
past their limits. The figures of each run, with the lags and operating points of the loop runs and
the gate rest of the dead-zone runs, are in TABLE.json under each case folder.

### Prototype

`make prototype` runs the case prototype (the prototype of the architecture, section Loop structure,
with the bias scaled and ideal Miller elements) at the seven conditions.

| corner | pm_deg | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | far_error_mv | cut_settle_us |
|---|---|---|---|---|---|---|---|---|
| tt | 52.8 | 0.562 | 2.5 | 3.83 | never | 4.92 | -1.19 | 4.09 |
| ss_hot | 47.5 | 0.491 | 2.19 | 9.05 | never | 4.85 | 1.41 | never |
| ff_cold | 47.7 | 0.771 | 2.64 | 5.19 | never | 5.45 | -1.51 | 3.78 |
| sf_hot | 50.9 | 0.858 | 2.16 | 5.6 | never | 5.25 | 1.4 | 4.18 |
| fs_cold | 50.7 | 1.05 | 2.72 | 6.74 | never | 5.89 | -1.86 | 4.41 |
| ff_cold_rwcs | 53.6 | 0.984 | 2.84 | 9.38 | never | 5.48 | -1.95 | 4.47 |
| compact_tt | 31.4 | 3.6 | 2.34 | 54.2 | never | 3.69 | -2.52 | 3.16 |

These are the figures of the architecture's prototype table to its printed digit, except for
settle_us at ff_cold (2.64 against 2.63 us), iq_ua at ff_cold and fs_cold (5.45 and 5.89 against
5.46 and 5.90 uA), far_error_mv at ff_cold and on the compact ladder (-1.51 and -2.52 against -1.50
and -2.53 mV), cut_settle_us at sf_hot and on the compact ladder (4.18 and 3.16 against 4.15 and
3.15 us), all in the last digit, and cut_settle_us at ss_hot, which reads never against 4.99 us. The
cut bench now narrows the output PMOS alone, while the architecture's figure was read with the clamp
replica cut as well. The architecture's trip_mv reads the summed output current, and the study
judges the device window instead. The figures that the structure table adds are these.

| corner | through_pc | ioff_na | window_mv | side_mv | vds_mv |
|---|---|---|---|---|---|
| tt | 41.2 | 2.09e+03 | -1.58 | 2.69 | 168 |
| ss_hot | 45 | 1.29e+03 | -5.77 | -6.9 | 130 |
| ff_cold | 41.9 | 2.93e+03 | -5.95 | 6.75 | 194 |
| sf_hot | 50.6 | 720 | -6.96 | -8.01 | 173 |
| fs_cold | 35.3 | 3.55e+03 | -4.86 | 5.67 | 148 |
| ff_cold_rwcs | 29.6 | 3.36e+03 | -5.61 | 6.48 | 214 |
| compact_tt | 14.5 | 238 | -1.58 | 2.69 | 168 |

The device window is negative at every condition, as the architecture says (finding S2), and an
output device carries 0.72 to 3.55 uA at the end of a hold on the main ladder. At tt the rising edge
passes 41.2 pC through both output devices together, and the supply gives 52.0 pC over the same
interval less the ladder's charge and the standing current (supply_rise_pc of the third table of the
run). The difference is the boosted tails and comparator branches during the edge, so the supply
figure bounds the through charge from above, as it must.

### Kit elements and the zero of the Miller branches

`make zero` runs the zero bench on prototype_rhigh, prototype_rppd and prototype_triode, which
differ from the prototype in kit alone, and zero.py tabulates the zero of each branch.

Zero of each miller branch (kHz) at balance, out held at 1.65 V

| condition | rhigh gp | rhigh gn | rppd gp | rppd gn | triode gp | triode gn |
|---|---|---|---|---|---|---|
| tt | 629 | 629 | 584 | 584 | 643 | 640 |
| ss_hot | 577 | 577 | 477 | 477 | 527 | 509 |
| ff_cold | 799 | 799 | 721 | 721 | 788 | 779 |
| sf_hot | 791 | 791 | 572 | 572 | 627 | 595 |
| fs_cold | 541 | 541 | 590 | 590 | 650 | 652 |
| ff_cold_rwcs | 480 | 480 | 590 | 590 | 720 | 690 |
| compact_tt | 629 | 629 | 584 | 584 | 643 | 640 |

Spread over the conditions, both branches and the levels 0.1, 1.65, 3.2 V

| resistor | least (kHz) | at | largest (kHz) | at | spread | area gp, gn (um2) | with replica (um2) |
|---|---|---|---|---|---|---|---|
| rhigh | 480 | ff_cold_rwcs, gp, 1.65 V | 799 | ff_cold, gn, 1.65 V | 1.67 | 77.0, 77.0 | 77.0, 77.0 |
| rppd | 477 | ss_hot, gp, 1.65 V | 721 | ff_cold, gn, 1.65 V | 1.51 | 491.0, 491.0 | 491.0, 491.0 |
| triode | 508 | ss_hot, gn, 0.1 V | 788 | ff_cold, gp, 1.65 V | 1.55 | 3.3, 6.2 | 68.3, 86.2 |

Least spread within 331 um2 (the area of one miller capacitor): triode

rppd moves least over the seven conditions (1.51 times), then the triode device (1.55) and rhigh
(1.67). rhigh is the least area (77 um2 a branch at 0.5 MOhm against 491 um2 for rppd). The triode
device is small, but its replica is not, and `make kit` shows that it fails in the large signal: it
never settles at six of the seven conditions, ripples by up to 60 mV and draws 37 to 92 uA in the
holds. The phase margin of the three with the prototype's Miller elements:

| case | tt | ss_hot | ff_cold | sf_hot | fs_cold | ff_cold_rwcs | compact_tt |
|---|---|---|---|---|---|---|---|
| prototype | 52.8 | 47.5 | 47.7 | 50.9 | 50.7 | 53.6 | 31.4 |
| prototype_rhigh | 52.1 | 48 | 46.3 | 43.3 | 44.8 | 39.2 | 30.2 |
| prototype_rppd | 49.3 | 49.5 | 40.5 | 48.5 | 43.1 | 41.9 | 24.3 |
| prototype_triode | 47 | 47.5 | 38.9 | 46.7 | 43 | 42.4 | 21.7 |

Both resistors cost margin at the cold conditions. rhigh has a negative temperature coefficient, so
at ff_cold_rwcs it is about 1.45 times its typical value, while the output device's gm is highest
there, and the loop gain above the zero of the Miller branch gives a second crossing near 2 MHz.
rppd keeps the zero closer (least spread), but 0.5 MOhm of it is 982 um long, and its distributed
capacitance costs margin at tt and ff_cold. The joined points below take rhigh for its area, and the
second joined attempt runs the same point with rppd and with ideal elements beside it. There rppd
holds more margin at the hot corners and less at tt and ff_cold, and misses more figures in all.

### Gate-return attempts

`make return` runs the three gate-return attempts on the prototype. return_1
(return1_copy4_level0p35) pulls the gate being turned off back to rest by four times the rectifier
current above 0.35 times the bias. return_2 (return2_copy4_level0p35_hold2) adds twice the bias to
the second-pair tails while either output device carries more than 10 uA, and return_3
(return2_copy8_level0p35_hold2) doubles the return copy.

| case | corner | pm_deg | ripple_mv | settle_us | overshoot_mv | turnoff_us | through_pc | iq_ua | ioff_na | far_error_mv | cut_settle_us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| return_1 | tt | 52.7 | 0.696 | 2.83 | 11.2 | 0.42 | 1.13 | 3.71 | 162 | -1.31 | 4.2 |
| return_1 | ss_hot | 47.2 | 0.799 | 3.39 | 16.1 | 0.445 | 0.249 | 4.85 | 383 | 1.42 | never |
| return_1 | ff_cold | 47.4 | 1.45 | 2.94 | 12.4 | 0.465 | 5.44 | 3.29 | 442 | -1.54 | 3.93 |
| return_1 | sf_hot | 50.5 | 0.142 | 2.85 | 19.3 | 0.395 | 0.436 | 5.37 | 464 | 1.4 | 4.36 |
| return_1 | fs_cold | 50.4 | 1.78 | 3.27 | 12.4 | 0.52 | 4.04 | 2.91 | 369 | -1.38 | 4.52 |
| return_1 | ff_cold_rwcs | 53.3 | 1.54 | 3.08 | 15.3 | 0.545 | 2.81 | 2.72 | 410 | -1.77 | 4.57 |
| return_2 | tt | 52.7 | 0.692 | 2.08 | 5.57 | 0.325 | 2.58 | 3.73 | 162 | -1.2 | 2.98 |
| return_2 | ss_hot | 47.1 | 0.107 | 1.91 | 8.18 | 0.24 | 0.645 | 4.91 | 383 | 1.42 | 4.73 |
| return_2 | ff_cold | 46.9 | 0.809 | 2.02 | 7.3 | 0.455 | 10.4 | 3.32 | 442 | -1.36 | 2.63 |
| return_2 | sf_hot | 50.5 | 0.082 | 1.88 | 6.34 | 0.24 | 1.04 | 5.46 | 464 | 1.4 | 3.93 |
| return_2 | fs_cold | 50.1 | 0.818 | 2.13 | 8.92 | 0.445 | 10.5 | 2.94 | 398 | -1.87 | 2.97 |
| return_2 | ff_cold_rwcs | 52.9 | 0.868 | 2.17 | 8.77 | 0.415 | 7.69 | 2.75 | 415 | -1.86 | 2.84 |
| return_3 | tt | 52.5 | 0.749 | 2.07 | 5.03 | 0.33 | 1.2 | 3.73 | 162 | -1.2 | 3 |
| return_3 | ss_hot | 46.9 | 0.307 | 2.93 | 14.5 | 0.235 | 0.394 | 4.91 | 381 | 1.42 | 4.86 |
| return_3 | ff_cold | 46.5 | 0.817 | 2.12 | 7.75 | 0.46 | 4.99 | 3.32 | 442 | -1.47 | 2.66 |
| return_3 | sf_hot | 50.2 | 0.0847 | 1.95 | 4.75 | 0.24 | 0.842 | 5.46 | 462 | 1.4 | 4.04 |
| return_3 | fs_cold | 49.8 | 0.863 | 2.21 | 9.32 | 0.45 | 5.73 | 2.94 | 368 | -1.9 | 3 |
| return_3 | ff_cold_rwcs | 52.6 | 0.83 | 2.19 | 9.42 | 0.42 | 3.57 | 2.75 | 410 | -1.92 | 2.88 |

Every attempt turns the driving device off within 0.6 us of the crossing and passes at most 10.5 pC
through both devices at the main ladder's conditions, so the fight of finding S1 of the design
review is gone (the prototype passes 29.6 to 50.6 pC and never turns off). The rectifier return
alone settles late at the slow and cold conditions. The held boost settles within 2.17 us (2.93 us
with the doubled copy at ss_hot) and holds ripple under 1 mV on the main ladder. The return does not
change the clamps, so ioff_na stays at the prototype's class-AB currents, and the supply current at
tt exceeds 3.5 uA.

### Held-clamp attempts

`make clamp` runs three attempts at clamps whose replica is held at the output device's largest
drain voltage (clamp = 2, section Circuit), with one reference for the buffer, and rest.py tabulates
how far each gate rests short of the voltage at which its device passes 100 nA. clamp_1 (held_p8_n8)
has level shifts of 8 um on both sides. clamp_2 (held_p2_n4_share2) rests the gates closer to
conduction, so that the PMOS turns on within the side at 3.2 V and 125 C, with the reference at half
current. clamp_3 (held_p6_n4_tilt_share2) doubles the PMOS shift current above about 0.5 V, where
the NMOS-input half adds its excess to gp.

| case | corner | pm_deg | ripple_mv | iq_ua | ioff_na | window_mv | side_mv | far_error_mv | vds_mv |
|---|---|---|---|---|---|---|---|---|---|
| held_p8_n8 | tt | 49.9 | 5.18 | 3.31 | 591 | 1.83 | -1.2 | -3.18 | 168 |
| held_p8_n8 | ss_hot | 41.4 | 4.72 | 4.16 | 639 | 2.4 | 2.02 | 5.23 | 130 |
| held_p8_n8 | ff_cold | 45.7 | 3.82 | 2.97 | 552 | 1.3 | -0.9 | -2.09 | 194 |
| held_p8_n8 | sf_hot | 44 | 2.79 | 4.45 | 285 | 2.34 | 1.84 | 4.32 | 173 |
| held_p8_n8 | fs_cold | 49.2 | 4.24 | 2.59 | 830 | 1.31 | -0.9 | -2.43 | 148 |
| held_p8_n8 | ff_cold_rwcs | 47.2 | 4.45 | 2.4 | 678 | 1.32 | -0.903 | -2.94 | 214 |
| held_p2_n4_share2 | tt | 49.8 | 2.59 | 3.14 | 682 | 1.65 | -1.19 | 1.78 | 173 |
| held_p2_n4_share2 | ss_hot | 41.3 | 2.79 | 3.86 | 673 | 2.03 | 1.75 | 3.88 | 139 |
| held_p2_n4_share2 | ff_cold | 46 | 2.64 | 2.7 | 668 | 1.26 | -0.9 | 0.853 | 197 |
| held_p2_n4_share2 | sf_hot | 43.7 | 1.69 | 4.19 | 298 | 1.98 | -1.71 | 3.03 | 182 |
| held_p2_n4_share2 | fs_cold | 49.5 | 2.63 | 2.62 | 990 | 1.28 | -0.9 | 1.56 | 151 |
| held_p2_n4_share2 | ff_cold_rwcs | 47 | 2.71 | 2.26 | 816 | 1.31 | -0.903 | 2.25 | 218 |
| held_p6_n4_tilt_share2 | tt | 49.8 | 2.32 | 3.15 | 686 | 1.81 | -1.19 | 2.54 | 173 |
| held_p6_n4_tilt_share2 | ss_hot | 41.4 | 2.79 | 3.9 | 677 | 2.35 | -1.72 | 4.64 | 139 |
| held_p6_n4_tilt_share2 | ff_cold | 46.1 | 2.41 | 2.73 | 669 | 1.22 | -0.9 | -0.972 | 197 |
| held_p6_n4_tilt_share2 | sf_hot | 43.8 | 1.8 | 4.24 | 302 | 2.3 | -1.71 | 3.85 | 182 |
| held_p6_n4_tilt_share2 | fs_cold | 49.5 | 2.37 | 2.64 | 991 | 1.24 | -0.9 | -1.84 | 151 |
| held_p6_n4_tilt_share2 | ff_cold_rwcs | 47 | 2.44 | 2.29 | 819 | 1.28 | -0.903 | 2.55 | 218 |

The device window is positive at every condition with every attempt. clamp_1 leaves a side of 2.02
mV at ss_hot and 1.84 mV at sf_hot. clamp_2 and clamp_3 hold each side within 1.8 mV. The gate rest
of clamp_3 at the ends of the range, from rest.py:

| corner | level | short_p_mv | rest_p_na | short_n_mv | rest_n_na |
|---|---|---|---|---|---|
| tt | 0.1 | 92.2 | 9.74 | 154 | 2.25 |
| tt | 3.2 | 70.3 | 17 | 66.5 | 15.1 |
| ss_hot | 0.1 | 112 | 13 | 156 | 4.11 |
| ss_hot | 3.2 | 96.9 | 17.2 | 100 | 12.7 |
| ff_cold | 0.1 | 90.6 | 5.48 | 174 | 1.01 |
| ff_cold | 3.2 | 59.2 | 14.1 | 50.7 | 15.7 |
| sf_hot | 0.1 | 101 | 15.5 | 154 | 4.37 |
| sf_hot | 3.2 | 89.1 | 19.5 | 99.3 | 13 |
| fs_cold | 0.1 | 90.2 | 5.17 | 162 | 0.978 |
| fs_cold | 3.2 | 60.7 | 13.8 | 51.8 | 15.2 |
| ff_cold_rwcs | 0.1 | 93.6 | 4.4 | 142 | 0.798 |
| ff_cold_rwcs | 3.2 | 64.6 | 11.7 | 55.9 | 13.3 |
| compact_tt | 0.1 | 92.2 | 9.74 | 154 | 2.25 |
| compact_tt | 3.2 | 70.3 | 17 | 66.5 | 15.1 |

Each output device carries 0.8 to 19.5 nA at balance in the dead-zone runs. None of the three has a
gate return, so the device that drove the line stays on after a step (turnoff_us never, 11.6 to 40.6
pC through both devices), and ioff_na at the end of the holds reads that current.

### Headroom and the second-pair tail

`make headroom` widens the line loads of the NMOS-input half (wln of 3.5 and 5 um against 2.5 um)
and makes each second-pair tail a pair of copies of its own line loads (tail2, as a fraction of the
line-load width). vds_mv is the least drain-source voltage of the working first pair at 0.1 V and
3.2 V, in mV.

| case | tt | ss_hot | ff_cold | sf_hot | fs_cold | ff_cold_rwcs | compact_tt |
|---|---|---|---|---|---|---|---|
| prototype_wln3p5 | 217 | 195 | 233 | 239 | 186 | 249 | 217 |
| prototype_wln5 | 262 | 256 | 268 | 254 | 221 | 282 | 262 |
| prototype_tail2 | 168 | 130 | 194 | 173 | 148 | 214 | 168 |
| prototype_tail2_wln5 | 262 | 256 | 268 | 254 | 221 | 282 | 262 |
| prototype_tail2_0p2 | 168 | 130 | 194 | 173 | 148 | 214 | 168 |
| prototype_tail2_0p2_wln3p5 | 217 | 195 | 233 | 239 | 186 | 249 | 217 |
| prototype_tail2_0p25 | 168 | 130 | 194 | 173 | 148 | 214 | 168 |
| prototype_tail2_0p25_wln3p5 | 217 | 195 | 233 | 239 | 186 | 249 | 217 |

With the prototype's line loads the NMOS-input pair keeps 130 mV at ss_hot and 148 mV at fs_cold at
3.2 V. Line loads of 3.5 um give it 186 to 249 mV, and the PMOS-input pair keeps 254 mV or more at
0.1 V in every case. The phase margin and the supply current of the same cases:

| case | tt | ss_hot | ff_cold | sf_hot | fs_cold | ff_cold_rwcs | compact_tt |
|---|---|---|---|---|---|---|---|
| prototype_wln3p5 | 50.6 | 45.8 | 49.5 | 48.8 | 52.3 | 52.9 | 31.7 |
| prototype_wln5 | 48.2 | 43.7 | 51.3 | 46.4 | 53 | 51 | 31.1 |
| prototype_tail2 | 52.3 | 46.6 | -15.3 | 50.5 | -10.5 | -7.75 | 29.6 |
| prototype_tail2_wln5 | 46.1 | 41.5 | 44.5 | 45.4 | 47.9 | 49.1 | 27.2 |
| prototype_tail2_0p2 | 45.4 | 41.7 | 5.04 | 45.5 | 50.7 | 47.2 | 28.1 |
| prototype_tail2_0p2_wln3p5 | 42.8 | 39.9 | 52.3 | 43.8 | 48.6 | 46.9 | 27.5 |
| prototype_tail2_0p25 | 48.2 | 43.7 | -5.2 | 47.6 | 50.4 | 2.98 | 28.8 |
| prototype_tail2_0p25_wln3p5 | 45.6 | 41.6 | 50 | 45.5 | 50.9 | 49 | 28 |

| case | tt | ss_hot | ff_cold | sf_hot | fs_cold | ff_cold_rwcs | compact_tt |
|---|---|---|---|---|---|---|---|
| prototype_wln3p5 | 4.48 | 4.75 | 5.06 | 5.25 | 5.42 | 5.13 | 3.79 |
| prototype_wln5 | 4.12 | 4.75 | 4.68 | 5.24 | 4.99 | 4.79 | 3.79 |
| prototype_tail2 | 5.05 | 5.39 | 47.8 | 5.95 | 42.1 | 61.1 | 4.36 |
| prototype_tail2_wln5 | 4.36 | 5.36 | 5.42 | 5.92 | 5.81 | 5.78 | 4.17 |
| prototype_tail2_0p2 | 7.19 | 7.95 | 7.72 | 8.04 | 7.81 | 99.4 | 3.64 |
| prototype_tail2_0p2_wln3p5 | 6.96 | 7.46 | 7.66 | 7.52 | 7.69 | 107 | 3.69 |
| prototype_tail2_0p25 | 6.42 | 6.77 | 65.3 | 6.69 | 56.6 | 75.3 | 3.84 |
| prototype_tail2_0p25_wln3p5 | 6.08 | 6.22 | 7.12 | 6.12 | 7.31 | 7.03 | 3.82 |

The tail copies change the loop more than the headroom does. With the prototype's line loads every
tail latches with both output devices on at one or more cold conditions (42 to 99 uA in the holds).
With wider NMOS-input line loads a tail of 1/3 (5 um loads) and a tail of 0.25 (3.5 um loads) stay
stable, but they draw 4.4 to 5.9 and 6.1 to 7.3 uA on the prototype's clamps, and a tail of 0.2 on
3.5 um loads still latches at ff_cold_rwcs.

### Miller elements on the held clamps

`make combined` puts Miller capacitors of 0.5 and 0.7 pF against nulling resistors of 0.35, 0.5 and
0.7 MOhm on clamp_3 with wln = 3.5 um and a second-pair tail of 0.2.

| case | tt | ss_hot | ff_cold | sf_hot | fs_cold | ff_cold_rwcs |
|---|---|---|---|---|---|---|
| combined_cm0p5p_rm350k | 29.4 | 23.6 | 32.2 | 25.1 | 29.9 | 27.9 |
| combined_cm0p5p_rm500k | 38.4 | 31.3 | 42.5 | 33.4 | 39.5 | 36.9 |
| combined_cm0p5p_rm700k | 49.5 | 41 | 50.5 | 43.7 | 50.8 | 47.7 |
| combined_cm0p7p_rm350k | 33.8 | 27.4 | 37.6 | 29 | 35.1 | 33.3 |
| combined_cm0p7p_rm500k | 44.3 | 36.4 | 49.4 | 38.6 | 46.2 | 43.8 |
| combined_cm0p7p_rm700k | 56.7 | 47.5 | 55.6 | 50.4 | 58.7 | 55.8 |

| case | tt | ss_hot | ff_cold | sf_hot | fs_cold | ff_cold_rwcs |
|---|---|---|---|---|---|---|
| combined_cm0p5p_rm350k | 5.34 | 4.13 | 4.88 | 2.34 | 5.91 | 7.34 |
| combined_cm0p5p_rm500k | 2.92 | 3.88 | 1.79 | 2.35 | 1.85 | 2.02 |
| combined_cm0p5p_rm700k | 2.3 | 3.11 | 2.49 | 2.62 | 3.24 | 4.13 |
| combined_cm0p7p_rm350k | 8.77 | 9.21 | 6.29 | 5.96 | 5.48 | 6.73 |
| combined_cm0p7p_rm500k | 4.11 | 5.89 | 3.14 | 5.4 | 4.36 | 6.89 |
| combined_cm0p7p_rm700k | 4.08 | 4.03 | 3.8 | 2.32 | 3.21 | 3.21 |

The tail and the wider line loads take about 11 degrees from the margin of clamp_3 at tt. A larger
resistor gives it back, and 0.7 pF with 0.7 MOhm holds 47.5 to 58.7 degrees at every condition of
the main ladder. Without a gate return every setting misses ripple, turnoff_us and ioff_na at every
condition.

### Held clamps with the gate return

`make joined` runs three attempts that put the held boost of return_2 on the held clamps of clamp_3.
joined_1 takes clamp_3 as it is, with the rectifier return or the held boost, then adds the headroom
and tail changes, the Miller elements of `make combined`, and rhigh or rppd. joined_2 rests the
gates closer to conduction (level shifts of 2 and 1.5 um) under smaller Miller elements (0.4 pF and
0.6 MOhm), with every device at least 0.3 um wide (rect = 0.75, wleast = 0.3 um), in ideal elements,
rhigh and rppd, and in rhigh with 0.5 pF and 0.4 MOhm. joined_3 takes the rhigh point of joined_2 to
0.45 pF and 0.5 MOhm and adds the second-pair tail of 0.2, a return copy of 8, or level shifts of
2.5 and 2 um. The count of misses over the six conditions of the main ladder:

| attempt | case | misses | figures missed |
|---|---|---|---|
| joined_1 | joined_ret2 | 22 | far_error_mv, ioff_na, pm_deg, ripple_mv, settle_us, vds_mv |
| joined_1 | joined_ret1 | 23 | far_error_mv, ioff_na, pm_deg, ripple_mv, settle_us, vds_mv |
| joined_1 | joined_ret2_wln3p5_tail0p2 | 26 | far_error_mv, ioff_na, iq_ua, pm_deg, ripple_mv, settle_us |
| joined_1 | joined_ret2_wln3p5_tail0p2_cm0p7_rm700 | 23 | far_error_mv, ioff_na, iq_ua, ripple_mv, settle_us, turnoff_us |
| joined_1 | joined_ret2_wln3p5_tail0p2_cm0p7_rm700_kit1 | 26 | far_error_mv, ioff_na, iq_ua, pm_deg, ripple_mv, settle_us, turnoff_us |
| joined_1 | joined_ret2_wln3p5_tail0p2_cm0p7_rm700_kit2 | 25 | far_error_mv, ioff_na, iq_ua, pm_deg, ripple_mv, settle_us |
| joined_2 | joined_ret2_wln3p5_cm0p4_rm600_sp2_sn1p5_wleast0p3_rect0p75 | 11 | ioff_na, pm_deg, ripple_mv, turnoff_us |
| joined_2 | joined_ret2_wln3p5_cm0p4_rm600_kit1_sp2_sn1p5_wleast0p3_rect0p75 | 13 | far_error_mv, ioff_na, pm_deg, ripple_mv, turnoff_us |
| joined_2 | joined_ret2_wln3p5_cm0p4_rm600_kit2_sp2_sn1p5_wleast0p3_rect0p75 | 17 | far_error_mv, ioff_na, pm_deg, ripple_mv, turnoff_us |
| joined_2 | joined_ret2_wln3p5_cm0p5_rm400_kit1_sp2_sn1p5_wleast0p3_rect0p75 | 19 | far_error_mv, ioff_na, pm_deg, ripple_mv |
| joined_3 | joined_ret2_wln3p5_cm0p45_rm500_kit1_sp2_sn1p5_wleast0p3_rect0p75 | 16 | far_error_mv, ioff_na, pm_deg, ripple_mv, turnoff_us |
| joined_3 | joined_ret2_wln3p5_tail0p2_cm0p45_rm500_kit1_sp2_sn1p5_wleast0p3_rect0p75 | 24 | far_error_mv, ioff_na, iq_ua, pm_deg, ripple_mv, turnoff_us |
| joined_3 | joined_ret2_copy8_wln3p5_cm0p45_rm500_kit1_sp2_sn1p5_wleast0p3_rect0p75 | 19 | far_error_mv, ioff_na, pm_deg, ripple_mv, settle_us, turnoff_us |
| joined_3 | joined_ret2_wln3p5_cm0p45_rm500_kit1_sp2p5_sn2_wleast0p3_rect0p75 | 17 | far_error_mv, ioff_na, pm_deg, ripple_mv, side_mv, turnoff_us |

On the held clamps the loop shows a slow swing in the holds without load that the prototype's
class-AB clamps hid. After a 20 mV step the gate that drove the line must travel about 0.1 V back to
rest on the comparator's difference current alone, because the rectifier return acts only above 0.35
times the bias, so the output passes the window and the other device turns on. At tt on joined_ret2,
after the 20 mV step up to 0.1 V, the far end swings between 4.5 mV below and 7.2 mV above the input
with a period of about 6.5 us. Resting the gates closer to conduction and a smaller Miller capacitor
shorten the travel and speed the gate, and bring the ripple under 1 mV at tt, but the margin at the
cold conditions falls with the smaller capacitor, and at the hot corners the closer rest raises the
output current at the end of a hold to 57 to 90 nA. On joined_3 the tail copies of S4 cost 4.2 to
7.7 degrees at tt and the hot corners, while the margin at the cold conditions moves either way.

The best point with kit elements only is the rhigh point of joined_2,
joined_ret2_wln3p5_cm0p4_rm600_kit1_sp2_sn1p5_wleast0p3_rect0p75:

| corner | pm_deg | ripple_mv | settle_us | overshoot_mv | turnoff_us | through_pc | iq_ua | ioff_na | window_mv | side_mv | far_error_mv | vds_mv | cut_settle_us |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 47.3 | 0.659 | 1.93 | 5.32 | 0.365 | 1.36 | 3.23 | 50.6 | 1.32 | -1.22 | 1.33 | 221 | 2.96 |
| ss_hot | 39.6 | 1.09 | 1.99 | 6.2 | 0.33 | 1.59 | 3.87 | 89.8 | 1.92 | -1.67 | 2.21 | 203 | 4.06 |
| ff_cold | 35.3 | 0.611 | 2.06 | 4.76 | 0.505 | 0.741 | 2.81 | 43.1 | 0.992 | -0.901 | 0.901 | 235 | 2.69 |
| sf_hot | 32 | 2.56 | 1.89 | 2.98 | 0.495 | 0.668 | 4.23 | 57 | 1.88 | -1.72 | 1.5 | 247 | 3 |
| fs_cold | 33.6 | 0.903 | 1.98 | 6.23 | 0.655 | 2.24 | 2.53 | 40.8 | 1.03 | -0.925 | 1.25 | 188 | 2.94 |
| ff_cold_rwcs | 27.5 | 1.11 | 2.14 | 6.35 | 0.58 | 1.89 | 2.3 | 37.8 | 1.13 | -0.947 | 0.962 | 252 | 2.78 |
| compact_tt | 23.4 | 7.83 | 2.08 | 67.9 | 0.22 | 0.0711 | 3.52 | 283 | 1.32 | -1.22 | 3.28 | 221 | 3.27 |

The point meets settling, overshoot, through charge, supply current, the device window and the
headroom at every condition of the main ladder, and misses the phase margin at five conditions,
ripple at ss_hot, sf_hot and ff_cold_rwcs, ioff_na at tt (50.6 nA), ss_hot and sf_hot, far_error_mv
at ss_hot and turnoff_us at fs_cold. The dead-zone runs at the fade levels find the fade of the
PMOS-input half at 2.6 to 2.86 V and that of the NMOS-input half at 0.45 to 0.58 V. The same point
in ideal elements misses 11 figures, with 48.2 degrees at tt. The device-window sides and fade
levels of the best point:

| corner | lower_0.1 | upper_0.1 | lower_1.65 | upper_1.65 | lower_3.2 | upper_3.2 | level_fade_n | lower_fade_n | upper_fade_n | level_fade_p | lower_fade_p | upper_fade_p |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.1 | 0.56 | -1.08 | 0.626 | -0.814 | 0.511 | 0.537 | -1.2 | 0.906 | 2.7 | -1.22 | 0.766 |
| ss_hot | -1.32 | 0.6 | -1.43 | 0.571 | -1.62 | 0.531 | 0.464 | -1.61 | 1.09 | 2.79 | -1.67 | 0.73 |
| ff_cold | -0.901 | 0.539 | -0.801 | 0.573 | -0.482 | 0.51 | 0.556 | -0.9 | 0.716 | 2.67 | -0.901 | 0.687 |
| sf_hot | -1.3 | 0.593 | -1.38 | 0.5 | -1.72 | 0.545 | 0.449 | -1.55 | 1 | 2.86 | -1.58 | 0.654 |
| fs_cold | -0.902 | 0.582 | -0.801 | 0.606 | -0.502 | 0.523 | 0.576 | -0.902 | 0.751 | 2.6 | -0.925 | 0.717 |
| ff_cold_rwcs | -0.903 | 0.603 | -0.803 | 0.648 | -0.507 | 0.626 | 0.548 | -0.903 | 0.796 | 2.68 | -0.947 | 0.775 |

### Current budget

The budget bench of the best point, in uA, with the output PMOS as its own line:

| corner | level | bias input | references | first pairs | second pairs | copies, links and rectifiers | clamps and replicas | gate return | output devices | total |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 0.2 | 0.0964 | 0.602 | 0.195 | 0.545 | 0.0893 | 0.0133 | 0.0291 | 1.77 |
| tt | 1.65 | 0.2 | 0.0964 | 1.18 | 0.393 | 1.11 | 0.132 | 0.0145 | 0.0383 | 3.17 |
| tt | 3.2 | 0.2 | 0.0964 | 0.607 | 0.199 | 0.571 | 0.117 | 0.0136 | 0.062 | 1.87 |
| ss_hot | 0.1 | 0.236 | 0.115 | 0.712 | 0.246 | 0.686 | 0.108 | 0.00817 | 0.0426 | 2.16 |
| ss_hot | 1.65 | 0.236 | 0.115 | 1.39 | 0.472 | 1.34 | 0.164 | 0.0307 | 0.0565 | 3.8 |
| ss_hot | 3.2 | 0.236 | 0.115 | 0.702 | 0.279 | 0.802 | 0.152 | 0.0351 | 0.0724 | 2.4 |
| ff_cold | 0.1 | 0.174 | 0.0827 | 0.524 | 0.181 | 0.511 | 0.077 | 0.0261 | 0.0167 | 1.59 |
| ff_cold | 1.65 | 0.174 | 0.0827 | 1.04 | 0.355 | 1.01 | 0.11 | 0.0284 | 0.0244 | 2.82 |
| ff_cold | 3.2 | 0.174 | 0.0827 | 0.542 | 0.174 | 0.497 | 0.0943 | 0.0162 | 0.0453 | 1.63 |
| sf_hot | 0.1 | 0.26 | 0.127 | 0.784 | 0.279 | 0.781 | 0.118 | 0.0117 | 0.0436 | 2.41 |
| sf_hot | 1.65 | 0.26 | 0.127 | 1.53 | 0.519 | 1.47 | 0.179 | 0.0374 | 0.0604 | 4.18 |
| sf_hot | 3.2 | 0.26 | 0.127 | 0.774 | 0.341 | 0.978 | 0.168 | 0.042 | 0.0714 | 2.76 |
| fs_cold | 0.1 | 0.157 | 0.0748 | 0.472 | 0.164 | 0.461 | 0.0699 | 0.0221 | 0.0161 | 1.44 |
| fs_cold | 1.65 | 0.157 | 0.0748 | 0.936 | 0.32 | 0.906 | 0.0999 | 0.0232 | 0.0238 | 2.54 |
| fs_cold | 3.2 | 0.157 | 0.0748 | 0.49 | 0.156 | 0.445 | 0.0854 | 0.00925 | 0.0449 | 1.46 |
| ff_cold_rwcs | 0.1 | 0.143 | 0.0675 | 0.429 | 0.149 | 0.419 | 0.0631 | 0.0236 | 0.0135 | 1.31 |
| ff_cold_rwcs | 1.65 | 0.143 | 0.0675 | 0.847 | 0.29 | 0.825 | 0.0896 | 0.0255 | 0.02 | 2.31 |
| ff_cold_rwcs | 3.2 | 0.143 | 0.0675 | 0.441 | 0.143 | 0.408 | 0.0765 | 0.0135 | 0.0366 | 1.33 |

The largest supply current of the best point is 4.23 uA (sf_hot) over the holds and quiescent runs,
and 3.23 uA at tt. The first pairs and the copies, links and rectifiers take about three quarters of
it at 1.65 V. One reference serves both halves and the clamps at half the bias current (share = 2).

### Compact ladder

`make compact` runs the prototype's Miller elements over 0.5 to 1.2 pF and 0.25 to 1 MOhm on the
compact ladder, with the currents of the main ladder.

| case | pm_deg | ugf_mhz | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | ioff_na | far_error_mv |
|---|---|---|---|---|---|---|---|---|---|
| compact_cm0p5p_rm250k | 9.55 | 1 | 13.7 | 3.59 | 86.7 | never | 4.3 | 1.11e+03 | -6.73 |
| compact_cm0p5p_rm500k | 31.4 | 1.29 | 3.6 | 2.34 | 54.2 | never | 3.69 | 238 | -2.52 |
| compact_cm0p5p_rm1000k | 26.4 | 2.14 | 0.486 | 3.24 | 30.4 | 0.2 | 3.68 | 220 | -1.18 |
| compact_cm0p8p_rm250k | 21.7 | 0.831 | 15.7 | 3.9 | 60.4 | never | 4.21 | 608 | -6.61 |
| compact_cm0p8p_rm500k | 42.4 | 1.42 | 5 | 2.86 | 32.6 | never | 3.77 | 660 | -2.68 |
| compact_cm0p8p_rm1000k | 29.6 | 2.14 | 0.654 | 4.55 | 14.4 | 0.19 | 3.68 | 461 | -1.18 |
| compact_cm1p2p_rm250k | 31.5 | 0.47 | 16.6 | 4.4 | 35.4 | never | 4.41 | 1.14e+03 | -7.22 |
| compact_cm1p2p_rm500k | 48.8 | 1.39 | 6.74 | 4.21 | 16.6 | never | 3.82 | 1.14e+03 | -3.36 |
| compact_cm1p2p_rm1000k | 31.3 | 2.15 | 0.945 | never | 2.59 | never | 3.68 | 758 | -1.19 |

No setting meets the compact rows. A larger capacitor buys margin (48.8 degrees at 1.2 pF and 0.5
MOhm) and loses settling (4.21 us), a larger resistor cuts the ripple and loses margin, and the
supply current of 3.68 uA or more lies above the compact specification's 3 uA with the main ladder's
currents. The compact ladder needs currents and Miller elements of its own, which are not sized
here. Every joined point misses the compact rows as well (23.4 degrees and 7.8 mV of ripple for the
best point).

## Mismatch of the two-stage preamp

### Method

With --samples, run.py runs each case at each corner once for every sample, with the mismatch
sections of the kit's corner libraries and `.option seed` at 1000 plus the sample number. On a
two-stage case the benches are idle and deadzone. idle is the hold bench without its loaded runs
(the ten holds without load and the four quiescent runs), and deadzone runs at 0.1, 1.65 and 3.2 V
and at the fade level of each half, which fade.sp finds for each sample. The devices between the
choppers carry mm_ok = 0: the first pairs, the line loads and the second pairs, with gatechop = 1
the diode devices xda and xdb, and with stages = 3 the middle loads and the third pair. Every other
device, the Miller capacitors and the nulling resistors included, draws its mismatch.

The row of a case and corner judges four figures against the structure table.

| Figure | Read as | Limit |
|---|---|---|
| side_3sigma_mv | the largest magnitude of mean plus 3 sigma over both device-window sides and the five levels | 2.3 mV at most |
| closure_sigma | the least window mean over window sigma over the five levels | 5 at least |
| iq_ua | the largest supply current over the holds of every sample | 5 uA at most |
| ioff_na | the largest output-device current at the end of a hold without load over every sample | 50 nA at most |

A sample with a run that failed, a device window that could not be read or no device currents fails
the row, which then names the samples that did not run. The level table gives the mean, the sigma
and mean plus 3 sigma of each side, and the window and closure margin, at each level. `make NAME_mismatch`
runs 40 samples at tt, ss_hot and ff_cold, and `make NAME_screen` a first look with 20 samples at tt
and ss_hot. A screen judges the same figures on fewer samples, and its sigmas carry about 16 % of
sampling error against 11 % with 40.

### The point of fewest misses

`make two_stage_mismatch` runs the best point of section Held clamps with the gate return,
joined_ret2_wln3p5_cm0p4_rm600_kit1_sp2_sn1p5_wleast0p3_rect0p75 (build/study/half_loop/two_stage_mismatch.md).

| corner | samples | side_3sigma_mv | side_at | closure_sigma | closure_at | iq_ua | iq_sample | ioff_na | ioff_sample | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 2.75 | lower at 3.2 V | 2.14 | 3.2 V | 3.4 | s34 | 92.6 | s19 | side_3sigma_mv closure_sigma ioff_na |
| ss_hot | 40 | 3.74 | lower at 3.2 V | 3.45 | 3.2 V | 4.01 | s34 | 102 | s24 | side_3sigma_mv closure_sigma ioff_na |
| ff_cold | 40 | 2.29 | upper at 3.2 V | 1.75 | 3.2 V | 3.03 | s21 | 123 | s17 | closure_sigma ioff_na |

Each side has a sigma of 0.36 to 0.53 mV at 0.1 V, 1.65 V and the fade levels, and 0.60 to 0.73 mV
at 3.2 V, where the NMOS-input half decides alone. The sides move together, because the diode devices
and the link are shared by both comparators of a half. The window sigma is 0.26 to 0.38 mV away from
3.2 V against 0.53 to 0.60 mV at 3.2 V, so the least closure margin (1.75 to 3.45) and the worst side
lie at 3.2 V at every corner. The output devices pass 50 nA in 64 of the 560 holds of the 40 samples
at tt, 59 of them at 3.2 V, and in 60 of the 64 the other device carries more than 20 nA as well.

### The output chopper at the copy gates

`make chop_1_mismatch` runs the same point with gatechop = 1
(build/study/half_loop/chop_1_mismatch.md).

| corner | samples | side_3sigma_mv | side_at | closure_sigma | closure_at | iq_ua | iq_sample | ioff_na | ioff_sample | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 2.41 | lower at 3.2 V | 2.48 | 3.2 V | 3.47 | s08 | 88.1 | s36 | side_3sigma_mv closure_sigma ioff_na |
| ss_hot | 40 | 3.3 | lower at 3.2 V | 3.79 | 3.2 V | 4.1 | s08 | 125 | s09 | side_3sigma_mv closure_sigma ioff_na |
| ff_cold | 40 | 1.96 | upper at 3.2 V | 2.06 | 3.2 V | 3.06 | s08 | 82.5 | s29 | closure_sigma ioff_na |

| corner | level | lower_mean_mv | lower_sigma_mv | lower_3sigma_mv | upper_mean_mv | upper_sigma_mv | upper_3sigma_mv | window_mean_mv | window_sigma_mv | closure_sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | -1.16 | 0.282 | 2 | 0.427 | 0.305 | 1.34 | 1.58 | 0.327 | 4.83 |
| tt | 1.65 | -1.13 | 0.262 | 1.92 | 0.535 | 0.276 | 1.36 | 1.67 | 0.299 | 5.57 |
| tt | 3.2 | -0.817 | 0.53 | 2.41 | 0.47 | 0.559 | 2.15 | 1.29 | 0.519 | 2.48 |
| tt | fade_n | -1.26 | 0.277 | 2.09 | 0.806 | 0.299 | 1.7 | 2.07 | 0.316 | 6.53 |
| tt | fade_p | -1.29 | 0.315 | 2.24 | 0.66 | 0.318 | 1.61 | 1.95 | 0.353 | 5.54 |
| ss_hot | 0.1 | -1.42 | 0.292 | 2.3 | 0.455 | 0.308 | 1.38 | 1.88 | 0.346 | 5.43 |
| ss_hot | 1.65 | -1.51 | 0.277 | 2.34 | 0.48 | 0.3 | 1.38 | 1.99 | 0.33 | 6.02 |
| ss_hot | 3.2 | -1.66 | 0.548 | 3.3 | 0.46 | 0.574 | 2.18 | 2.12 | 0.559 | 3.79 |
| ss_hot | fade_n | -1.7 | 0.3 | 2.6 | 0.994 | 0.322 | 1.96 | 2.69 | 0.343 | 7.85 |
| ss_hot | fade_p | -1.74 | 0.342 | 2.77 | 0.626 | 0.349 | 1.67 | 2.37 | 0.39 | 6.07 |
| ff_cold | 0.1 | -0.94 | 0.245 | 1.67 | 0.426 | 0.267 | 1.23 | 1.37 | 0.284 | 4.81 |
| ff_cold | 1.65 | -0.835 | 0.233 | 1.53 | 0.492 | 0.24 | 1.21 | 1.33 | 0.264 | 5.03 |
| ff_cold | 3.2 | -0.486 | 0.484 | 1.94 | 0.472 | 0.496 | 1.96 | 0.958 | 0.466 | 2.06 |
| ff_cold | fade_n | -0.921 | 0.248 | 1.67 | 0.631 | 0.262 | 1.42 | 1.55 | 0.273 | 5.69 |
| ff_cold | fade_p | -0.954 | 0.278 | 1.79 | 0.592 | 0.274 | 1.41 | 1.55 | 0.302 | 5.12 |

With the diode devices between the choppers the side sigma away from 3.2 V falls to 0.23 to 0.35 mV
and at 3.2 V to 0.48 to 0.57 mV. The worst output-device current, the tail of one sample, moves from
92.6 to 123 nA to 82.5 to 125 nA. The nominal
figures at the seven conditions (`make chop_1`, chop_1.md) lose about a degree of margin to the
switches and miss 15 figures of the main ladder against 13, the two more being ripple at fs_cold
(1.33 mV) and the turn-off at ff_cold_rwcs, just over 0.6 us.

### Attempts of the moves

The moves of the architecture, section Loop structure, were run in their order, every attempt a
case of its own group in run.py and a make target of the same name at all seven conditions. The
window-gain and chopper attempts change the start point, and every later attempt changes the chopped
point, because the output chopper lowers every mismatch figure for two nominal misses more. The
count of misses is over the six conditions of the main ladder, as in the tables above, and a
mismatch run names its target, its samples and its corners.

| move | target | change | misses at the conditions | least pm_deg | mismatch run | side_3sigma_mv | closure_sigma | ioff_na | iq_ua | mismatch misses |
|---|---|---|---|---|---|---|---|---|---|---|
| start | `make joined_2` | the point of fewest misses of make joined | 13 | 27.5 | `make two_stage_mismatch`, 40 x tt, ss_hot, ff_cold | 2.29 to 3.74 | 1.75 to 3.45 | 92.6 to 123 | 3.03 to 4.01 | 8 |
| window gain | `make gain_1` | PMOS-input line loads 0.3 / 10 um | 18 | 23.2 | not run | | | | | |
| window gain | `make gain_2` | third stage, base current a quarter, PMOS copies 0.4 / 2.5 um | 32 | -3.67 | not run | | | | | |
| window gain | `make gain_3` | third stage, 1.6 pF and 0.15 MOhm | 42 | -7.54 | not run | | | | | |
| diode nodes inside | `make chop_1` | output chopper at the copy gates | 15 | 26.8 | `make chop_1_mismatch`, 40 x tt, ss_hot, ff_cold | 1.96 to 3.3 | 2.06 to 3.79 | 82.5 to 125 | 3.06 to 4.1 | 8 |
| diode nodes inside | `make chop_1` | the same, its screen | 15 | 26.8 | `make chop_1_screen`, 20 x tt, ss_hot | 2.64 to 3.6 | 2.3 to 3.67 | 79.9 to 125 | 3.47 to 4.1 | 6 |
| output devices at balance | `make balance_1` | level shifts of 1.5 and 1 um | 14 | 26.7 | `make balance_1_screen`, 20 x tt, ss_hot | 2.59 to 3.53 | 1.52 to 2.31 | 98.8 to 99.4 | 3.44 to 4.02 | 6 |
| one set of copies | `make shared_1` | nshared, second-pair tails a third of the first pair's current | 26 | 1.51 | not run | | | | | |
| one set of copies | `make shared_2` | the same with 0.6 pF and 0.5 MOhm | 35 | 13.4 | not run | | | | | |
| one set of copies | `make shared_3` | the same with 0.7 pF and 0.45 MOhm | 37 | 19.7 | `make shared_3_screen`, 20 x tt, ss_hot | 2.41 to 2.75 | 1.44 to 2.6 | 860 to 1.79e+03 | 4.52 to 4.6 | 6 |
| copies | `make copies_1` | copies twice as long, base current 1.5 times | 23 | 10 | `make copies_1_screen`, 20 x tt, ss_hot | 2.23 to 3.04 | 7.33 to 9.52 | 58.6 to 96.6 | 4.36 to 4.99 | 3 |
| copies | `make copies_2` | copies four times as long, base current twice | 48 | -22.9 | not run | | | | | |
| lower m | `make ratio_1` | m = 0.8 | 14 | 25 | `make ratio_1_screen`, 20 x tt, ss_hot | 3.18 to 4.54 | 4.35 to 6.82 | 48.7 to 54.1 | 3.54 to 4.09 | 4 |
| lower m | `make ratio_1` | the same, 40 samples | 14 | 25 | `make ratio_1_mismatch`, 40 x tt, ss_hot, ff_cold | 2.39 to 4.23 | 3.71 to 7.1 | 50.8 to 83.1 | 3.12 to 4.09 | 8 |

- Window gain. The NMOS-input pair keeps only 188 to 252 mV at 3.2 V, so only the PMOS-input line
  loads can go deeper. At 0.3 / 10 um they narrow the window at 0.1 V from 1.66 to 1.37 mV at tt and
  take that pair to 136 mV at sf_hot. A third stage between the choppers narrows the window at 0.1 V
  to 0.59 mV at tt, and the middle node and the added gain take the loop past its crossing: with the
  base current quartered the margin is 13.7 degrees at tt, and with four times the Miller capacitor
  15.3 degrees. None of the three was run under mismatch.
- Diode nodes inside. On the same 20 seeds the chopped point reaches 2.64 and 3.6 mV on a side at tt
  and ss_hot, against which the screens below compare.
- Output devices at balance. The gates resting further from conduction raise the current at the end
  of a nominal hold at five of the six conditions (67.5 against 50.5 nA at tt) and lower the least
  closure margin from 2.3 to 1.52 at tt. Resting them closer (level shifts of 2.5 and 2 um, the fourth
  case of joined_3) raised it as well, to 64.8 nA at tt and 150 nA at ss_hot, so the chosen point's
  shifts lie near the least current, and the swing of the holds without load, not the static rest,
  sets it.
- One set of copies. The NMOS-input half's second pair on the PMOS-input half's diode nodes doubles
  the comparator current at mid-range. With the chopped point's Miller elements the margin falls to
  1.51 degrees, and with 0.7 pF and 0.45 MOhm to 19.7 degrees at ff_cold_rwcs, with misses of
  settling, turn-off, through charge and supply current added (37 against 15). Its screen brings the
  worst side at ss_hot to 2.75 mV, but the window closes in part of the samples (closure margin 2.6
  and 1.44) and the output devices then carry up to 1.79 uA. The screens of shared_1 and shared_2,
  whose margins are lower, were not run.
- Copies. Twice the copy area by length with 1.5 times the base current closes the window margin
  (7.33 and 9.52) and brings the worst side at tt to 2.23 mV, at 4.36 to 4.99 uA in the worst sample,
  and the diode nodes then sit below the crossing: 10 degrees at the least. Four times the area
  oscillates at every condition, and its screen was not run.
- Lower m. m = 0.8 widens the window, so the closure margin rises to 4.35 and 6.82 and the output
  devices stay at or under 54.1 nA in every sample, while the sides grow to 3.18 and 4.54 mV and the
  nominal sides pass 1.8 mV at tt, ss_hot and sf_hot. Over 40 samples at tt, ss_hot and ff_cold it
  misses 8 of the 12 mismatch figures, as the chopped point at m = 0.85 does, with a closure margin of
  3.71 to 7.1 and 50.8 to 83.1 nA in the worst sample. With its 14 nominal misses it misses 22 of the
  84 figures of the whole table, one more than the start point (21) and one fewer than the chopped
  point at m = 0.85 (23). It is the chosen point of the project document Loop structure, because it
  alone of the points run with 40 samples holds every output device under 50 nA in every nominal
  hold (22.6 to 40.6 nA), without which the architecture does not count a structure as a class-B
  candidate.

### Raw offset of each half

`make raw` draws the front end of one half (pair 1, the line loads, the second pair and both tails)
at the sizes of the chosen point in raw.sp, with mismatch on pair 1, the loads and the second pair
only, the second pair's drains held at their balance voltages by sources, and the tail currents of
the buffer at tt. raw.py sweeps the input difference and reads where the two second-pair drain
currents are equal, in 40 samples at tt, and adds the three parts by hand from the kit's mismatch
coefficients and the operating point: the pair's own offset, the loads' offset times their gm/ID over
the pair's, and the second pair's offset over the line gain (build/study/half_loop/raw_*_tt.md).

| half | level | pair_mv | load_mv | second_mv | hand_mv | sigma_mv | mean_mv | ratio | agrees |
|---|---|---|---|---|---|---|---|---|---|
| xp | 0.1 | 1.31 | 0.948 | 0.985 | 1.89 | 1.59 | 0.298 | 1.19 | yes |
| xn | 3.2 | 1.33 | 0.271 | 0.557 | 1.46 | 1.47 | 0.124 | 0.996 | yes |

The simulated raw offset of the PMOS-input half is 1.2 times the hand figure of its pair alone,
and that of the NMOS-input half 1.1 times. The bench leaves out the boosts, so each second-pair device carries 94 nA against 97 nA in
the buffer at balance.

### Hand estimate of each side

`make hand_two_stage` reads the operating point of every device of the chosen point at each trip
point of 0.1 and 3.2 V at tt (sigma2.sp), finds the comparator of each side as the one whose two
copies carry the most nearly equal currents, and adds the current sigmas of that comparator's
copies, the link and its diode in squares, over G from the gm/ID of pair 1, pair 2 and the line load.
It compares the result with the 40 samples of `make ratio_1_mismatch`
(build/study/half_loop/hand_two_stage_*_tt_0.1.md and _3.2.md).

| level | figure | hand | simulated | ratio |
|---|---|---|---|---|
| 0.1 V | lower_sigma_mv | 0.321 | 0.286 | 1.12 |
| 0.1 V | upper_sigma_mv | 0.339 | 0.308 | 1.1 |
| 0.1 V | window_sigma_mv | 0.331 | 0.333 | 0.992 |
| 0.1 V | closure_sigma | 7.37 | 7.26 | 1.02 |
| 3.2 V | lower_sigma_mv | 0.486 | 0.531 | 0.916 |
| 3.2 V | upper_sigma_mv | 0.476 | 0.558 | 0.853 |
| 3.2 V | window_sigma_mv | 0.483 | 0.519 | 0.93 |
| 3.2 V | closure_sigma | 5.15 | 4.71 | 1.09 |

G is 143 /V at both trips at 0.1 V and 96.6 and 96.7 /V at 3.2 V, where the NMOS-input pair works
near its headroom and its copies are NMOS of 4 um2. The lower side belongs to comparator N and the
upper side to comparator P at both levels. hand.py's factor of 1.5 either way is the agreement
limit, and hand2.py returns a failure past it. The same script read 0.86 to 1.15 on the chopped
point at m = 0.85 against `make chop_1_mismatch`, and 0.83 to 1.28 on the point without the output
chopper (diode devices counted outside) against `make two_stage_mismatch`, in runs of hand2.py on
those cases with their records. The closure margin uses the nominal window, where the samples
give their mean window.

## The gate-RC family (closed)

In the gate-RC family (phalf and nhalf, form = 0) the pair works into diode loads with a
cross-coupled pair of ratio k, the comparator copies of gain K and ratio m hang on the load lines,
and a series rz and cz runs from each gate node to its rail. Its fallbacks are a second stage with
the copies on a link mirror (phalf2 and nhalf2, form = 1) and a turn-off aid (offaid, aid = 1 to 3).
No point met the structure table, for the three causes that the architecture, section Loop
structure, gives: a load-line pole at 0.5 to 2.1 MHz below the crossing, a crossing that moved from
0.5 MHz at sf_hot to 4.9 MHz at ff_cold_rwcs, and a gate capacitor of 1.4 pF slewed by the
comparator's standing current. The best figures, with the table under build/study/half_loop that
holds each, were these.

- In first_cut.md the first cut (k 0.8) had a least margin of -43.7 degrees, and the final schematic
  (k 0.2, rz 0.75 MOhm, cz 0.35 pF, outputs 12 / 0.5 and 4.8 / 0.5) 52 degrees, 0.0779 mV of ripple,
  2.06 us and 21.5 mV at tt, with a dead zone of 8.1 to 11 mV.
- In map.md 11 of 173 points meet every figure at tt, the best at 48.1 degrees
  (k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05). In corners.md that point keeps 23.6 degrees at
  ff_cold_rwcs and overshoots by 58.9 mV at sf_hot, and in mismatch.md its sides reach 2.65 to
  3.47 mV at mean plus 3 sigma with a closure margin of 3.2 to 5.83.
- In corners.md and mismatch.md, as quoted in the signoff/pending row build:loop_structure,
  k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5 misses the fewest (15 of 58 judged figures), with
  41, 34, 25.7 and 17.1 degrees at tt, ff_cold, fs_cold and ff_cold_rwcs, 27.2 degrees on the
  compact ladder, 36 mV of overshoot and 1.55 mV of ripple at sf_hot, sides up to 2.72 mV and a
  closure margin down to 2.57.
- In fallback_stage.md point B (stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd)
  holds 46.2 to 59.4 degrees at the five corners and ff_cold_rwcs with rppd and 80 um outputs, but
  its holds ripple by 1.1 to 3.5 mV and it draws 5.19 to 5.27 uA under mismatch (mismatch.md).
- In fallback_aid.md the aid (mode 1) cuts the turn-off at tt from 0.745 to 0.555 us and leaves the
  cold margins at 39.2, 30.7 and 22.1 degrees. Both fallbacks together draw 5.4 to 5.6 uA
  (fallback_both.md), and the hand estimate reads 0.81 to 0.91 of the simulated sigmas (hand_*.md).

The start for the engine and the rules taken from the family are in the project document Loop
structure. The trial groups fallback_aid_trials and fallback_stage_2_sweep1 to 6 were not run again
after both fallbacks were merged into one cell.sp. Each target writes its table to
build/study/half_loop.

| Target | Cases and conditions | Table |
|---|---|---|
| run | first_study at tt | first_cut.md, the first cut and its attempts |
| short | first_cut_half, first_cut and final at tt | short.md |
| plan | the seven rows of the first plan's loop-structure table at tt | plan.md |
| floor | plan_k0p01_m0p95, start and the floor points at tt, with the recovery bench | floor.md, the idle-half recovery |
| map | map_k, map_cz, map_wp and map_load, 173 points at tt | map.md, the trade at tt |
| corners | corner_rz, corner_gain, rppd and the candidates at all conditions | corners.md, 24 points at seven conditions |
| idle | the idle group, holds and recovery at all conditions | idle.md |
| stage | the four attempts of the second stage at all conditions | fallback_stage.md |
| mismatch | six points, 40 samples at tt, ss_hot and ff_cold | mismatch.md, sides, closure margin and iq_ua |
| aid | the three attempts of the turn-off aid and their points without it, all conditions | fallback_aid.md |
| aidtrials | the trials between the aid attempts at six conditions | fallback_aid_trials.md |
| both | the aid on the second-stage points of 32, 48 and 80 um | fallback_both.md |
| hand | hand estimate at 0.1 and 3.2 V and the factor of each side and level | hand_*.md, factors_*.md |

## Known limits of the benches

- The input chopper is not in the decks, and the output chopper of gatechop = 1 runs in phase 0
  only, so the chop bench and the error row are not run. The mismatch runs leave the devices that
  lie between the choppers (mm_ok = 0 in cell.sp) without mismatch instead, and the raw offset of
  the devices between the choppers is read by raw.sp alone.
- With the default trapezoidal integration of ngspice, a fast edge on a gate node leaves the PSP
  output PMOS with a false terminal current of tens of nA to 0.8 uA, which lasts microseconds. Gear
  integration removes it, and the same device alone does not show it. The two-stage runs integrate
  by Gear for this reason. The gate-RC runs keep the trapezoidal method, and the aided points of
  that family showed the false current in ioutp_ua at the end of the holds.
- ripple_mv is the peak-to-peak of out in the last 2 us of a hold, so a slow final approach that is
  still under way reads as ripple.
- turnoff_us reads never whenever both output devices still carry more than 1% of the peak late in
  the edge, and when the output never reaches the target of the edge, and not only when a gate fails
  to return.
- The cut bench narrows the output PMOS alone. Until the parameter cut was added it passed wp/10 to
  the whole buffer, so that the replicas of the clamps were cut as well, and the cut_settle_us of the
  prototype in the architecture (4.99 us at ss_hot) was read that way.
- The supply charge subtracts the ladder charge on the rising edge only and a standing current read
  before the first edge, and it includes each branch that draws more than at rest during the edge.
  It is a comparison for through_pc and is not judged.
- The gate capacitance of the nodes bench is read at 1 MHz with the branch on the gate node in place
  (the rz-cz branch of the gate-RC family, about 69 fF at 500 kOhm and 1.4 pF, or the Miller
  branch).
- The budget bench reads the branches at balance without load, and counts only the MOS devices with
  a drain, gate or source on vdd. The output NMOS returns its current to vss and is not in it.
- The tables print three significant digits. A figure just past its limit can print as the limit,
  and the misses column is judged on the full value.
- The compact ladder runs with the currents and the bias of column_buffer, not with a compact buffer
  of its own.
- Nothing was laid out. The prototype and the cases built on it keep devices narrower than the
  kit's 0.3 um (section Circuit), and the gate-RC family has floor devices 0.25 um wide at
  fl = 0.05. The points with wleast = 0.3 um have none.
- A slow swing of the holds without load (a period of about 6 us and several mV at tt on the first
  joined points) is read by ripple_mv over the last 2 us only, and a hold that ends at a quiet phase
  of the swing can read low. far_error_mv and ioff_na, read at the end of the hold, see the phase.
- The crossing study is not part of this study.
- A mismatch sample whose output device stays above 100 nA over the whole dead-zone sweep of 30 mV
  either side has no device window, and its row names it among the samples that did not run. Every
  mismatch row above holds all its samples.
- The output chopper's switches carry no current at balance, and their mismatch is drawn but does
  not enter the window.

## Not run

- 40 mismatch samples of balance_1, the shared attempts and the copies attempts. Their screens run 20
  samples at tt and ss_hot. No screen of shared_1, shared_2 or copies_2 was run, because copies_2
  oscillates at every condition and the other two have less margin than shared_3.
- The window-gain attempts under mismatch. Each misses the margin at every condition.
- The input chopper, and the output chopper in phase 1.
- The nodes bench on the two-stage preamp.
- The compact ladder with currents of its own (the 3 uA and 2 us rows of the compact
  specification). The compact cases run the currents of the main ladder.
- The chop, quiescent and deadzone benches with choppers, and the error row.
- The crossing study.

## Running

From the project root, with PDK_ROOT set:

    make -C study/half_loop test        # unit tests
    make -C study/half_loop two_stage   # every table of the two-stage preamp below
    make -C study/half_loop prototype   # the prototype at all conditions
    make -C study/half_loop kit         # zero, then the prototype and the three kit cases
    make -C study/half_loop zero        # zero bench of the kit cases and zero.py
    make -C study/half_loop headroom    # wider line loads and the second-pair tail
    make -C study/half_loop compact     # the Miller elements on the compact ladder
    make -C study/half_loop clamp       # clamp_1, clamp_2 and clamp_3, each with rest.py
    make -C study/half_loop return      # return1, return2 and return3
    make -C study/half_loop combined    # the Miller elements on the held clamps
    make -C study/half_loop joined      # joined_1, joined_2 and joined_3
    make -C study/half_loop two_stage_mismatch   # 40 samples of the best joined point
    make -C study/half_loop moves       # every attempt of the moves at all conditions
    make -C study/half_loop chop_1_mismatch      # 40 samples of an attempt, here the chosen point
    make -C study/half_loop copies_1_screen      # 20 samples of an attempt at tt and ss_hot
    make -C study/half_loop raw         # raw offset of each half, 40 samples at tt
    make -C study/half_loop hand_two_stage       # hand estimate against make chop_1_mismatch
    make -C study/half_loop plot        # the worst side against the least margin, into doc/
    make -C study/half_loop study       # the gate-RC family: plan, floor, map, corners, idle, stage, aid, both, mismatch and hand

`make test` runs the unit tests of the figures, the probe and the zero bench, the corner handling,
the mismatch statistics, the plot, the two-stage figures with the bias scale and the device
widths, and the raw offset and hand estimate of the two-stage preamp (test_hand2.py). The probe, zero, bias-scale and width tests run ngspice on small decks and need PDK_ROOT.
`make` alone runs test, run and study. `make two_stage` took about 80 minutes on eight cores with
JOBS=8.

The Makefile sets PDK=ihp-sg13g2 and one ngspice thread, and run.py runs JOBS decks at once (4
unless JOBS is given). Every run gets its own folder under build/study/half_loop/CORNER/CASE/RUN
with a copy of the kit's .spiceinit, the decks, corner.sp and case.sp, and a mismatch sample under
build/study/half_loop/CORNER/CASE/sNN/RUN. The figures of each case go to TABLE.json in its case
folder and the tables of all cases to build/study/half_loop/TABLE.md, where TABLE is the name that
the make target passes with --table. rest.py reads TABLE.json and writes TABLE_rest.md. With
--samples the benches are fixed to hold and deadzone, or idle and deadzone on a two-stage case. run.py returns a failure when a run breaks or
a figure cannot be read, and when a case given with --require misses a limit. hand.py returns a
failure when a hand estimate and the mismatch run differ by more than a factor of 1.5.
