# Loop of the class-B buffer

This study simulates the loop of column_buffer with the IHP SG13G2 kit models (sg13_hv_nmos,
sg13_hv_pmos, cap_cmim, rhigh and rppd). The buffer is the class-B buffer of Driver Circuits Design
for TFT-LCD Display, section 3.3. A preamp of two halves compares the input with the output, two
current-mirror comparators turn its currents into the gate voltages of the output PMOS and NMOS, and
the mirror ratio m holds both gates off at balance. The chop phase is fixed in each run, and the
input chopper is drawn only where the loop bench runs in both phases.

The preamp is the two-stage preamp of the architecture, sections The buffer and Loop structure. In
each half the input pair works into two diode line loads in strong inversion, and a second pair in
weak inversion steers its tail between two diode nodes, on which the comparator copies hang. Two
rectifiers feed the positive part of the difference of the second pair's branch currents back into
its tail. Each gate node carries a Miller capacitor and a nulling resistor to out, held clamps keep
each gate short of its output device's threshold, and a gate return brings the gate of the device
being turned off back to rest. The bias source models the generator of the architecture.

The benches judge the preamp against the structure table of the architecture, section Loop
structure, with the window read from the currents of the two output devices. No point meets the
table at every condition and under mismatch with kit elements only. The chosen point of the preamp
is the chopped point at m = 0.8 of `make ratio_1`, the point of the project document Loop structure.
Its output stage is split as in the architecture, section Study result and the split output stage,
and the chosen split point, holds_2, takes R_c as a tracking pair (section The split output stage).
The two-stage points without the split, the split points with a fixed R_c and the gate-RC family are
closed, and their cells and make targets stay in the study.

## Circuit

cell.sp builds the two-stage preamp in the subcircuit buffer when form = 2. The buffer contains the
PMOS-input half (ptwo), the NMOS-input half (ntwo), the clamps (heldclamps, or clamps in the
prototype), the gate return (gatereturn and holdsense), the output stage (outstage) and the Miller
branches. The ladder is a bench element. Widths are the total width over all fingers, as the kit's
w parameter counts them. The sizes below are those of the case prototype, and section The chosen
point of the two-stage preamp lists the parameters in which the chosen point differs.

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
between the choppers, which cancel their offset. So do the diode devices with gatechop = 1 and the
middle loads and third pair with stages = 3. The other devices keep the kit's mismatch.

The prototype draws some rectifier, return and clamp copies below the kit's least width of 0.3 um.
With wleast = 0.3 um those copies take 0.3 um or the width and length of the diode they copy, and
the copies at m below it are drawn longer instead. test_two_stage.py expects no device narrower than
0.3 um in the netlist of the start point of the moves.

The NMOS-input half is the mirror image of ptwo, with each device type swapped. Its tail is 3 / 4
with 3 fingers on nref, its pair 28 / 2 with 4 fingers (bulk at vss), its line loads 2.5 / 10 and
its second pair 8 / 1. Its base tail xtail2 is a 2 / 4 sg13_hv_pmos copy of bias. The diode nodes da
and db, the copies of da that pull gn and gp down, the link xlink and the image ximage are
sg13_hv_nmos of 0.4 / 10, and the rectifier copies xr1n and xr2n 0.2 / 10. The link diode dp, the
image diode dpa, the diodes u1 and u2 and the rectifier copies xr1p and xr2p are sg13_hv_pmos of
0.8 / 5 (0.4 / 5 for the rectifier copies), with xupn at m (0.68 / 5) to gn and xupp at 1/m
(0.94 / 5) to gp. The boost devices are sg13_hv_pmos of 0.96 / 5. Here u2 carries the excess for out
above in and feeds rup, and u1 feeds rdn, through copies of half the copy size (sg13_hv_pmos
0.4 / 2.5, sg13_hv_nmos 0.2 / 5). The held boost uses sg13_hv_pmos switches of 8 / 1, gated by
psensep and nsense, and an xhold of 1 / 1 on bias.

### Clamps

With clamp = 2 the subcircuit heldclamps holds each replica at the largest drain voltage of its
output device. The PMOS replica xrepp (sg13_hv_pmos, wp/4 by lo, 2 / 0.5 at wp = 8 um) has its gate
on rp and its drain on the NMOS diode yp (1 / 4) near vss. Its current is mirrored by xturnp into
the PMOS diode tp (1 / 4 each) and pushed back into rp twice over by xpushp (2 / 4). The level shift
xshiftp (sg13_hv_pmos, shiftp x 1 um by 2 um, bulk at its source rp) carries the 20 nA that xsinkp
(sg13_hv_nmos 0.5 / 20 on nref) draws from refp, so the replica settles at half that current. The
clamp xclampp (sg13_hv_pmos 1 / 2, source and bulk at gp, drain at vss) keeps gp from rising past
the level that refp sets. A cap_cmim of 13 by 13 um (about 0.25 pF) on rp must be kept, because
without it the replica loop oscillates. With tilt = 1 a second sink (xtiltp, sg13_hv_nmos 1 / 1 with
its gate at in, and xsinktp, 0.5 / 20) doubles the PMOS shift current once the input passes about
0.5 V, where the NMOS-input half adds its excess to gp. The NMOS side is the mirror image, with the
replica xrepn at wn/2 (1.6 / 0.5), xpulln of 2 / 4, xshiftn of shiftn x 1 um by 2 um, the source
xsourcen (sg13_hv_pmos 1 / 20 on bias), the clamp xclampn (sg13_hv_nmos 1 / 2) on gn and a cap_cmim
of 13 by 13 um on rn.

With clamp = 1 the subcircuit clamps of the prototype uses diode replicas of the output devices
(wp or wn by lo) and level shifts of 4 / 0.5 and 2 / 0.5 on 20 nA from xsink (0.1 / 4) and xsource
(0.2 / 4) to set the gates of the clamps xclampp (1 / 0.5) and xclampn (0.5 / 0.5).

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

With gatechop = 1 each half draws the output chopper at the gates of its copies. The copies of da
(xupp and xupn or xdownn and xdownp, ximage, and the first rectifier copy) take their gates from the
line ca, and the link and the second rectifier copy from the line cb. Four transmission gates of
0.5 / 0.5 um devices (xs1n to xs4p) connect ca to da and cb to db in phase 0, and ca to db and cb to
da in phase 1. The diode devices xda and xdb then lie between the choppers and are drawn with
mm_ok = 0. The buffer holds chop and chopb at the rails by two sources set by phase. Without the
input chopper (inchop = 0) only phase 0 closes the loop with the right sense. With gatechop = 0 both
lines are tied to the diode nodes by 0 V sources.

Two options serve closed cases only. stages = 3 draws a third pair between the choppers, and
onecopy = 1 draws the NMOS-input half as nshared, an NMOS second pair on the diode nodes of the
PMOS-input half.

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

With kit = 3 each triode device is gated by a replica diode that hangs from its gate node
(sg13_hv_pmos 0.5 / 70 on gp, sg13_hv_nmos 0.5 / 100 on gn), so its overdrive holds while the gate
swings.

The ladder is five equal sections of a series resistor rsec and a capacitor csec to ground, from the
near end out to the far end far. The corner table gives its values.

### Split output stage and input chopper

The buffer's ports are in, fb (the feedback input of both halves), sdrv (the small stage's drain),
drv (the output drains), vdd, vss and bias. The benches tie fb and sdrv to one node fb and put the
ladder on drv, which they call out. With split = 0, a 0 V source (vsplit) ties sdrv to drv, so that fb
is out and the cases without the split are unchanged.

With split = N > 0 the output stage is split as in the architecture, section The buffer. xoutp and
xoutn are drawn as N fingers (wp and wn wide in all, each finger wp/N or wn/N), and the small stage
xsmallp and xsmalln is one more finger of each (wp/N and wn/N by lo) on the same gates, draining into
sdrv. The subcircuit compres draws R_c (rc) from sdrv to drv, so that for small signals the loop sees
R_s = R_c / (N + 1) in series with the ladder. The Miller branches stay between the gates and drv.
The cut bench narrows the big PMOS alone (wp / cut over its N fingers), and the small stage and R_c
keep their sizes. vsmallp and vsmalln read the small stage's currents.

| rckind | R_c |
|---|---|
| 0 | ideal resistor rc (reference cases only) |
| 1 | rhigh, 1 um wide, (rc - 160 Ohm) / 1478 Ohm/um long (13.4 um at 20 kOhm) |
| 2 | rppd, 1 um wide, (rc - 70 Ohm) / 256.9 Ohm/um long (77.6 um at 20 kOhm) |
| 3 | a triode pair, an sg13_hv_nmos and an sg13_hv_pmos of 1 um width from sdrv to drv, each gated by a 20 nA replica diode (0.5 / 20) whose source is drv |
| 4 | the tracking pair: rc in rhigh, and in parallel an sg13_hv_nmos and an sg13_hv_pmos switch of track um by 1 um, each gated by a 0.5 / 1 um diode whose source is drv and fed with copies of both output devices |

The lengths of rhigh and rppd come from the kit's typical resistance at 27 C, so R_c moves with the
resistor section and the temperature of each condition. Each device of the triode pair alone is
about 2 rc at tt, and near a rail one device and its replica drop out.

In the tracking pair each diode carries a copy of a third of a small-stage finger of each output
device (one on its own gate, the other through a mirror), so its switch conducts in
proportion to the current of both output devices. R_c is then rc near rest and falls as the output
devices' transconductance rises, which is the compensation that tracks the output current of the
architecture (section Study result and the split output stage). The NMOS diode is fed from vdd and
the PMOS diode drains towards vss, so their currents into drv cancel where both conduct. Near a rail
one diode and its switch drop out, as in the triode pair.

With ilimit > 0 each small-stage device has a series limiter in its source. xlimitp (sg13_hv_pmos,
ilimit / 0.2 uA times 2 um by 4 um) is gated by bias, and xlimitn (sg13_hv_nmos, ilimit / 0.1 uA
times 0.5 um by 4 um) by the diode xlimitd (0.5 / 4), which xlimitref (sg13_hv_pmos 1 / 4 on bias)
feeds with half the bias current. At 2 uA they are 20 / 4 and 10 / 4. The limit follows the bias
scale of the condition, and the reference branch adds 0.1 uA to the supply at tt.

With inchop = 1 the buffer draws the input chopper ahead of both halves, eight 0.5 / 0.5 um devices
(xi1n to xi4p) that pass in to the first pairs' input gates and fb to their feedback gates in phase
0, and cross them in phase 1. Together with the output chopper of gatechop = 1 both chop phases then
close the loop with the right sense. With inchop = 0 two 0 V sources take the place of the switches.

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
| w1p, w1n | total widths of the first pairs of the PMOS-input and NMOS-input halves | 24 um, 28 um |
| cut | the output PMOS alone is drawn wp / cut wide (10 in the cut bench) | 1 |
| wleast | least device width of the rectifier, return and hold-sense copies, and of the tail2 copies of the PMOS-input half (0 keeps the drawn sizes) | 0 |
| base | width of the base tail xtail2 against its drawn 1 um (NMOS) or 2 um (PMOS), so the base current in multiples of the bias | 1 |
| stages | 2, or 3 for a third stage between the choppers (a closed case) | 2 |
| tailm, wmp, wmn, lm, w3p, w3n | the sizes of the third stage (stages = 3) | 1, 0.5 um, 0.5 um, 10 um, 4 um, 8 um |
| gatechop | 1 draws the output chopper at the gates of the copies and of the link, so that xda and xdb lie between the choppers | 0 |
| phase | chop phase of gatechop, which holds chop and chopb at the rails | 0 |
| onecopy | 1 draws the NMOS-input half as nshared, without copies of its own | 0 |
| inchop | 1 draws the input chopper ahead of both halves | 0 |
| split | N, the big stage's fingers against the small stage's one (0 for no split) | 0 |
| rc | R_c from the small stage's drain to out | 4 kOhm (unused) |
| rckind | element of R_c (0 ideal, 1 rhigh, 2 rppd, 3 triode pair) | 0 |
| ilimit | current limit of each small-stage device at the bias of 0.2 uA (0 for no limiter) | 0 |
| fingers | 1 draws the big stage as N fingers, 0 as one finger of wp and wn (a reference case) | 1 |
| limitfixed | 1 holds ilimit at every condition instead of the bias scale (a reference case) | 0 |
| track | width in um of each switch of the tracking pair (rckind = 4) | 0 |

## Bias model

The architecture takes the bias from a generator shared by the channels, whose current is
proportional to absolute temperature over an rppd resistance (the architecture, section The buffer).
The decks model it by an ideal source ibias that sinks 0.2 uA (BIAS_A in run.py) from the node bias.
In a case with scaled = 1, run.bias_current multiplies this current by the scale of the condition,
which is T / 300.15 K times the ratio of the typical rppd resistance at 27 C to the rppd resistance
at the condition's resistor section and temperature. CORNERS in run.py holds the scale, which the
corner table lists. A name with the prefix compact_ takes the scale of its corner. The gate-RC cases
have scaled = 0.

BiasScaleTest in test_two_stage.py reads in ngspice the resistance of an rppd of 0.5 um by 200 um
at the resistor section and temperature of each entry of CORNERS, and each scale in CORNERS must
agree within 1 percent with the scale formed from these resistances.

## Benches

The decks of the two-stage preamp integrate by Gear (`.options method=gear` in case.sp), because the
default trapezoidal integration leaves the output PMOS with a false current of tens of nA for
microseconds after a gate edge, which the currents at the end of a hold read (73 nA reversed against
14.5 nA with Gear, in a hold at 3.2 V at tt). The gate-RC cases keep the default, and the aided
points of that family showed the false current in ioutp_ua at the end of the holds.

Every deck but probe.sp includes corner.sp, which run.py writes for the condition of the run, and
case.sp with the parameters of the case, and runs at 3.3 V. The loop deck combines a run with
voltage injection (Tv) and one with current injection (Ti) as in Middlebrook's general double
injection.

| Deck | Method | Figures |
|---|---|---|
| loop.sp | ac from 10 Hz to 1 GHz, a 0 V source between the output drains and out and a current source into the drains, T = (Tv Ti - 1) / (Tv + Ti + 2). Input at 0.1, 1.65 and 3.2 V, 1 uA sourced and sunk at out. It cuts the loop only without the split. | gain_db, ugf_mhz, pm_deg (least margin of all crossings), lags, operating point |
| fbloop.sp | the same double injection on the wire from fb to both halves: the 0 V source between fb and the halves' feedback input, the current source into fb | the same figures without the ladder's phase, rs_kohm and drop_mv with the split |
| fbloop.sp, fbslow | the same with 30 nA sourced and sunk at out instead of 1 uA | pm30_deg, ugf30_mhz and the other figures with the suffix _30n |
| probe.sp | the same probe on a loop of known gain | compared with the analytic gain by test_probe.py |
| nodes.sp | feedback opened for ac, current into the conducting gate node and the load lines | conductance at 10 Hz, capacitance at 1 MHz, pole |
| tran.sp, hold | levels 0.1, 1.65 and 3.2 V entered at 1 us by a full-range step and by a 20 mV step, held 10 us, with 0, +1 and -1 uA of load. Four more holds without load enter from the other side. | ripple_mv (peak-to-peak of out in the last 2 us), far_error_mv (far end minus input), iq_ua (supply current over the last 1 us, bias included), node voltages and output-device currents (ioutp_ua, ioutn_ua) at the end of each hold without load |
| tran.sp, quiescent | 0.8 and 2.5 V entered by a 20 mV step from below and by a full-range step, no load | iq_ua and the end-of-hold figures |
| tran.sp, step | 0.1 V to 3.2 V at 1 us, back at 6 us, read at the far end | settle_us (slower edge, until the far end stays within 10 mV), overshoot_mv, turnoff_us (slower edge, from out crossing the target until the driving output device carries less than 1% of its peak current), through and supply charge, ring-down |
| tran.sp, cut | the step with the output PMOS alone cut tenfold (cut = 10), the replicas keeping wp | cut_settle_us, cut_overshoot_mv |
| deadzone.sp | out held by a source at the level, in swept by 30 mV either side in 0.1 mV steps, also at the two fade levels | lower_device_mv and upper_device_mv (where the output NMOS falls below and the output PMOS rises above 100 nA, referred to fb), window_mv, the trip points of the summed current at out (lower_mv, upper_mv), gate rest |
| fade.sp | out tied to in, in swept from 0.05 to 3.25 V in 5 mV steps | level_v (input at which a half's first-pair current has fallen to half its value at 1.65 V), fade_start_v (the same at 0.9) |
| budget.sp | operating point at 0.1, 1.65 and 3.2 V with out held at the input, no load | isupply_ua, one line a branch, vds_p_mv and vds_n_mv (least drain-source voltage of each first pair), vds_mv (that of the working pair) |
| zero.sp | ac from 1 kHz to 100 MHz at 0.1, 1.65 and 3.2 V with out held at the input, each Miller branch read as gate voltage over branch current | r_mohm, c_pf (at 10 kHz), zero_khz, branch_khz (branch phase at -45 degrees) |

With inchop = 1 each loop bench runs in both chop phases (runs named with _phase1 for phase 1),
and pm_deg is the least margin over the levels, the load signs and the phases. With the split the
loop runs on fbloop.sp alone, because the bench at out leaves the small stage's path through fb
closed. Where a case runs both benches, the summary row adds the least margin of each (pm_out_deg,
pm_fb_deg) and their gap (loop_gap_deg). Without the split both benches cut the same single loop, so
their margins must agree. rs_kohm is R_c times the small stage's share of the conducting type's
current, and drop_mv is fb less out at the operating point, the small stage's current times the R_c
that it meets, whatever the element. The margin at 30 nA (pm30_deg, the least over the same runs) is
reported beside the row at 1 uA and is not judged, since the ripple of the holds judges that regime.

nodes.sp, the recovery bench and the decks pairs.sp, sigma.sp and diodes.sp serve the gate-RC
family. The figures that the two-stage preamp adds are read as follows.

- through_pc is the larger over both edges of the smaller output-device current, integrated from
  the edge to the next edge or the end of the record. supply_rise_pc and supply_fall_pc bound it
  from the supply side.
- ioff_na is the larger output-device current at the end of the holds without load and of the
  quiescent runs. Each output current is the sum of both stages, and so are the through charge and
  the turn-off.
- inet_na is the net current of both stages into the line at the end of those runs (PMOS less NMOS,
  positive when sourced), judged by its largest magnitude. With the split, small_na is the small
  stage's net current at its sources and rc_mv the drop across R_c (fb less out) at the same
  instant. The drop also carries the junction currents on fb, so it differs from small_na times R_c
  by 0.2 to 0.3 nA times R_c at 0.1 and 3.2 V (split_4 at tt and ss_hot).
- The device window is referred to fb. The sweep holds out and raises in, and each side is read at
  the input offset where the device passes 100 nA, less the drop across R_c at that point (drop in
  deadzone.dat). Without the split the drop is zero.
- window_mv is the least device window and side_mv the largest side in magnitude over 0.1, 1.65 and
  3.2 V and the two fade levels. The dead-zone sweep at a fade level runs around level_v, which
  fade.sp finds in the same folder at each condition.
- vds_mv is judged at 0.1 V and 3.2 V only, where one half works alone.
- The budget assigns each MOS device with a terminal on vdd to a branch by its instance path
  (BRANCHES in run.py). The lines are `bias input`, `references`, `first pairs`, `second pairs`,
  `copies, links and rectifiers`, `clamps and replicas`, `gate return`, `split stage` (the limiter's
  reference and the triode pair's replica feed) and `output devices` (the output PMOS of both stages). They must add up to the supply current within 1% and 1 nA, or the run fails.
- The gate rest, from the dead-zone sweep, gives each gate at zero offset, how far it rests short
  of passing 100 nA and the device current there. rest.py writes them to TABLE_rest.md. The
  ring-down of the step is recorded and not judged.

A run of two-stage cases writes the summary rows with their misses, the sides at each level, the
headroom with the charges, and the budget lines to build/study/half_loop/TABLE.md.

### Mismatch runs

With --samples, run.py runs each case at each condition once for every sample, with the mismatch
sections of the kit's corner libraries and `.option seed` at 1000 plus the sample number. On a
two-stage case the benches are idle (the hold bench without its loaded runs) and deadzone at 0.1,
1.65 and 3.2 V and at the fade level of each half of each sample. Every device outside the choppers,
the Miller elements included, draws its mismatch, and those between them carry mm_ok = 0 (section
Circuit). `make NAME_mismatch` runs 40 samples at tt, ss_hot and ff_cold, and `make NAME_screen` 20
samples at tt and ss_hot, whose sigmas carry about 16 % of sampling error against 11 % with 40. A
split case runs fbloop, idle, step and deadzone in each sample, so its ripple is that of the holds
without load. The level table of a run gives the mean, the sigma and mean plus 3 sigma of each side,
and the window and closure margin, at each level.

## Judged limits

The summary row of a two-stage case judges these figures. The misses column names each figure past
its limit, and any run that did not finish. The limits are those of the architecture, section Loop
structure, except the 3.5 uA at tt (section Budgets), the compact ladder's figures (section
Specification), vds_mv (section Headroom at the ends of the range) and loop_gap_deg, the agreement
that the two loop benches must reach on one circuit.

| Figure | Value judged | Limit |
|---|---|---|
| pm_deg | least margin of the six loop runs | at least 45 degrees |
| ripple_mv | largest of all holds | at most 1 mV |
| settle_us | slower edge of the full-range step | at most 3 us, 2 us on the compact ladder |
| overshoot_mv | larger edge of the full-range step | at most 30 mV |
| iq_ua | largest over the holds without load and the quiescent runs | at most 5 uA, 3.5 uA at tt, 3 uA on the compact ladder |
| turnoff_us | slower edge of the full-range step | at most 0.6 us |
| through_pc | larger edge of the full-range step | at most 15 pC |
| ioff_na | largest output-device current at the end of the holds without load and the quiescent runs | at most 50 nA |
| inet_na | largest net current of both stages into the line at the end of the same runs, in magnitude | at most 25 nA, 12.5 nA on the compact ladder |
| rc_mv | largest drop across R_c at the end of the same runs, in magnitude (split only) | at most 0.1 mV |
| window_mv | least device window over the five levels | above 0 |
| side_mv | largest device-window side in magnitude over the five levels | at most 1.8 mV |
| far_error_mv | largest magnitude at the end of the holds without load | at most 1.8 mV |
| vds_mv | least first-pair drain-source voltage of the working half at 0.1 V and 3.2 V | at least 150 mV |
| loop_gap_deg | least margin of fbloop.sp less that of loop.sp, where both run | at most 1 degree in magnitude |

run.limits_for picks the set of each condition. The trip points of the summed output current are
not judged.

A mismatch run judges the mismatch rows of the structure table in one row per case and condition.

| Figure | Read as | Limit |
|---|---|---|
| side_3sigma_mv | the largest magnitude of mean plus 3 sigma over both device-window sides and the five levels | 2.3 mV at most |
| closure_sigma | the least window mean over window sigma over the five levels | 5 at least |
| iq_ua | the largest supply current over the holds of every sample | 5 uA at most |
| ioff_na | the largest output-device current at the end of a hold without load over every sample | 50 nA at most |

A split case also judges pm_deg, settle_us and ripple_mv of each sample by the limits of the nominal
runs, each as the worst sample's worst figure with that sample named, and reports the largest inet_na
and rc_mv over the samples. A sample with a run that failed, a device window
that could not be read or no device currents fails the row, which then names the samples that did
not run, and a sample without a margin or a step stops the run.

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
phase margin, where rhigh is about 1.45 times its typical value. The prefix compact_ puts the compact
ladder on any corner. The six conditions other than compact_tt form the main ladder.

## The split output stage

The split points are the chosen point with the input chopper drawn (inchop = 1) and the output stage
split. Each is a named case of its own group in run.py and a make target of the same name, run on
the tree of this manual at all seven conditions. The loop runs in both chop phases, and the figures
of each run are in TABLE.json under its case folder. The points of `make split` with a fixed R_c are
closed (the last subsection), and the attempts at their misses below start from split_6.

### Check of the loop bench

`make loop_check` runs loop.sp and fbloop.sp on the chosen point with the input chopper (case
loop_check) at the six conditions of the main ladder, in both chop phases. Without the split both
benches cut the same single loop, and their least margins agree to 1e-7 degrees (44.3, 38.4, 32,
31, 30.2 and 24.4 degrees at tt, ss_hot, ff_cold, sf_hot, fs_cold and ff_cold_rwcs). Both phases
read the same margin at every level, load and condition, and the input chopper costs 0.4 to 0.8
degrees against `make ratio_1`.

### Attempts at the misses of the split

The attempts start from split_6 (N = 3, R_c of 20 kOhm in rppd, a 2 uA limit), and `make
split_attempts` runs all nine. They ran with JOBS=2 or 3 beside the mismatch run, with the benches
fbloop, fbslow, hold, step, cut, deadzone and budget, and the settling attempts without deadzone and
budget.

| target | miss | change |
|---|---|---|
| `make margin_1` | margin | the nulling resistors in rppd instead of rhigh (kit = 2) |
| `make margin_2` | margin | margin_1 with Miller capacitors of 0.7 pF |
| `make margin_3` | margin | margin_2 with N = 2 and R_c of 15 kOhm |
| `make holds_1` | holds | margin_2 with R_c as the tracking pair, rc = 200 kOhm, switches of 8 / 1 um |
| `make holds_2` | holds | the same with switches of 3 / 1 um, the chosen split point |
| `make holds_3` | holds | the same with switches of 2 / 1 um |
| `make settling_1` | settling | holds_2 without the limiter |
| `make settling_2` | settling | holds_2 with a 4 uA limit |
| `make settling_3` | settling | holds_2 with a 1 uA limit |

#### Margins at 1 uA and 30 nA

The least pm_deg and pm30_deg of each condition, over the three levels, both load signs and both
phases.

| target | tt | ss_hot | ff_cold | sf_hot | fs_cold | ff_cold_rwcs | compact_tt |
|---|---|---|---|---|---|---|---|
| `make margin_1` | 53.9 / 4.7 | 50.5 / 4.72 | 43.5 / 4.76 | 46.8 / 9.19 | 47.6 / 3.46 | 45 / 6.59 | 35.2 / -21.1 |
| `make margin_2` | 56.4 / 1.04 | 52.2 / 0.808 | 48 / 1.24 | 48.4 / 5.53 | 51.6 / 0.0404 | 48.9 / 3.48 | 38.9 / -26.1 |
| `make margin_3` | 55.2 / 2.86 | 51.1 / 2.92 | 49.3 / 2.42 | 47.5 / 7.43 | 53.3 / 1.33 | 50.7 / 4.36 | 37.8 / -23.5 |
| `make holds_1` | 44.6 / 23.9 | 41.9 / 20.9 | 44.4 / 25.7 | 40.5 / 24.4 | 45.4 / 24.9 | 43.4 / 24.1 | 26.2 / -6.18 |
| `make holds_2` | 58.6 / 50.5 | 56.6 / 44.2 | 52.7 / 53.1 | 55.6 / 46.2 | 57.7 / 55.3 | 54.3 / 56.7 | 40.4 / 16.3 |
| `make holds_3` | 63.5 / 59 | 66 / 52.3 | 47.8 / 60.8 | 64.4 / 53.6 | 49.6 / 64.2 | 44.9 / 66.9 | 48.9 / 24.7 |
| `make settling_1` | 60.7 / 52 | 70.4 / 45.6 | 41.2 / 54.8 | 67.8 / 47.6 | 34.5 / 57.2 | 27.9 / 58.8 | 54.3 / 17.8 |
| `make settling_2` | 64.5 / 51.2 | 62.8 / 44.9 | 49.1 / 53.9 | 61.2 / 46.9 | 52.3 / 56.2 | 48.4 / 57.7 | 46.3 / 17 |
| `make settling_3` | 50 / 49 | 47.9 / 42.8 | 48.9 / 51.4 | 47.3 / 44.9 | 49.3 / 53.4 | 46.1 / 54.5 | 31.1 / 14.8 |

#### Other figures of the attempts

Each figure is the range over the six conditions of the main ladder, and misses counts the figures
past their limits there. The settling attempts do not run deadzone and budget, so their counts leave
out the window, the sides and the headroom.

| target | misses | settle_us | overshoot_mv | ripple_mv | iq_ua | ioff_na | inet_na | rc_mv | side_mv | far_error_mv | turnoff_us | cut_settle_us | compact misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `make margin_1` | 26 | 2.39 to 2.69 | 3.13 to 7.02 | 0.979 to 2.77 | 2.4 to 4.42 | 38 to 103 | -93.7 to -14.4 | -0.507 to -0.0629 | -2.46 to -1.33 | 1.36 to 3.06 | 0.23 to 0.525 | 2.65 to 3.62 | 9 |
| `make margin_2` | 31 | 2.36 to 2.68 | 3.72 to 8.04 | 1.45 to 3.49 | 2.42 to 4.45 | 46.8 to 137 | -127 to -34.1 | -0.687 to -0.148 | -2.46 to -1.33 | 1.93 to 3.04 | 0.22 to 0.35 | 2.73 to 3.69 | 9 |
| `make margin_3` | 30 | 2.24 to 2.64 | 4.1 to 7.64 | 1.37 to 3.55 | 2.42 to 4.46 | 47.2 to 128 | -117 to -33.5 | -0.631 to -0.146 | -2.36 to -1.31 | 1.77 to 3.14 | 0.33 to 0.58 | 2.63 to 4.37 | 9 |
| `make holds_1` | 25 | 2.02 to 3.96 | 2.26 to 13.7 | 0.358 to 1.1 | 2.4 to 4.42 | 42 to 59 | -29 to 17 | -0.727 to 0.594 | -2.46 to -1.33 | 0.955 to 3.12 | 0.33 to 0.485 | never | 9 |
| `make holds_2` | 16 | 2.09 to 2.37 | 0.194 to 8.69 | 0.472 to 1.6 | 2.41 to 4.44 | 42.3 to 52.7 | -22.7 to 16.7 | -0.818 to 0.63 | -2.47 to -1.32 | 1.02 to 2.5 | 0.315 to 0.485 | never | 9 |
| `make holds_3` | 17 | 2.19 to 2.49 | 0 to 6.84 | 0.377 to 1.64 | 2.42 to 4.44 | 44.9 to 54 | -21.1 to 17.7 | -0.724 to 1.01 | -2.47 to -1.32 | 1.19 to 2.52 | 0.295 to 0.485 | never | 7 |
| `make settling_1` | 27 | 3.05 to 3.17 | 0 to 2.5 | 0.368 to 1.3 | 2.34 to 4.31 | 43.5 to 53.3 | -22.1 to 17.1 | -0.781 to 0.919 | not run | 1.23 to 2.54 | 0.175 to never | never | 7 |
| `make settling_2` | 14 | 2.19 to 2.53 | 0 to 7.35 | 0.407 to 1.62 | 2.41 to 4.44 | 42.9 to 52.9 | -22.1 to 16.8 | -0.802 to 0.729 | not run | 1.09 to 2.53 | 0.285 to 0.47 | never | 8 |
| `make settling_3` | 15 | 2.06 to 3.63 | 0.36 to 11.6 | 0.511 to 1.5 | 2.41 to 4.44 | 41.2 to 53.1 | -23.5 to 16.4 | -0.832 to 0.538 | not run | 1.14 to 2.42 | 0.325 to 0.49 | never | 9 |

### The chosen split point

holds_2 misses the fewest figures of the points run with every bench, 16 at the six conditions of
the main ladder against 20 of the best point of `make split`: N = 3, a 2 uA limit, 0.7 pF in
cap_cmim and 0.3 MOhm in rppd, and R_c as the tracking pair with rc = 200 kOhm in rhigh (1 um wide,
135 um long) and switches of 3 / 1 um (`make holds_2`, holds_2.md):

| corner | pm_deg | pm30_deg | ripple_mv | settle_us | overshoot_mv | turnoff_us | iq_ua | ioff_na | inet_na | rc_mv | window_mv | side_mv | far_error_mv | cut_settle_us | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 58.6 | 50.5 | 1.18 | 2.2 | 3.99 | 0.315 | 3.39 | 52.7 | 13.7 | 0.461 | 2 | -1.78 | 1.73 | never | ripple_mv ioff_na rc_mv |
| ss_hot | 56.6 | 44.2 | 1.6 | 2.22 | 8.69 | 0.34 | 4.04 | 52.7 | -22.7 | -0.818 | 2.81 | -2.39 | 2.5 | never | ripple_mv ioff_na rc_mv side_mv far_error_mv |
| ff_cold | 52.7 | 53.1 | 0.472 | 2.32 | 0.194 | 0.43 | 2.93 | 50.8 | 16.7 | 0.489 | 1.45 | -1.32 | 1.29 | never | ioff_na rc_mv |
| sf_hot | 55.6 | 46.2 | 0.9 | 2.09 | 5.57 | 0.345 | 4.44 | 52.1 | -21.4 | -0.627 | 2.75 | -2.47 | 2.16 | never | ioff_na rc_mv side_mv far_error_mv |
| fs_cold | 57.7 | 55.3 | 0.645 | 2.37 | 1.62 | 0.475 | 2.64 | 45.8 | 12.1 | 0.467 | 1.54 | -1.38 | 1.02 | never | rc_mv |
| ff_cold_rwcs | 54.3 | 56.7 | 0.654 | 2.34 | 0.706 | 0.485 | 2.41 | 42.3 | 13.8 | 0.63 | 1.67 | -1.41 | 1.27 | never | rc_mv |
| compact_tt | 40.4 | 16.3 | 2.84 | 2.55 | 69.9 | 0.28 | 3.42 | 52.3 | 25.3 | 1.07 | 2 | -1.78 | 2.38 | never | pm_deg ripple_mv settle_us overshoot_mv iq_ua ioff_na inet_na rc_mv far_error_mv |

fb less out over the load gives the R_s that the load meets, 7.1 to 26.3 kOhm at 1 uA and 19.4 to
64.3 kOhm at 30 nA.

### The chosen split point under mismatch

`make split_mismatch` runs 40 fixed-seed samples at tt, ss_hot and ff_cold and 20 at ff_cold_rwcs
(split_mismatch.md and split_mismatch_rwcs.md), with the small stage, the limiters, the tracking pair
and R_c drawn with mismatch. At ff_cold_rwcs, where the table judges the margin, the settling and the
ripple alone, the samples run fbloop, idle and step.

| corner | samples | side_3sigma_mv | side_at | closure_sigma | iq_ua | ioff_na | pm_deg | pm_deg_sample | settle_us | ripple_mv | ripple_mv_sample | inet_na | rc_mv | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 2.89 | lower at 3.2 V | 3.6 | 3.56 | 106 | 49.1 | s38 | 2.29 | 1.47 | s03 | -88.3 | -1.62 | side_3sigma_mv closure_sigma ioff_na ripple_mv |
| ss_hot | 40 | 4.08 | lower at 3.2 V | 6.07 | 4.2 | 87.2 | 53.2 | s12 | 4.07 | 2.03 | s12 | -72.2 | -1.67 | side_3sigma_mv ioff_na settle_us ripple_mv |
| ff_cold | 35 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | s02 did not run s03 did not run s07 did not run s22 did not run s39 did not run |
| ff_cold_rwcs | 20 | not run | not run | not run | 2.55 | 270 | 16.8 | s04 | 2.55 | 1.39 | s16 | -265 | -3.19 | ioff_na pm_deg ripple_mv |

### Hand estimate of R_s at 3 sigma

`make hand_split` reads the operating point of the small stage, the big stage and the limiter of the
conducting type at each loop run of the chosen split point. The small stage's share s has the
relative sigma (1 - s) times both stages' current sigmas in squares, from the kit's mismatch
coefficients, gm/ID and area as in `make hand_two_stage`, with the limiter's sigma weighted by
gm_small over its output conductance and both divided by 1 + gm_small / gds. 3 sigma of s is 3 sigma
of R_s, and R_c's own mismatch (5 % of rhigh's sheet resistance in the kit, and the tracking pair's
copies) is left out. The margin's spread follows from the slope of pm_deg against ln R_s, from two
nominal runs with R_c scaled by 1.1 either way. The table gives the run of least mean margin at each
corner.

| corner | run | share | small_sigma_pct | big_sigma_pct | rs_kohm | hand_rs_3sigma_kohm | sampled_rs_3sigma_kohm | slope_deg | hand_pm_3sigma_deg | sampled_pm_3sigma_deg | pm_ratio | agrees |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | fbloop_3.2_sink | 0.203 | 6.32 | 4.12 | 10.6 | 1.91 | 3.82 | 18.5 | 3.34 | 5.79 | 0.577 | no |
| ss_hot | fbloop_3.2_sink | 0.206 | 5 | 3.22 | 12.4 | 1.76 | 3.33 | 20.3 | 2.88 | 5 | 0.577 | no |
| ff_cold | fbloop_1.65_source | 0.203 | 25.7 | 17.5 | 10.4 | 7.78 | 9.87 | -6.67 | 4.96 | 6.7 | 0.741 | yes |

### Findings

- The margin at 1 uA holds 45 degrees at every condition of the main ladder with kit elements only,
  with the nulling resistors in rppd and 0.7 pF (margin_2, 48 to 56.4 degrees) and with N = 2
  (margin_3, 47.5 to 55.2). With a fixed R_c the loop at 30 nA keeps 0 to 9.2 degrees, and the holds
  ripple by 0.98 to 3.55 mV with up to 137 nA in an output device at the end of a hold.
- The tracking pair of holds_2 holds the margin at both loads (52.7 to 58.6 degrees at 1 uA, 44.2 to
  56.7 at 30 nA), with a ripple of 0.47 to 1.6 mV and the net current into the line within 22.7 nA.
  Switches of 8 / 1 um give the least ripple (0.36 to 1.1 mV) and lose the margin at 1 uA (40.5 to
  45.4 degrees). Switches of 2 / 1 um (holds_3) lift the margin at 30 nA to 52.3 to 66.9 degrees and
  lose it at 1 uA at ff_cold_rwcs (44.9 degrees), with a ripple of 0.38 to 1.64 mV.
- holds_2 still misses the ripple at tt and ss_hot, 50.8 to 52.7 nA in an output device at four
  conditions, and the drop across R_c at all six (0.46 to 0.82 mV), where rhigh's 200 kOhm meets
  the small stage's net rest current. The sides and far-end error at the hot corners are the
  preamp's.
- The limit keeps the settling within 3 us. Without it the tracking pair alone settles in 3.05 to 3.17
  us and the margin falls to 27.9 degrees at ff_cold_rwcs (settling_1). A 4 uA limit settles in 2.19
  to 2.53 us with 48.4 to 64.5 degrees (settling_2), and a 1 uA limit in 2.06 to 3.63 us, past the row
  at ss_hot (settling_3).
- Under mismatch holds_2 keeps the margin at tt and ss_hot (49.1 and 53.2 degrees in the worst
  sample) and loses it in the cold, 16.8 degrees at ff_cold_rwcs (s04) and 15.4 at ff_cold (s03, from
  the record). The worst samples carry 87.2 to 270 nA in an output device and up to 265 nA of net
  current into the line, with a drop across R_c of 1.62 to 3.19 mV and ripple of 1.15 to 2.03 mV.
- At ff_cold the dead-zone sweeps of samples s02, s03, s07, s22 and s39 stop with a time step too
  small at node bias, so that row judges nothing.
- The hand R_s at 3 sigma is 0.71 to 0.81 of the samples' where the NMOS conducts and 0.43 to 0.6
  where the PMOS does. At the run of least mean margin the hand spread of the margin is 0.577 of the
  samples' at tt and ss_hot, outside the factor of 1.5, and 0.741 at ff_cold. At ff_cold and 0.1 V,
  load sourced, the samples spread the margin by 31.3 degrees at 3 sigma against 1.47 by hand, so
  the collapse of the cold samples does not come from R_s. Its cause was not traced.
- With the big PMOS cut tenfold the tracking points never settle.

### The fixed-R_c split points (closed)

`make split` ran six points with JOBS=8 and the benches fbloop, hold, step, cut, deadzone and budget,
the first three being the double-injection rows of the architecture's split table. Misses count the
six conditions of the main ladder.

| target | change on the chosen point | misses | least pm_deg | ripple_mv | settle_us |
|---|---|---|---|---|---|
| `make split_1` | N = 10, R_c = 44 kOhm ideal, 0.6 pF and 0.3 MOhm | 30 | 35.8 | 1.19 to 4.89 | 2.66 to 2.92 |
| `make split_2` | N = 10, 33 kOhm ideal, 0.6 pF and 0.3 MOhm, shifts of 1.5 and 1 um | 35 | 38.1 | 1.28 to 4.27 | 2.54 to 2.75 |
| `make split_3` | N = 10, 44 kOhm ideal, 0.5 pF and 0.3 MOhm, shifts of 1.5 and 1 um | 20 | 32.6 | 0.726 to 2.49 | 2.65 to 2.86 |
| `make split_4` | N = 3, 20 kOhm ideal, a 2 uA limit, 0.6 pF and 0.3 MOhm | 23 | 41.4 | 0.753 to 4.05 | 2.3 to 2.62 |
| `make split_5` | split_4 with R_c in rhigh | 21 | 37.7 | 0.94 to 4.08 | 2.3 to 2.63 |
| `make split_6` | split_4 with R_c in rppd | 22 | 41.8 | 0.884 to 3.39 | 2.45 to 2.62 |

In whole fingers R_s reads 3.97 to 4.39 kOhm. With the big stage in one finger (`make
split_onefinger` against `make split_reference`, the loop bench alone without the input chopper)
split_1 and split_2 give the architecture's figures to the printed digit, so the runs behind that
table drew the big stage as one finger. The study's whole-finger figures stand.

## The chosen point of the two-stage preamp

The chosen point is joined_ret2_wln3p5_cm0p4_rm600_kit1_m0p8_sp2_sn1p5_wleast0p3_rect0p75_chop1
(CHOSEN in the Makefile, the case of `make ratio_1`). It differs from the prototype in the held
clamps with one reference at half current (clamp = 2, share = 2, tilt = 1, shiftp = 2, shiftn =
1.5), the gate return with the held boost (ret = 2), wln = 3.5 um, Miller elements of 0.4 pF and
0.6 MOhm in rhigh and cap_cmim (kit = 1), rect = 0.75, wleast = 0.3 um, the output chopper at the
copy gates (gatechop = 1) and m = 0.8. Every figure in this section and the next comes from the
make target named with it, run with JOBS=8, and the figures of each run are in TABLE.json under its
case folder.

At the six conditions of the main ladder it misses 14 figures with a least margin of 25 degrees,
and over 40 samples at tt, ss_hot and ff_cold (`make ratio_1_mismatch`) 8 of the 12 mismatch
figures, with sides of 2.39 to 4.23 mV at mean plus 3 sigma, a closure margin of 3.71 to 7.1 and 50.8
to 83.1 nA in an output device. It alone of the points run with 40 samples holds every output device
under 50 nA in every nominal hold (22.6 to 40.6 nA).

### Raw offset of each half

`make raw` draws the front end of one half (pair 1, the line loads, the second pair and both tails)
at the sizes of the chosen point in raw.sp, with mismatch on pair 1, the loads and the second pair
only, the second pair's drains held at their balance voltages by sources, and the tail currents of
the buffer at tt. raw.py sweeps the input difference and reads where the two second-pair drain
currents are equal, in 40 samples at tt. It adds three parts by hand from the kit's mismatch
coefficients and the operating point: the pair's own offset, the loads' offset times their gm/ID
over the pair's, and the second pair's offset over the line gain
(build/study/half_loop/raw_*_tt.md).

| half | level | pair_mv | load_mv | second_mv | hand_mv | sigma_mv | mean_mv | ratio | agrees |
|---|---|---|---|---|---|---|---|---|---|
| xp | 0.1 | 1.31 | 0.948 | 0.985 | 1.89 | 1.59 | 0.298 | 1.19 | yes |
| xn | 3.2 | 1.33 | 0.271 | 0.557 | 1.46 | 1.47 | 0.124 | 0.996 | yes |

The simulated raw offset of the PMOS-input half is 1.2 times the hand figure of its pair alone, and
that of the NMOS-input half 1.1 times. The bench leaves out the boosts, so each second-pair device
carries 94 nA against 97 nA in the buffer at balance.

### Hand estimate of each side

`make hand_two_stage` reads the operating point of every device of the chosen point at each trip
point of 0.1 and 3.2 V at tt (sigma2.sp). It takes as the comparator of each side the one whose two
copies carry the most nearly equal currents, and adds the current sigmas of that comparator's
copies, the link and its diode in squares, over G from the gm/ID of pair 1, pair 2 and the line
load. It compares the result with the 40 samples of `make ratio_1_mismatch`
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

G is 143 /V at both trips at 0.1 V and 96.6 and 96.7 /V at 3.2 V. The closure margin uses the
nominal window, where the samples give their mean window. Rerun on the present cell, the tt samples
of `make ratio_1_mismatch` read 0.337 and 0.342 mV at 0.1 V and 0.56 and 0.588 mV at 3.2 V, and the
cause of the difference was not traced.

## The two-stage points without the split (closed)

The points before the chosen one were built up in steps from the prototype, and the moves of the
architecture, section Loop structure, were then run in their order. The table gives the misses over
the six conditions of the main ladder, the least pm_deg among them and the mismatch run with its
misses. gain_1 to gain_3 and chop_1 change the start point, and the later moves change chop_1.

| target | change | misses | least pm_deg | mismatch run, misses |
|---|---|---|---|---|
| `make joined_2` | the start point, joined_ret2_wln3p5_cm0p4_rm600_kit1_sp2_sn1p5_wleast0p3_rect0p75 | 13 | 27.5 | `make two_stage_mismatch`, 8 |
| `make gain_1` | PMOS-input line loads 0.3 / 10 um | 18 | 23.2 | not run |
| `make chop_1` | output chopper at the copy gates | 15 | 26.8 | `make chop_1_mismatch`, 8 |
| `make balance_1` | level shifts of 1.5 and 1 um | 14 | 26.7 | `make balance_1_screen`, 6 |
| `make shared_3` | the same with 0.7 pF and 0.45 MOhm | 37 | 19.7 | `make shared_3_screen`, 6 |
| `make copies_1` | copies twice as long, base current 1.5 times | 23 | 10 | `make copies_1_screen`, 3 |

The third stage (`make gain_2` and `gain_3`, 32 and 42 misses), one set of copies without its screen
(`make shared_1` and `shared_2`, 26 and 35) and copies four times as long (`make copies_2`, 48) kept
-22.9 to 13.4 degrees at their least. Before the start point, the prototype (`make prototype`) had a
negative device window at every condition and never turned off. rppd moves the zero of the Miller
branch least (1.51 times over the seven conditions in `make zero`) and rhigh takes the least area
(77 um2 a branch against 491 um2). `make return` turns the driving device off within 0.6 us, `make
clamp` makes the device window positive, and NMOS-input line loads of 3.5 um keep that pair at 186
to 249 mV at 3.2 V (`make headroom`). `make compact` finds no Miller setting that meets the compact
rows with the main ladder's currents.

Under mismatch the start point's side sigma is 0.60 to 0.73 mV at 3.2 V, where the NMOS-input half
decides alone, and the output chopper at the copy gates lowers it to 0.48 to 0.57 mV. Gates resting
further from conduction (balance_1) raise the current at the end of a nominal hold (67.5 against
50.5 nA at tt), so the swing of the holds without load, not the static rest, sets it. One set of
copies lets the window close in part of the samples, and copies twice as long close the window
margin (7.33 and 9.52) at 10 degrees of least margin.

## The gate-RC family (closed)

In the gate-RC family (phalf and nhalf, form = 0) the pair works into diode loads with a
cross-coupled pair of ratio k, the comparator copies hang on the load lines, and a series rz and cz
runs from each gate node to its rail, with a second-stage fallback (form = 1) and a turn-off aid
(aid = 1 to 3). No point met the structure table, for the three causes of the architecture, section
Loop structure. Its best point, k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5, misses 15 of 58
judged figures in corners.md and mismatch.md, with 17.1 degrees at ff_cold_rwcs and a closure
margin down to 2.57. The targets run, short, plan, floor, map, corners, idle, stage, mismatch, aid,
aidtrials, both and hand were not run again after the two-stage preamp was added.

## Known limits of the benches

- Phase 1 runs on the loop benches alone, so the chop bench and the error row are not run. The
  devices between the choppers carry no mismatch, and raw.sp alone reads their raw offset.
- The loop bench at 30 nA reads the loop at one current between rest and 1 uA. The holds without
  load pass through lower currents, which no loop bench reads.
- With the split, turnoff_us reads 0 where the driving devices are off before out reaches the
  target, because fb leads out by the small stage's current times R_c.
- small_share is the small stage's part of the conducting type's current at the loop bench's
  operating point, and rs_kohm is rc times it. With a limiter in series the small stage's
  transconductance is lower than its current share, so rs_kohm reads R_s high there. With the
  tracking pair rc is only its value at rest, and drop_mv over the load gives the R_s that the load
  current meets.
- ripple_mv reads a slow swing of a hold over the last 2 us only, so a hold that ends at a quiet
  phase can read low. far_error_mv and ioff_na see the phase.
- The budget counts only the MOS devices on vdd at balance without load.
- The tables print three significant digits. A figure just past its limit can print as the limit,
  and the misses column is judged on the full value.
- Nothing was laid out.
- A mismatch sample whose output device stays above 100 nA over the whole dead-zone sweep, or
  whose sweep stops, is named among the samples that did not run (five at ff_cold in `make
  split_mismatch`).
- The output chopper's switches carry no current at balance, so their mismatch is drawn but does not
  enter the window.

## Not run

- 40 mismatch samples of balance_1 and of the shared and copies attempts, and the screens of
  shared_1, shared_2 and copies_2.
- The window-gain attempts under mismatch.
- The holds, steps and dead zones in chop phase 1, and the chop, quiescent and deadzone benches
  with choppers and the error row.
- R_c as the triode pair of rckind = 3 on any named point, and the loaded holds and the loop bench at
  30 nA in the split's mismatch samples.
- The attempts other than holds_2 under mismatch, and the dead zone and budget of the settling
  attempts.
- The nodes bench on the two-stage preamp.
- The compact ladder with currents of its own. The compact cases run the currents of the main
  ladder.
- The crossing study.

## Running

From the project root, with PDK_ROOT set:

    make -C study/half_loop test               # unit tests
    make -C study/half_loop holds_2            # the chosen split point at all conditions
    make -C study/half_loop split_attempts     # the nine attempts at the split's misses
    make -C study/half_loop split_mismatch     # the chosen split point under mismatch
    make -C study/half_loop hand_split         # hand estimate of R_s against make split_mismatch
    make -C study/half_loop plot_split         # the split family's sides against its margins, into doc/
    make -C study/half_loop ratio_1            # the chosen point without the split at all conditions
    make -C study/half_loop ratio_1_mismatch   # its 40 samples at tt, ss_hot and ff_cold
    make -C study/half_loop raw                # raw offset of each half, 40 samples at tt
    make -C study/half_loop hand_two_stage     # hand estimate against make ratio_1_mismatch
    make -C study/half_loop two_stage          # the two-stage points before the moves
    make -C study/half_loop moves              # every move at all conditions
    make -C study/half_loop plot               # the two-stage sides against their margins, into doc/
    make -C study/half_loop split              # split_1 to split_6 at all conditions
    make -C study/half_loop loop_check         # the loop bench on fb against the bench at out
    make -C study/half_loop deadzone_reference # the chosen point's dead zone into tables/deadzone.csv
    make -C study/half_loop crossing_check     # its crossing at its least margin on both ladders
    make -C study/half_loop engine_check       # the engine's column_buffer preamp
    make -C study/half_loop study              # the gate-RC family

A move NAME runs under mismatch with `make NAME_mismatch` and `make NAME_screen`. The hand targets
read the records of their mismatch runs, which must run first. The first line of `make
split_mismatch` took 2.2 hours with JOBS=5 beside the attempts on eight cores, and its second line,
run by hand with JOBS=3 beside it, 38 minutes. The probe, zero, bias-scale, width and tracking-pair
tests of `make test` run ngspice and need PDK_ROOT.

The Makefile sets PDK=ihp-sg13g2 and one ngspice thread, and run.py runs JOBS decks at once (4
unless JOBS is given). Every run gets its own folder under build/study/half_loop/CORNER/CASE/RUN,
and a mismatch sample under CORNER/CASE/sNN/RUN, with the kit's .spiceinit, the decks, corner.sp and
case.sp. The figures of each case go to TABLE.json in its case folder and the tables to
build/study/half_loop/TABLE.md. run.py returns a failure when a run breaks or a figure cannot be read,
and when a case given with --require misses a limit. hand.py, hand2.py and hand_split.py return a
failure when a hand estimate and the mismatch run differ by more than a factor of 1.5.
