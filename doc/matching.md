# Matching coefficients

The mismatch of sg13_hv_nmos and sg13_hv_pmos pairs is taken from the kit's Monte Carlo models
and kept in tables/matching.csv. The table holds the sigma of the threshold and current-factor
difference of a pair at four gate areas, and the Pelgrom coefficients fitted to them. The reader
in lib/sizer/matching.tcl returns the table as a dictionary, and `matching::sigma DEVICE W L`
gives the sigma of a pair of any size.

## Generation

The table is written by

    tclsh characterize/matching.tcl tables/matching.csv

with PDK_ROOT pointing at the kit. The driver writes one run folder for each device type and
area under build/characterize/matching/, runs ngspice in batch mode there with one thread, one
run after the other, and writes the table only when every run has been read in full. On this
machine the command took 24 s.

Each run holds 200 pairs of one device type and one gate area in the corner mos_tt_mismatch at
27 °C. Every instance draws its own mismatch, and the seed of the run (`.option seed`) fixes the
draws. A second run of the command wrote an identical table.

| Gate area | W = L | Seed, sg13_hv_nmos | Seed, sg13_hv_pmos |
|---|---|---|---|
| 1 um2 | 1 um | 1101 | 2101 |
| 4 um2 | 2 um | 1102 | 2102 |
| 16 um2 | 4 um | 1104 | 2104 |
| 64 um2 | 8 um | 1108 | 2108 |

Every device has one finger. The drain is at 50 mV, the source and bulk are at 0, and the gate
is swept from 0 to 2.0 V in 5 mV steps, with all signs reversed for the PMOS. The threshold and
current factor of each device come from the maximum-transconductance extrapolation in the linear
region. The maximum of gm is placed by a parabola through the three points around the largest
sample, and

    Vth = VGS_max - ID_max / gm_max - VDS / 2,    beta = gm_max / VDS

where ID and gm are the operating-point values of the PSP instance. The sampled gm maximum lies
between 0.98 V and 1.33 V for every device, well inside the sweep. For each pair, dVth is
Vth_a - Vth_b, and dbeta/beta is the difference of the current factors over their mean. The
sample standard deviation over the 200 pairs gives one pair row of the table. The coefficient of
a device type is

    A^2 = mean over the four areas of (sigma^2 W L)

which gives every area the same relative weight. With 200 pairs, each sigma carries a sampling
uncertainty of about 5 % (one sigma), and each fitted coefficient about 2.5 %.

## Results

The kit gives every device a threshold shift (delvto) with a sigma of A/sqrt(W L) and a mobility
factor (factuo) with a sigma of B/sqrt(W L), where A is 7 mV um for the NMOS and 4.5 mV um for
the PMOS, and B is 0.5 % um and 0.4 % um. It also draws W and L of every device with an absolute
sigma of 3 nm each. These are one-device figures. A pair difference is sqrt(2) times larger.

The current factor of one device therefore varies as

    sigma(dbeta/beta)^2 = B^2 / (W L) + (3 nm / W)^2 + (3 nm / L)^2

For a square device, the width and length terms are (0.3 % um)^2 / (W L) each, so they scale
with area like the factuo term, and a fit over square devices returns the combined coefficient
sqrt(B^2 + 2 (0.3 % um)^2). This is 0.656 % um for the NMOS and 0.583 % um for the PMOS. It is
the figure that the fitted A_beta must be compared with, and factuo alone is given beside it.

| Device | Coefficient | Fit, pair | Fit, one device | Kit, one device | Fit against kit |
|---|---|---|---|---|---|
| sg13_hv_nmos | A_VT | 9.616 mV um | 6.80 mV um | 7.0 mV um | -2.9 % |
| sg13_hv_nmos | A_beta | 0.950 % um | 0.672 % um | 0.656 % um (factuo alone 0.5) | +2.5 % |
| sg13_hv_pmos | A_VT | 6.444 mV um | 4.56 mV um | 4.5 mV um | +1.3 % |
| sg13_hv_pmos | A_beta | 0.826 % um | 0.584 % um | 0.583 % um (factuo alone 0.4) | +0.2 % |

The tests in tests/matching.test accept a fitted one-device coefficient within 15 % of the kit's
figure. They read the kit's mismatch parameters from the installed kit for this.

Note that delvto and factuo do not pass one to one into the extracted values. In the
kit-response runs of the matching tests (a pair without mismatch, `alter` on one device), a
delvto of 5 mV reads back as 5.03 mV (NMOS) and 5.07 mV (PMOS), and a factuo of 1.01 moves the
extracted beta by 93 % (NMOS) and 89 % (PMOS) of the step at 1 um by 1 um. The tests hold this
read-back within the same 15 %.

## Self-check of the extraction

The extraction is checked on pairs without mismatch (corner mos_tt), where device a of each pair
is given a gate offset source and an instance multiplier. An offset of 5 mV with a beta 1 % above
the pair's mean, an offset of 2.5 mV (half a sweep step) and an offset of -3.7 mV with -0.5 %
come back within 0.2 uV and 0.0001 % for both device types. The tests require 0.05 mV and 0.02 %.

## Sigma of other sizes

`matching::sigma` returns the pair sigma with

    sigma(dVth) = A_VT / sqrt(W L)
    sigma(dbeta/beta)^2 = (A_beta^2 - 4 e^2) / (W L) + 2 e^2 (1 / W^2 + 1 / L^2)

where A_VT and A_beta are the pair coefficients of the table and e is 0.3 % um, the kit's 3 nm of
W and L. For a square device this is the fit as it stands. For other shapes the width and length
terms are taken from the kit's 3 nm and not from Monte Carlo.

## Not covered

Only the corner mos_tt_mismatch at 27 °C was run. Other corners, temperatures and the global
variation corner mos_tt_stat were not. Only single-finger square devices were simulated, so
neither multi-finger devices nor the width and length terms of non-square devices were checked
against Monte Carlo. The mismatch was extracted in the linear region only, and the mismatch of
the saturation current at an operating point was not. The share of the threshold mismatch caused
by the 3 nm of W and L is contained in the table but was not separated.
