package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sizer sizes.tcl]
set work [file join $root build tests sizes]
file mkdir $work

proc write_case {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set good {
    pair_x {
        device nmos
        input {w 7.0 l 2.0 nf 2 units 2}
        dummy {w 7.0 l 2.0 nf 1}
        tail {w 3.0 l 6.0 nf 2}
        spacing 0.6
    }
}

proc with_change {path value} {
    set copy $::good
    return [dict set copy pair_x {*}$path $value]
}

test sizes-first-cut {the committed first cut reads} -body {
    dict keys [sizes::read_file [file join $root sizes first_cut.tcl]]
} -result {pair_p pair_n}

test sizes-good {a complete entry reads back unchanged} -body {
    dict get [sizes::read_file [write_case good.tcl $good]] pair_x input w
} -result 7.0

test sizes-missing-file {a missing file names itself} -body {
    sizes::read_file [file join $work absent.tcl]
} -returnCodes error -match glob -result {sizes: cannot read *absent.tcl}

test sizes-garbled {an unbalanced file is refused} -body {
    sizes::read_file [write_case garbled.tcl "pair_x \{ device nmos"]
} -returnCodes error -match glob -result {sizes: *garbled.tcl is not a Tcl dictionary}

test sizes-missing-key {a missing key is named} -body {
    set text [dict remove [dict get $good pair_x] tail]
    sizes::read_file [write_case missing.tcl [list pair_x $text]]
} -returnCodes error -match glob -result {sizes: *pair_x has no key 'tail'}

test sizes-missing-device-key {a missing device key is named} -body {
    set text [dict get $good pair_x]
    dict unset text dummy l
    sizes::read_file [write_case missing_l.tcl [list pair_x $text]]
} -returnCodes error -match glob -result {sizes: *pair_x dummy has no key 'l'}

test sizes-negative {a negative width is refused} -body {
    sizes::read_file [write_case negative.tcl [with_change {input w} -1]]
} -returnCodes error -match glob -result {*pair_x input w must be a positive number, not '-1'}

test sizes-zero-spacing {a spacing of zero is refused} -body {
    sizes::read_file [write_case zero.tcl [with_change spacing 0]]
} -returnCodes error -match glob -result {*pair_x spacing must be a positive number, not '0'}

test sizes-unit {a unit suffix is refused} -body {
    sizes::read_file [write_case unit.tcl [with_change {tail l} 6u]]
} -returnCodes error -match glob -result {*pair_x tail l must be a positive number, not '6u'}

test sizes-odd-units {an odd unit count cannot be common centroid} -body {
    sizes::read_file [write_case odd.tcl [with_change {input units} 3]]
} -returnCodes error -match glob -result {*input units must be an even whole number of at least 2, not '3'}

test sizes-fraction-fingers {a fractional finger count is refused} -body {
    sizes::read_file [write_case fingers.tcl [with_change {input nf} 1.5]]
} -returnCodes error -match glob -result {*pair_x input nf must be a whole number, not '1.5'}

test sizes-device {an unknown device is refused} -body {
    sizes::read_file [write_case device.tcl [with_change device nokit_nmos]]
} -returnCodes error -match glob -result {*device must be nmos or pmos, not 'nokit_nmos'}

test sizes-gate-area {gate area counts units, fingers, width and length} -body {
    sizes::gate_area [dict get $good pair_x]
} -result 56.0

cleanupTests
