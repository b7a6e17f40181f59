source [file join [file dirname [file normalize [info script]]] device.tcl]

namespace eval bias {
    # the generator's current against 27 C and typical rppd: T / 300.15 K over the
    # rppd resistance at the corner, from the architecture's bias table
    variable scales {
        {27 typ} 1.000
        {125 wcs} 1.182
        {-40 bcs} 0.871
        {125 typ} 1.300
        {-40 typ} 0.784
        {-40 wcs} 0.713
    }
}

proc bias::fail {message} {
    return -code error -errorcode {ARACBS BIAS} "bias: $message"
}

proc bias::scale {temp res} {
    variable scales
    dict for {key value} $scales {
        lassign $key t r
        if {abs($t - $temp) < 1e-9 && $r eq $res} {
            return $value
        }
    }
    fail "no bias scale for $temp C with the resistors at $res"
}

# the device table that holds a process at a temperature
proc bias::table_corner {process temp} {
    dict for {name entry} $tables::corners {
        if {[dict get $entry process] eq $process && abs([dict get $entry temp] - $temp) < 1e-9} {
            return $name
        }
    }
    fail "no device table for process $process at $temp C"
}

# the corners of the limits table and the design cases of the specification
proc bias::conditions {spec} {
    set result {}
    set cases [dict get $spec limits corners]
    dict for {name entry} [dict get $spec design_cases] {
        if {[dict exists $cases $name]} {
            fail "design case $name repeats a corner of the limits table"
        }
        dict set cases $name $entry
    }
    dict for {name entry} $cases {
        set temp [dict get $entry temp]
        set res [dict get $entry res]
        lappend result [dict create name $name corner [table_corner [dict get $entry process] $temp] \
            temp $temp res $res scale [scale $temp $res]]
    }
    return $result
}

# step 1: the branch currents of the preamp at every condition, in amperes, from
# the bias and each half's tail and base in multiples of it
proc bias::branches {bias ratios conditions} {
    set result [dict create]
    foreach condition $conditions {
        set scale [dict get $condition scale]
        set name [dict get $condition name]
        set total 0.0
        foreach half {p n} {
            set tail [expr {[dict get $ratios $half tail] * $bias * $scale}]
            set base [expr {[dict get $ratios $half base] * $bias * $scale}]
            dict set result $name $half tail $tail
            dict set result $name $half pair [expr {$tail / 2.0}]
            dict set result $name $half base $base
            dict set result $name $half copy [expr {$base / 2.0}]
            set total [expr {$total + $tail + $base}]
        }
        dict set result $name pairs $total
    }
    return $result
}

# the condition at 27 C with typical devices and resistors, where the pairs are sized
proc bias::nominal {conditions} {
    foreach condition $conditions {
        if {[dict get $condition corner] eq "tt" && abs([dict get $condition temp] - 27) < 1e-9 && [dict get $condition res] eq "typ"} {
            return $condition
        }
    }
    fail "no condition at 27 C with typical devices and resistors"
}
