package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sizer engine.tcl]
set cases [file join $root tests cases spec]
set work [file join $root build tests spec]
file mkdir $work

set channel [open [file join $root specs column_buffer.tcl]]
set good [read $channel]
close $channel

# the committed specification with one line changed
proc variant {name pattern replacement} {
    set text [regsub -line -- $pattern $::good $replacement]
    if {$text eq $::good} {
        error "variant $name: '$pattern' does not occur"
    }
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the committed specification with one piece of text replaced
proc variant_map {name from to} {
    set text [string map [list $from $to] $::good]
    if {$text eq $::good} {
        error "variant $name: '$from' does not occur"
    }
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {values expected} {
    foreach value $values target $expected {
        if {abs($value - $target) > 1e-9 * abs($target)} {
            return "$values differs from $expected"
        }
    }
    return ok
}

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

test spec-main {the main specification reads in SI units} -body {
    set spec [spec::read_file [file join $root specs column_buffer.tcl]]
    list [dict get $spec cell] [near [list [dict get $spec bias] [dict get $spec load resistance] [dict get $spec load capacitance] \
        [dict get $spec structure half_n pair_length] [dict get $spec error_budget side] [dict get $spec crossing]] \
        {2e-07 2000.0 1e-11 2e-06 0.0018 2470000.0}]
} -result {column_buffer ok}

test spec-compact {the compact specification reads with its own ladder and currents} -body {
    set spec [spec::read_file [file join $root specs column_buffer_compact.tcl]]
    list [dict get $spec cell] [dict get $spec load resistance] [dict get $spec structure half_p tail] [dict get $spec structure half_p base]
} -result {column_buffer_compact 1000.0 2.0 0.6}

test spec-limits {both specifications load with the corners and rows of their locked limits} -body {
    set result {}
    foreach name {column_buffer column_buffer_compact} {
        set spec [spec::load [file join $root specs $name.tcl]]
        lappend result [dict keys [dict get $spec limits corners]] [spec::limit [dict get $spec limits] quiescent_current]
    }
    set result
} -result {{tt ss_hot ff_cold sf_hot fs_cold} {max 5.0 uA} {tt ss_hot ff_cold sf_hot fs_cold} {max 3.0 uA}}

test spec-missing-key {a missing key stops the reader with its name} -body {
    message {spec::read_file [variant missing {^bias .*$} {}]}
} -match glob -result {*missing key 'bias'}

test spec-missing-nested-key {a missing key inside the structure names its path} -body {
    message {spec::read_file [variant_map nested {load_length {10 um} second_length {1 um} base 1} {load_length {10 um} base 1}]}
} -match glob -result {*structure half_p: missing key 'second_length'}

test spec-unknown-key {a key the reader does not know stops it} -body {
    message {spec::read_file [variant unknown {^bias .*$} "bias {0.2 uA}\ntemperature {27 C}"]}
} -match glob -result {*unknown key 'temperature'}

test spec-twice {a key given twice stops the reader} -body {
    message {spec::read_file [variant twice {^bias .*$} "bias {0.2 uA}\nbias {0.3 uA}"]}
} -match glob -result {*key 'bias' is given twice}

test spec-garbled-value {a value that is not a number names its key} -body {
    message {spec::read_file [variant garbled {^bias .*$} {bias {0.2x uA}}]}
} -match glob -result {*bias: '0.2x uA' is not a number with a unit}

test spec-unknown-unit {an unknown unit names its key and the unit} -body {
    message {spec::read_file [variant unit {^bias .*$} {bias {0.2 uAmp}}]}
} -match glob -result {*bias: unknown unit 'uAmp'}

test spec-wrong-dimension {a unit of the wrong kind names its key} -body {
    message {spec::read_file [variant dimension {^bias .*$} {bias {0.2 uV}}]}
} -match glob -result {*bias: '0.2 uV' is a voltage, where a current belongs}

test spec-nested-unit {a unit of the wrong kind inside a dictionary names its path} -body {
    message {spec::read_file [variant nested_unit {resistance \{2 kOhm\}} {resistance {2 kF}}]}
} -match glob -result {*load resistance: '2 kF' is a capacitance, where a resistance belongs}

test spec-zero {a quantity of zero stops the reader} -body {
    message {spec::read_file [variant zero {^bias .*$} {bias {0 uA}}]}
} -match glob -result {*bias: '0 uA' must be above zero}

test spec-count {a count must be a whole number} -body {
    message {spec::read_file [variant count {sections 5} {sections 4.5}]}
} -match glob -result {*load sections: '4.5' is not a whole number of at least 1}

test spec-levels {levels must rise} -body {
    message {spec::read_file [variant levels {^levels .*$} {levels {{0.1 V} {1.65 V} {0.8 V} {3.2 V}}}]}
} -match glob -result {*levels must rise}

test spec-no-commands {the specification cannot run a command} -setup {
    set victim [file join $work victim.txt]
    set channel [open $victim w]
    close $channel
} -body {
    set path [variant command {^bias .*$} "bias \[file delete [list $victim]\]"]
    list [message {spec::read_file $path}] [file exists $victim]
} -match glob -result {*key 'file' takes one value, not 2* 1}

test spec-nokit {a specification for a kit without tables is refused} -body {
    message {spec::read_file [variant nokit {^kit .*$} {kit nokit}]}
} -match glob -result {*kit 'nokit' has no device tables here (known: ihp-sg13g2)}

test spec-missing-file {a missing specification names itself} -body {
    message {spec::read_file [file join $work none.tcl]}
} -match glob -result {spec: cannot read */none.tcl}

test spec-limits-missing {a missing limits file names itself} -body {
    message {spec::load [file join $root specs column_buffer.tcl] [file join $work none.limits.toml]}
} -match glob -result {spec: cannot read limits */none.limits.toml}

test spec-limits-garbled {a limits file that is not TOML fails} -body {
    message {spec::load [file join $root specs column_buffer.tcl] [file join $cases garbled.limits.toml]}
} -match glob -result {*garbled.limits.toml: not readable as TOML*}

test spec-limits-row {a limits row without a bound fails} -body {
    message {spec::load [file join $root specs column_buffer.tcl] [file join $cases norow.limits.toml]}
} -match glob -result {*row quiescent_current must have one of max and min}

test spec-limits-kit {the limits file must name the specification's kit} -body {
    message {spec::load [file join $root specs column_buffer.tcl] [file join $cases nokit.limits.toml]}
} -match glob -result {*kit 'ihp-sg13g2' differs from 'nokit'*}

test spec-limits-supply {every corner must run at the specification's supply} -body {
    message {spec::load [file join $root specs column_buffer.tcl] [file join $cases lowsupply.limits.toml]}
} -match glob -result {*supply 3.3 V differs from the tt corner's 3.135 V*}

test spec-corner-without-table {a corner whose temperature has no device table is refused} -body {
    set spec [spec::load [file join $root specs column_buffer.tcl] [file join $cases hot.limits.toml]]
    message {bias::conditions $spec}
} -result {bias: no device table for process tt at 85 C}

test spec-design-case-scale {a design case without a bias scale is refused} -body {
    set spec [spec::load [variant scale {^design_cases .*$} {design_cases {ff_cold_rtyp {process ff temp -40 res bcs} tt_wcs {process tt temp 27 res wcs}}}]]
    message {bias::conditions $spec}
} -result {bias: no bias scale for 27.0 C with the resistors at wcs}

test spec-quantity {prefixes and units read in SI} -body {
    near [list [spec::quantity a {10 pF} capacitance] [spec::quantity b {2 kOhm} resistance] [spec::quantity c 0.5um length] \
        [spec::quantity d {1.8 mV} voltage] [spec::quantity e {2.47 MHz} frequency] [spec::quantity f {10 us} time]] \
        {1e-11 2000.0 5e-07 0.0018 2470000.0 1e-05}
} -result ok

cleanupTests
