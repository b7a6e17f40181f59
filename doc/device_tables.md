# Device tables

The sizing engine reads the 3.3 V devices of the IHP SG13G2 kit (sg13_hv_nmos and sg13_hv_pmos)
from tables that ngspice sweeps of the kit's PSP models have made. There is one table for each
device and corner in tables/, a gzip-compressed CSV file, and one table of matching coefficients,
tables/matching.csv, which is described in Matching coefficients. The Tcl reader in
lib/sizer/tables.tcl loads a table when it is first asked for and interpolates every column at any
length, body bias, drain voltage and either a gate voltage or a gm/ID.

## Contents

The first line of a table names the command that made it, and the second line is the column
header. Every row is one bias point of one finger of 5 um width.

| Column | Unit | Content |
|---|---|---|
| L | um | drawn gate length |
| VSB | V | source to bulk, reverse bias |
| VDS | V | drain to source |
| VGS | V | gate to source |
| ID/W | A/um | drain current per width |
| gm/ID | 1/V | transconductance efficiency |
| gds/ID | 1/V | output conductance over current |
| Cgg/W | fF/um | total gate capacitance with the overlaps, per width |
| Cgd/W | fF/um | gate to drain capacitance with the overlap, per width |
| Vth | V | threshold voltage of the model at the bias |
| VDSsat | V | saturation voltage of the model at the bias |

The PMOS tables hold magnitudes, so that VSB is the bulk above the source, VGS is VSG, VDS is VSD
and Vth is |Vth|. Currents, conductances and the threshold come from the operating-point values of
the PSP instance. Cgg is the model's intrinsic gate capacitance plus the source, drain and bulk
overlaps, and Cgd is the intrinsic gate to drain capacitance plus the drain overlap.

| Corner | Model section | Temperature |
|---|---|---|
| tt | mos_tt | 27 C |
| ss_hot | mos_ss | 125 C |
| ff_cold | mos_ff | -40 C |
| sf_hot | mos_sf | 125 C |
| fs_cold | mos_fs | -40 C |
| tt_cold | mos_tt | -40 C |
| tt_hot | mos_tt | 125 C |

## Grid

| Axis | Points |
|---|---|
| L (NMOS) | 0.45, 1, 2, 4, 10 and 40 um |
| L (PMOS) | 0.4, 1, 2, 4, 10 and 40 um |
| VSB | 0, 0.7, 1.4, 2.2 and 2.5 V |
| VDS | 0.05, 0.1, 0.15, 0.2, 0.3, 0.6, 1.1, 1.9 and 3.3 V |
| VGS | 0 to 1.4 V in 50 mV steps, then 100 mV steps |

A body plane runs in VGS and VDS as far as the 3.3 V supply allows the plane below it (3.3 V for
the planes at 0 and 0.7 V, 2.6 V at 1.4 V, 1.9 V at 2.2 V and 1.1 V at 2.5 V). Every bias that the
supply allows then lies inside a whole cell of the grid, and the reader refuses a bias with
VSB + VGS or VSB + VDS above 3.3 V. The plane at 2.5 V is there because the NMOS-input pair of the
first cut sits at VSB = 2.21 V at ss_hot and 2.23 V at sf_hot at an input of 3.2 V. The 14 tables hold 9,750 rows each and take 1.94 MB.

The characterisation width is a single 5 um finger. The kit's models carry a strong narrow-width
effect, so ID/W depends on the width of each finger and not on the total width. A 5 um finger lies
in the kit's model range (0.3 to 10 um) and near the 6 to 7 um fingers of the input pairs. Its
error against other finger widths is given in Accuracy of the device tables. An NMOS finger of 2 um carries 14 to 16 % more current per width than the
table in weak and moderate inversion and a 10 um finger 3 % less, and the PMOS moves a third as
much. A device whose fingers are much narrower than 5 um must be checked by simulation.

The grid is coarser in VGS than the 25 mV that was first planned. At 25 mV from 0 to 3.3 V the
same lengths, body planes and drain voltages need about 25,000 rows a table, about 5 MB in all even
compressed, while a coarser L or VDS axis costs far more accuracy than a
coarser gate. The cubic along the gate (below) keeps ID/W within 0.1 % (median) and 0.8 % (worst)
of a 25 mV sweep between the gate steps.

## Interpolation

The reader interpolates in all four axes at once.

- Along VGS, ln(ID) is a cubic between two steps whose end slopes are the tabulated gm/ID, and
  gm/ID is its slope. The other columns are linear in VGS.
- Along L, the weights are linear in ln(L).
- Between two body planes, each plane is read at the same overdrive (VGS less the blended
  threshold), because the threshold moves with the square root of VSB and a blend at one gate
  voltage would mix weak and moderate inversion.
- ID/W, gds/ID, Cgg/W and Cgd/W are blended in their logarithm, the other columns linearly.
- Every column is then held between the smallest and largest value of the grid points around the
  bias.

A lookup by gm/ID searches the gate voltage down from strong inversion and stops where gm/ID
falls again below its weak-inversion peak, so that leakage near VGS = 0 never gives a second
answer. A gm/ID that the device does not reach at the bias fails with the largest one it reaches.
A point off the grid, a missing table, an unknown device, corner or column, and a garbled line
fail with a message that names them.

Accuracy of the device tables compares the tables with a sweep at the points between their grid
points. At a fixed gate voltage, ID/W moves steeply with L in weak inversion (260 % off
at the worst point between lengths), so the engine should keep L on the grid or look a device up
by gm/ID, where ID/W stays within 2 % (median) and 9 % (worst) between lengths. A lookup by gm/ID
between two body planes finds the gate voltage within 3 to 5 mV (median) and 13 mV (worst). The
output conductance changes by orders of magnitude at the edge of saturation, so gds/ID is good
only on the VDS grid or deep in saturation.

## Checks

| Check | Method | Result |
|---|---|---|
| reproduction | every table made anew from the kit in the tests and compared with the committed one | identical text |
| NMOS at VSB = 2.2 V, VDS = 0.1 V, L = 2 um, VGS = 1.025 V | ngspice operating point, a 10 mV difference of VDS for gds and ac currents at 1 MHz for Cgg and Cgd | ID/W +0.01 %, gm/ID +0.02 %, gds/ID +2.2 %, Cgg +2.5 %, Cgd +1.3 %, Vth -0.2 mV |
| PMOS at VSB = 0.7 V, VDS = 0.6 V, L = 1 um, VGS = 0.875 V | the same | ID/W +0.08 %, gm/ID +0.11 %, gds/ID -0.9 %, Cgg +1.2 %, Cgd +0.1 %, Vth -0.3 mV |
| reader | a hand-made table whose ln(ID) is a quadratic in the overdrive, read at the centre of its cell | exact to 1e-5 |

Both spot points lie between two gate steps. They come from the deck tests/cases/tables/spot.sp,
which the tests run, and the tests require 2 % in ID/W and gm/ID and 5 % in gds/ID, Cgg and Cgd.

## Findings

The figures of this section and of the last two are in Accuracy of the device tables, which
`make table-accuracy` writes, apart from the thresholds, which the plots below show.

With its source 2.2 V below the bulk the PMOS has a threshold of 1.42 V at tt (L = 1 um), against
1.07 V for the NMOS. A PMOS gate can then swing only 1.1 V below the source on a 3.3 V supply, so
the PMOS cannot conduct at that body bias. The PMOS-input pair of the first cut at an input of
0.1 V settles at VSB = 1.84 to 2.03 V with VSG = 1.17 to 1.37 V over the five corners, which is
more than the 1.0 V of gate voltage that the architecture allows for. The NMOS-input pair at
3.2 V needs 0.97 to 1.04 V.

At L = 40 um and -40 C the kit's NMOS models give a slightly negative output conductance at the
edge of saturation (28 rows of the cold tables). L = 40 um lies beyond the models' length range
(up to 10 um), and the reader blends such rows linearly.

![gm/ID against ID/W at tt](device_tables_gmid.png)

![Threshold against body bias](device_tables_vth.png)

Both plots are made by `make table-plots` from the committed tables.

## Making the tables

`make tables` makes all 14 tables, the matching table and the width table anew, one ngspice run and
run folder for each, with JOBS runs at once (2 by default). It took 26 s of wall time and 32 s of
CPU time with JOBS=4 on the build machine before the width table was added, most of it in the
matching runs, which go one after the other. The width table alone takes 8 s.

## Narrow fingers

tables/width.csv.gz, which characterize/width.tcl writes, holds the gate voltage that a finger of
0.3, 0.35, 0.4, 0.5, 0.7, 1 and 2 um needs against the 5 um finger of the tables for the same
current density, at every length and corner of the tables, at three densities a decade from
1 nA/um to 10 uA/um, with VSB = 0 and |VDS| = 1.1 V. The engine reads a narrow device through it
(Sizing engine document, Device tables and narrow fingers).

The tables do not hold junction capacitances, noise or the gate current, and the interpolation
error was measured at tt only. The width effect of Accuracy of the device tables was measured at
L = 1 um and VDS = 1.1 V only, and the width table holds VSB = 0 alone.
