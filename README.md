# aracolumnbuffersizer

aracolumnbuffersizer sizes class-B column buffers for the channels of a display driver. The
buffer is a unity-gain stage on a 3.3 V supply that drives one column line between 0.1 V and
3.2 V. A differential preamp of two halves (a PMOS-input half for the low range and an
NMOS-input half for the high range) compares the input with the output, and two current-mirror
comparators switch the output PMOS or NMOS on until the output reaches the input. At balance
both output devices are off. Input and output choppers turn the offset of the pairs and their
loads into a square wave that the panel averages.

The tool reads a specification and device tables made from the IHP SG13G2 kit (3.3 V devices
sg13_hv_nmos and sg13_hv_pmos), sizes the buffer with a gm/ID method, prints a prediction for
every figure of the specification, and writes the xschem schematic, the testbenches, the Magic
layout and the views from one sizes dictionary. The first specification is column_buffer, and
the second, column_buffer_compact, drives a smaller panel at a narrower pitch.

The input pairs, the device tables and the first half of the sizing engine are built so far. pair_p
and pair_n each hold two input devices in common centroid (ABBA) with a dummy at each end and their
tail device, inside a tap ring of the bulk type and an outer ring of the other type. The first-cut
sizes are in sizes/first_cut.tcl, and doc/input_pairs.md gives their offset calculation and measured
size. The device tables in tables/ hold the gm/ID data of both devices at seven corners and their
matching coefficients, read by lib/sizer/tables.tcl and lib/sizer/matching.tcl, and
doc/device_tables.md and doc/matching.md describe them. tables/width.csv.gz holds the gate-voltage
shift of fingers narrower than the tables' 5 um. The engine sizes the preamp from a specification in
specs/ and predicts its figures at every condition, and the Sizing engine document gives its rules
and its checks against the study. The structure study in study/half_loop fixes the loop structure
that the engine sizes, and doc/loop_structure.md gives its chosen point and the rules for the
engine. The study also draws the output stage split into a small stage that drives the feedback node
and a big stage that drives the line, with its own loop bench, and the Loop structure document names
the chosen split point, whose R_c tracks the output current. Everything still missing is listed in
signoff/pending.

## Tools

| Tool | Version on the build machine | Use |
|---|---|---|
| ngspice | 45 | simulation with the kit's PSP models |
| xschem | 3.4.7 | schematics and their SPICE netlists |
| Magic | 8.3.629 | layout from the kit's device generators |
| KLayout | 0.30.8, with its Python module in $PYTHON_EXE | DRC deck of the kit, guard-ring check |
| netgen | 1.5.321 | LVS, run by signoff |
| OpenVAF | OpenVAF-reloaded (prints no version) | Verilog-A model of the buffer, from build step 6 |
| tclsh with tcllib | 8.6.16, tcllib 2.0 | the tool and its tests, and the JSON of the limits |
| python3 | 3.11 | plots of the device tables, and reading the locked limits (tomllib) from build step 2 |
| matplotlib | 3.10.7, from PyPI | plots of the device tables |
| signoff | 1.6c | the project's sign-off |

The kit is IHP SG13G2 under $PDK_ROOT/ihp-sg13g2. `signoff` judges every check, and only its
last line decides: SIGNOFF PASS is signed off, and SIGNOFF OPEN, PARTIAL or FAIL is not.

## Use

    tclsh bin/aracbs size specs/column_buffer.tcl   # sizes the preamp and prints its predictions
    make          # builds everything of the default specification
    make test     # the tests, then a whole signoff run of every configuration
    make tables   # makes every device table and the matching table anew from the kit

`aracbs size` prints, for every condition, the branch currents, each pair's drain-source voltage
and raw offset sigma, the window gain and both sides of the window at each level where a half
works alone, in the middle and where a half fades, m, the side sigma, the closure margin and the
diode-node poles, each against its limit and marked "predicted to fail" where it misses. It ends
with each device against the structure study's chosen point and the rule that set it, and writes
build/NAME/sizes.tcl and build/NAME/report.txt. The output stage, the compensation and the current
budget are not sized yet.

`make views` copies the built schematics and netlists over the committed ones in xschem/ and
cells/, and signoff checks that the committed views equal the built ones. `make
check-guard-rings` runs the project's guard-ring check on the built layouts. `make
table-accuracy` and `make table-plots` write the report and the plots of doc/device_tables.md
from the committed tables.

## Layout of the repository

| Folder | Contents |
|---|---|
| bin/ | aracbs, the command-line tool |
| characterize/ | the ngspice sweeps and Monte Carlo runs that make the tables |
| tables/ | device and matching tables, committed |
| specs/ | specifications of column_buffer and column_buffer_compact |
| lib/sizer, lib/emit | the specification and table readers, the sizing engine and its report, and the schematic writer |
| sizes/ | sizes dictionaries, the first cut of the pairs and the study's chosen point |
| layout/ | the Magic script that draws the cells |
| xschem/, cells/ | generated schematics and their netlists, committed |
| checks/ | the guard-ring check |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | tool tests, test-case generators and planted faults |
| doc/ | design notes and the design review table |
| study/ | simulation studies made while designing |
