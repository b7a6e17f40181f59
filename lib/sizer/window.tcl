source [file join [file dirname [file normalize [info script]]] front.tcl]

namespace eval window {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable classes {low fade_n middle fade_p high}
    variable header {condition,class,level_v,lower_mv,upper_mv}
}

proc window::fail {message} {
    return -code error -errorcode {ARACBS WINDOW} "window: $message"
}

# the simulated dead zone of the reference point, one row per condition and level
proc window::read_deadzone {path} {
    variable classes
    variable header
    set result [dict create]
    foreach row [tables::rows $path $header {2 3 4}] {
        lassign $row number fields
        lassign $fields condition class level lower upper
        if {$class ni $classes} {
            fail "$path line $number: unknown level class '$class'"
        }
        if {$lower >= 0 || $upper <= 0} {
            fail "$path line $number: the lower side must be below zero and the upper side above"
        }
        if {[dict exists $result $condition $class]} {
            fail "$path line $number repeats $condition $class"
        }
        dict set result $condition $class [dict create level $level lower [expr {-$lower * 1e-3}] upper [expr {$upper * 1e-3}]]
    }
    return $result
}

# the judged levels of a condition: both ends, the middle and where each half fades
proc window::levels {sizes condition currents spec_levels} {
    set supply [dict get $sizes supply]
    set middle [lindex $spec_levels 0]
    foreach level $spec_levels {
        if {abs($level - $supply / 2.0) < abs($middle - $supply / 2.0)} {
            set middle $level
        }
    }
    return [dict create \
        low [lindex $spec_levels 0] \
        fade_n [dict get [front::fade $sizes n $condition $currents] level] \
        middle $middle \
        fade_p [dict get [front::fade $sizes p $condition $currents] level] \
        high [lindex $spec_levels end]]
}

# the half that decides at each class of level; both decide at the middle
proc window::deciding {class} {
    switch -- $class {
        low - fade_n {return p}
        high - fade_p {return n}
        middle {return {p n}}
    }
    fail "unknown level class '$class'"
}

# window gain and operating points at every condition and judged level
proc window::gains {sizes conditions currents spec_levels} {
    set result [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        dict for {class level} [levels $sizes $condition $currents $spec_levels] {
            set gains {}
            foreach half [deciding $class] {
                set operating [front::operate $sizes $half $condition $currents $level]
                dict set result $name $class $half $operating
                lappend gains [dict get $operating gain]
            }
            dict set result $name $class level $level
            dict set result $name $class gain [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
        }
    }
    return $result
}

proc window::one_sided {m gain} {
    return [expr {2.0 * (1.0 - $m) / ((1.0 + $m) * $gain)}]
}

# each side's comparator holds the ratio m between its copies, made up by the
# copies' own currents into k, which the engine reads from the copies' widths,
# lengths and drain voltages (1 where a gain entry holds none)
proc window::correction {entry side} {
    if {[dict exists $entry k $side]} {
        return [dict get $entry k $side]
    }
    return 1.0
}

# the factor of each side against 2 (1 - m k) / ((1 + m k) G), from the reference
# point's simulated dead zone and the engine's own gain and k of that point
proc window::factors {reference_gains deadzone m} {
    set result [dict create]
    dict for {condition classes} $reference_gains {
        if {![dict exists $deadzone $condition]} {
            fail "the reference dead zone has no condition $condition"
        }
        dict for {class entry} $classes {
            if {![dict exists $deadzone $condition $class]} {
                fail "the reference dead zone has no level $class at $condition"
            }
            foreach side {lower upper} {
                set unit [one_sided [expr {$m * [correction $entry $side]}] [dict get $entry gain]]
                dict set result $condition $class $side [expr {[dict get $deadzone $condition $class $side] / $unit}]
            }
        }
    }
    return $result
}

proc window::sides {gains factors m} {
    set result [dict create]
    dict for {condition classes} $gains {
        dict for {class entry} $classes {
            foreach side {lower upper} {
                set unit [one_sided [expr {$m * [correction $entry $side]}] [dict get $entry gain]]
                dict set result $condition $class $side [expr {[dict get $factors $condition $class $side] * $unit}]
            }
        }
    }
    return $result
}

# step 3: the lowest m, the widest window, whose largest side stays within the
# error budget's share; returned with the condition, level and side that set it
proc window::ratio {gains factors budget} {
    set m 0.0
    set worst {}
    dict for {condition classes} $gains {
        dict for {class entry} $classes {
            foreach side {lower upper} {
                set x [expr {$budget * [dict get $entry gain] / (2.0 * [dict get $factors $condition $class $side])}]
                set least [expr {(1.0 - $x) / ((1.0 + $x) * [correction $entry $side])}]
                if {$least > $m} {
                    set m $least
                    set worst [list $condition $class $side]
                }
            }
        }
    }
    return [list [expr {ceil($m * 1000.0 - 1e-9) / 1000.0}] $worst]
}

# the second pair at a share of its weak-inversion peak, where its half works alone at 27 C
proc window::size_second {sizes half conditions currents rules} {
    set nominal [bias::nominal $conditions]
    set level [dict get $rules alone $half]
    set entry [dict get $sizes half_$half]
    set second [dict get $entry second]
    set current [dict get $currents [dict get $nominal name] $half copy]
    for {set i 0} {$i < 6} {incr i} {
        set point [dict get [front::operate $sizes $half $nominal $currents $level] points second]
        set vsb [dict get $point VSB]
        set vds [dict get $point VDS]
        set device [dict get $second device]
        set gmid [expr {[dict get $rules efficiency] * [device::peak $device [dict get $nominal corner] [dict get $second l] $vsb $vds]}]
        set width [device::width_for $device [dict get $nominal corner] [dict get $second l] $vsb $vds $gmid $current]
        set width [front::rounded $width [dict get $second nf]]
        if {abs($width - [dict get $second w]) < 1e-9} {
            break
        }
        dict set second w $width
        dict set sizes half_$half second $second
    }
    return $second
}
