# Input pairs

pair_p and pair_n are the input pairs of the two preamp halves. Each holds two input devices, a
dummy at each end of the row and the tail device, all of one type. The cells are drawn by
layout/pair.tcl from the kit's Magic device generators, and their schematics are written by
`bin/aracbs schematic` from the same sizes dictionary, sizes/first_cut.tcl.

## Ports

| Port | Function |
|---|---|
| inp, inn | gates of input devices A and B |
| da, db | drains of input devices A and B |
| bias | gate of the tail device |
| vdd, vss | supplies; the inner ring is the bulk of the devices |

## Offset of the first cut

The raw offset of a pair is the difference of two devices, so its sigma is sqrt(2) times that of
one device. With the kit's coefficient A_VT of one device (7 mV um for sg13_hv_nmos and 4.5 mV um
for sg13_hv_pmos), the gate area that keeps the raw offset within 4 mV at 3 sigma is

    W L >= (3 sqrt(2) A_VT / 4 mV)^2

which gives 22.8 um2 for the PMOS pair and 55.1 um2 for the NMOS pair, so at least 23 um2 and
55 um2 of gate for each input device. The beta term adds little. With A_beta of 0.4 % um, 24 um2
gives 0.115 % of sigma(dbeta/beta), which is 0.06 mV at a gm/ID of 20 /V, against 1.3 mV of
sigma from the threshold.

| Cell | Input device | Gate area | Raw offset, 3 sigma |
|---|---|---|---|
| pair_p | 2 units, each 2 fingers of 6 um by 1 um | 24 um2 | 3.90 mV |
| pair_n | 2 units, each 2 fingers of 7 um by 2 um | 56 um2 | 3.97 mV |

The tail device of both cells is 2 fingers of 3 um by 6 um. The tests in tests/schematic.test
repeat this calculation from the emitted schematic, with cases just past the limit.

## Layout

The input row is dummy, A, B, B, A, dummy, with 0.6 um between the units. Each unit has its
drain in the middle and its sources at both sides. The drains reach the da and db tracks on
Metal3 over the row, the gates reach the inp and inn tracks on Metal3 above it, and the sources
join the drain of the tail device on a Metal2 bar between the rows. The dummies tie every
terminal to the inner ring. The inner ring is an ntap ring in the N-well for pair_p (vdd) and a
ptap ring for pair_n (vss). The outer ring is a ptap ring outside the N-well for pair_p (vss) and
an ntap ring in an N-well ring for pair_n (vdd).

The figures below come from `make layout` (the width and height that Magic prints) and from
`signoff run signoff/column_buffer.toml` (area, wiring capacitance) at the commit that added
this page.

| Cell | Width | Height | Area (signoff) | Wiring capacitance (signoff pex) |
|---|---|---|---|---|
| pair_p | 25.28 um | 20.53 um | 544.03 um2 | 34.0 fF |
| pair_n | 37.76 um | 24.01 um | 906.62 um2 | 49.6 fF |

Both cells are within the 60 um width of the column pitch, and both pass the kit's DRC deck,
LVS and extraction in signoff, and the project's guard-ring check.
