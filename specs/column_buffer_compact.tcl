# column_buffer_compact: the buffer for a smaller panel at a narrower pitch; the
# limits are in signoff/column_buffer_compact.limits.toml
cell column_buffer_compact
kit ihp-sg13g2
supply {3.3 V}
levels {{0.1 V} {0.8 V} {1.65 V} {2.5 V} {3.2 V}}
load {sections 5 resistance {1 kOhm} capacitance {5 pF}}
line_time {10 us}
chop {lines 1 edge {10 ns}}
bias {0.2 uA}

# the least-margin crossing of the structure study's chosen point on this ladder
# (ugf_mhz at compact_tt of make crossing_check), which the diode nodes must stay above
crossing {1.63 MHz}

# fast devices at -40 C with the resistors at wcs, where the margin is least
design_cases {ff_cold_rwcs {process ff temp -40 res wcs}}

# the shares of the error row: a window side, the trip-point shift at 3 sigma,
# the chop residue, the settling residue and the drop across R_c
error_budget {side {1.8 mV} mismatch {0.5 mV} chop {0.3 mV} settling {0.2 mV} rc {0.1 mV}}

# the two-stage preamp of the structure study, tails and bases in multiples of the bias
# (0.4 and 0.12 uA, about two thirds of the main specification's currents for its 3 uA row)
structure {
    reference_pmos {width {2 um} length {4 um}}
    reference_nmos {width {1 um} length {4 um}}
    half_p {pair_length {1 um} fingers 4 tail 2 load_length {10 um} second_length {1 um} base 0.6}
    half_n {pair_length {2 um} fingers 4 tail 2 load_length {10 um} second_length {1 um} base 0.6}
    copy_pmos_length {5 um}
    copy_nmos_length {10 um}
    rectifier 0.75
    boost 1.2
    output_length {0.5 um}
    clamp_distance {0.15 V}
}
