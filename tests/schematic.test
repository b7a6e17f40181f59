package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sizer sizes.tcl]
source [file join $root lib emit schematic.tcl]
set first_cut [sizes::read_file [file join $root sizes first_cut.tcl]]

proc devices {text} {
    regexp -all -inline -line {^C \{sg13g2_pr/sg13_hv_\w+\.sym\} .*$} $text
}

proc input_area {text} {
    set area 0.0
    foreach {whole w l} [regexp -all -inline {name=input_\w+\nl=([0-9.]+)u\nw=([0-9.]+)u} $text] {
        set area [expr {$area + $w * $l}]
    }
    return $area
}

test schematic-count {four input units, two dummies and the tail} -body {
    llength [devices [emit::pair_schematic pair_n [dict get $first_cut pair_n]]]
} -result 7

test schematic-labels {input a drives da from inp, in the pmos pins} -body {
    set text [emit::pair_schematic pair_p [dict get $first_cut pair_p]]
    list [regexp {C \{lab_pin.sym\} 20 30 0 1 \{name=l_input_a1_D [^\}]*lab=da\}} $text] \
        [regexp {C \{lab_pin.sym\} -20 0 0 0 \{name=l_input_a1_G [^\}]*lab=inp\}} $text] \
        [regexp {name=l_input_b1_G [^\}]*lab=inn\}} $text]
} -result {1 1 1}

test schematic-area-pmos {pmos input gate area per device from the emitted schematic} -body {
    expr {[input_area [emit::pair_schematic pair_p [dict get $first_cut pair_p]]] / 2.0}
} -result 24.0

test schematic-area-nmos {nmos input gate area per device from the emitted schematic} -body {
    expr {[input_area [emit::pair_schematic pair_n [dict get $first_cut pair_n]]] / 2.0}
} -result 56.0

test offset-pmos-first-cut {first cut pmos pair within 4 mV at 3 sigma} -body {
    set area [sizes::gate_area [dict get $first_cut pair_p]]
    expr {[sizes::offset_3sigma_mv pmos $area] <= 4.0}
} -result 1

test offset-nmos-first-cut {first cut nmos pair within 4 mV at 3 sigma} -body {
    set area [sizes::gate_area [dict get $first_cut pair_n]]
    expr {[sizes::offset_3sigma_mv nmos $area] <= 4.0}
} -result 1

test offset-hand {23 um2 of pmos gives 3.98 mV, as by hand} -body {
    format %.2f [sizes::offset_3sigma_mv pmos 23.0]
} -result 3.98

test offset-past-limit-pmos {22 um2 of pmos is past 4 mV} -body {
    expr {[sizes::offset_3sigma_mv pmos 22.0] > 4.0}
} -result 1

test offset-past-limit-nmos {54 um2 of nmos is past 4 mV} -body {
    expr {[sizes::offset_3sigma_mv nmos 54.0] > 4.0}
} -result 1

test offset-unknown {an unknown device is refused} -body {
    sizes::offset_3sigma_mv nokit_pmos 23.0
} -returnCodes error -result {sizes: no mismatch coefficient for device 'nokit_pmos'}

test offset-zero-area {a zero area is refused} -body {
    sizes::offset_3sigma_mv nmos 0
} -returnCodes error -match glob -result {*must be a positive number*}

cleanupTests
