# a specification for a kit that has no device tables here
cell column_buffer
kit nokit
supply {3.3 V}
levels {{0.1 V} {0.8 V} {1.65 V} {2.5 V} {3.2 V}}
load {sections 5 resistance {2 kOhm} capacitance {10 pF}}
line_time {10 us}
chop {lines 1 edge {10 ns}}
bias {0.2 uA}
crossing {2.47 MHz}
design_cases {ff_cold_rwcs {process ff temp -40 res wcs}}
error_budget {side {1.8 mV} mismatch {0.5 mV} chop {0.3 mV} settling {0.2 mV} rc {0.1 mV}}
structure {
    reference_pmos {width {2 um} length {4 um}}
    reference_nmos {width {1 um} length {4 um}}
    half_p {pair_length {1 um} fingers 4 tail 3 load_length {10 um} second_length {1 um} base 1}
    half_n {pair_length {2 um} fingers 4 tail 3 load_length {10 um} second_length {1 um} base 1}
    copy_pmos_length {5 um}
    copy_nmos_length {10 um}
    rectifier 0.75
    boost 1.2
    output_length {0.5 um}
    clamp_distance {0.15 V}
}
