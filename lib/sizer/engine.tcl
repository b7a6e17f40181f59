source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] copies.tcl]

namespace eval engine {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable reference [file join $root sizes chosen_point.tcl]
    variable deadzone [file join $root tables deadzone.csv]

    # the engine's own rules: the pairs at 0.9 of their weak-inversion peak, each
    # working pair keeps 0.15 V of drain-source voltage, the kit's least width,
    # the closure margin at 5 sigma and the trip-point shift at 3 sigma
    variable rules {efficiency 0.9 headroom 0.15 least_width 0.3 closure 5.0 sigmas 3.0 raw 4e-3}

    variable half_keys {tail_ratio base_ratio tail pair load second base}
    variable device_keys {device w l nf}
}

proc engine::fail {message} {
    return -code error -errorcode {ARACBS ENGINE} "engine: $message"
}

# a sizes file of the engine, such as the reference point
proc engine::read_sizes {path} {
    variable half_keys
    variable device_keys
    if {[catch {spec::parse $path} raw]} {
        regsub {^spec: } $raw {} raw
        fail $raw
    }
    foreach key {supply bias m rectifier boost output_length clamp_distance} {
        if {![dict exists $raw $key] || ![tables::finite [dict get $raw $key]] || [dict get $raw $key] <= 0} {
            fail "$path: $key must be a positive number"
        }
    }
    set devices [dict create]
    foreach key {reference_pmos reference_nmos copy_pmos copy_nmos} {
        if {![dict exists $raw $key]} {
            fail "$path: missing key '$key'"
        }
        dict set devices $key [dict get $raw $key]
    }
    foreach half {half_p half_n} {
        if {![dict exists $raw $half]} {
            fail "$path: missing key '$half'"
        }
        foreach key $half_keys {
            if {![dict exists $raw $half $key]} {
                fail "$path: $half has no key '$key'"
            }
        }
        foreach key {tail pair load second base} {
            dict set devices "$half $key" [dict get $raw $half $key]
        }
    }
    dict for {name entry} $devices {
        foreach key $device_keys {
            if {[catch {dict exists $entry $key} found] || !$found} {
                fail "$path: $name has no key '$key'"
            }
        }
        tables::check_device [dict get $entry device]
        foreach key {w l nf} {
            if {![tables::finite [dict get $entry $key]] || [dict get $entry $key] <= 0} {
                fail "$path: $name $key must be a positive number"
            }
        }
    }
    return $raw
}

# the sizes that the rules start from: the structure's lengths, ratios and
# references, with every width still open
proc engine::skeleton {spec} {
    set structure [dict get $spec structure]
    set um 1e6
    set sizes [dict create supply [dict get $spec supply] bias [dict get $spec bias] m 0.8 \
        rectifier [dict get $structure rectifier] boost [dict get $structure boost] \
        output_length [expr {[dict get $structure output_length] * $um}] \
        clamp_distance [dict get $structure clamp_distance]]
    foreach type {pmos nmos} {
        set entry [dict get $structure reference_$type]
        dict set sizes reference_$type [dict create device sg13_hv_$type \
            w [expr {[dict get $entry width] * $um}] l [expr {[dict get $entry length] * $um}] nf 1]
        dict set sizes copy_$type [dict create device sg13_hv_$type w 1.0 \
            l [expr {[dict get $structure copy_${type}_length] * $um}] nf 1]
    }
    foreach half {p n} {
        set entry [dict get $structure half_$half]
        set type [front::input $half]
        set other [device::other $type]
        set reference [dict get $sizes reference_[string range $type end-3 end]]
        set opposite [dict get $sizes reference_[string range $other end-3 end]]
        set tail [dict get $entry tail]
        set base [dict get $entry base]
        dict set sizes half_$half [dict create tail_ratio $tail base_ratio $base \
            tail [dict create device $type w [expr {$tail * [dict get $reference w]}] l [dict get $reference l] \
                nf [expr {$tail == round($tail) ? int($tail) : 1}]] \
            pair [dict create device $type w 1.0 l [expr {[dict get $entry pair_length] * $um}] nf [dict get $entry fingers]] \
            load [dict create device $other w 1.0 l [expr {[dict get $entry load_length] * $um}] nf 1] \
            second [dict create device $other w 1.0 l [expr {[dict get $entry second_length] * $um}] nf 1] \
            base [dict create device $other w [expr {$base * [dict get $opposite w]}] l [dict get $opposite l] nf 1]]
    }
    return $sizes
}

proc engine::ratios {sizes} {
    set result [dict create]
    foreach half {p n} {
        dict set result $half tail [dict get $sizes half_$half tail_ratio]
        dict set result $half base [dict get $sizes half_$half base_ratio]
    }
    return $result
}

# the side factors of every condition and level from the reference point
proc engine::factors {conditions levels} {
    variable reference
    variable deadzone
    variable rules
    set sizes [read_sizes $reference]
    set currents [bias::branches [dict get $sizes bias] [ratios $sizes] $conditions]
    set gains [copies::corrections $sizes $conditions $currents [window::gains $sizes $conditions $currents $levels] \
        [dict get $rules least_width]]
    return [dict create sizes $sizes currents $currents gains $gains \
        factors [window::factors $gains [window::read_deadzone $deadzone] [dict get $sizes m]]]
}

# every figure of the preamp at its sizes
proc engine::predict {sizes conditions currents levels factors rules} {
    set gains [copies::corrections $sizes $conditions $currents [window::gains $sizes $conditions $currents $levels] \
        [dict get $rules least_width]]
    set m [dict get $sizes m]
    set sides [window::sides $gains $factors $m]
    set checks [copies::checks $sizes $conditions $currents $gains $sides $rules]
    set raw [dict create]
    set poles [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        foreach half {p n} class {low high} {
            dict set raw $name $half [front::raw_offset [dict get $gains $name $class $half]]
        }
        foreach type {sg13_hv_pmos sg13_hv_nmos} {
            set current [copies::branch $currents $name]
            dict set poles $name $type [copies::pole $sizes $type $condition $current]
        }
    }
    return [dict create gains $gains sides $sides checks $checks raw $raw poles $poles]
}

proc engine::size {spec} {
    # the engine's own rules with this specification's, kept apart from the namespace's
    set rules [dict merge $engine::rules [dict create crossing [dict get $spec crossing] \
        side [dict get $spec error_budget side] mismatch [dict get $spec error_budget mismatch]]]
    set levels [dict get $spec levels]
    dict set rules alone [dict create p [lindex $levels 0] n [lindex $levels end]]
    set conditions [bias::conditions $spec]
    set sizes [skeleton $spec]
    set currents [bias::branches [dict get $spec bias] [ratios $sizes] $conditions]
    set reference [factors $conditions $levels]

    # step 2 and 3, first with the reference's copies, then with their own
    foreach type {pmos nmos} {
        dict set sizes copy_$type w [dict get $reference sizes copy_$type w]
    }
    for {set pass 0} {$pass < 2} {incr pass} {
        foreach half {p n} {
            dict set sizes half_$half [front::size_half $sizes $half $conditions $currents $rules]
            dict set sizes half_$half second [window::size_second $sizes $half $conditions $currents $rules]
        }
        set gains [copies::corrections $sizes $conditions $currents [window::gains $sizes $conditions $currents $levels] \
            [dict get $rules least_width]]
        lassign [window::ratio $gains [dict get $reference factors] [dict get $rules side]] m ratio_worst
        dict set sizes m $m
        set sides [window::sides $gains [dict get $reference factors] $m]
        set step4 [copies::size $sizes $conditions $currents $gains $sides $rules]
        set sizes [dict get $step4 sizes]
    }
    set predictions [predict $sizes $conditions $currents $levels [dict get $reference factors] $rules]
    return [dict create spec $spec rules $rules conditions $conditions currents $currents sizes $sizes \
        ratio_worst $ratio_worst copies $step4 predictions $predictions reference $reference]
}
