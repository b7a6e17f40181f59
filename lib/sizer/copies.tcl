source [file join [file dirname [file normalize [info script]]] window.tcl]

# The diode nodes lie between the choppers, so only the comparator copies, the
# link and the link's diode mismatch. Each side belongs to one comparator: the
# lower side to comparator N and the upper side to comparator P. In the
# PMOS-input half the diode-node type is the PMOS unit, and in the NMOS-input
# half the NMOS unit, and each device below is a unit of the diode-node type
# (same) or of the other type, times its ratio.
namespace eval copies {
    variable sides {
        p {upper {same 1 same 1 other 1 other m} lower {same 1 same 1 other 1 other 1/m}}
        n {upper {same 1 same 1 other 1 other 1/m} lower {same 1 same 1 other 1 other m}}
    }
    variable window {
        p {upper {same 1 other m} lower {same 1 other 1/m}}
        n {upper {same 1 other 1/m} lower {same 1 other m}}
    }
}

proc copies::fail {message} {
    return -code error -errorcode {ARACBS COPIES} "copies: $message"
}

proc copies::unit_of {type} {
    return copy_[string range $type end-3 end]
}

# the larger copy current of the two halves at a condition, which each unit carries
proc copies::branch {currents name} {
    return [::tcl::mathfunc::max {*}[lmap half {p n} {dict get $currents $name $half copy}]]
}

# whether a unit's diode node holds a pole at every condition, its current grown by a factor
proc copies::pole_holds {sizes type conditions currents target {grow 1.0}} {
    foreach condition $conditions {
        if {[pole $sizes $type $condition [expr {$grow * [branch $currents [dict get $condition name]]}]] < $target} {
            return 0
        }
    }
    return 1
}

proc copies::ratio {text m} {
    switch -- $text {
        1 {return 1.0}
        m {return $m}
        1/m {return [expr {1.0 / $m}]}
    }
    fail "unknown copy ratio '$text'"
}

# a copy of r times a unit: r times as wide, or as long over r where that
# would be narrower than the least width
proc copies::scaled {unit ratio least} {
    set w [expr {$ratio * [dict get $unit w]}]
    if {$w >= $least - 1e-9 || $ratio >= 1.0} {
        return [dict merge $unit [dict create w $w]]
    }
    return [dict merge $unit [dict create l [expr {[dict get $unit l] / $ratio}]]]
}

# operating point of a unit as a diode at its branch current
proc copies::unit_point {sizes type condition current} {
    set unit [dict get $sizes [unit_of $type]]
    set vgs [device::diode $type [dict get $condition corner] [dict get $unit w] [dict get $unit l] $current 0.0 [dict get $unit nf]]
    return [device::point $unit [dict get $condition corner] 0.0 $vgs $vgs $current]
}

proc copies::device_sigma {point ratio least} {
    set unit [dict create w [dict get $point W] l [dict get $point L]]
    set copy [scaled $unit $ratio $least]
    return [device::current_sigma [dict get $point device] [dict get $copy w] [dict get $copy l] [dict get $point gm/ID]]
}

# the current of a copy of r times a unit against r times the unit's own, both
# at the unit's diode voltage, the copy's drain at vds: narrow fingers and the
# drain voltage move it off the drawn ratio
proc copies::current_ratio {sizes type condition current ratio vds least} {
    set corner [dict get $condition corner]
    set unit [dict get $sizes [unit_of $type]]
    set vgs [device::diode $type $corner [dict get $unit w] [dict get $unit l] $current 0.0 [dict get $unit nf]]
    set copy [scaled $unit $ratio $least]
    set drawn [expr {$ratio * $current}]
    set flowing $drawn
    for {set i 0} {$i < 12} {incr i} {
        set shift [lindex [width::shift $type $corner [dict get $copy l] [front::finger $copy] [expr {$flowing / [dict get $copy w]}]] 0]
        set next [expr {[dict get $copy w] * [dict get [device::at $type $corner [dict get $copy l] 0.0 $vds [expr {$vgs - $shift}]] ID/W]}]
        if {abs($next - $flowing) < 1e-6 * $flowing} {
            break
        }
        set flowing $next
    }
    return [expr {$flowing / $drawn}]
}

# k of each side of a half: its copies' currents against the drawn ratio m, with
# the comparator copies' drains at the gates' rest and the link's at its diode
proc copies::effective {sizes half condition current least} {
    set supply [dict get $sizes supply]
    set m [dict get $sizes m]
    set type [front::input $half]
    set other [device::other $type]
    set n_rest [rest_headroom $sizes sg13_hv_nmos $condition]
    set p_rest [rest_headroom $sizes sg13_hv_pmos $condition]
    set unit [dict get $sizes [unit_of $other]]
    set diode [device::diode $other [dict get $condition corner] [dict get $unit w] [dict get $unit l] $current 0.0 [dict get $unit nf]]
    set link [current_ratio $sizes $type $condition $current 1.0 [expr {$supply - $diode}] $least]
    if {$half eq "p"} {
        set up_p [current_ratio $sizes $type $condition $current 1.0 $p_rest $least]
        set up_n [current_ratio $sizes $type $condition $current 1.0 [expr {$supply - $n_rest}] $least]
        set down_p [current_ratio $sizes $other $condition $current $m [expr {$supply - $p_rest}] $least]
        set down_n [current_ratio $sizes $other $condition $current [expr {1.0 / $m}] $n_rest $least]
        return [dict create upper [expr {$link * $down_p / $up_p}] lower [expr {$up_n / ($link * $down_n)}]]
    }
    set down_p [current_ratio $sizes $type $condition $current 1.0 [expr {$supply - $p_rest}] $least]
    set down_n [current_ratio $sizes $type $condition $current 1.0 $n_rest $least]
    set up_p [current_ratio $sizes $other $condition $current [expr {1.0 / $m}] $p_rest $least]
    set up_n [current_ratio $sizes $other $condition $current $m [expr {$supply - $n_rest}] $least]
    return [dict create upper [expr {$down_p / ($link * $up_p)}] lower [expr {$link * $up_n / $down_n}]]
}

# the gains with k of each side at every condition and level, the mean of both halves in the middle
proc copies::corrections {sizes conditions currents gains least} {
    foreach condition $conditions {
        set name [dict get $condition name]
        dict for {class entry} [dict get $gains $name] {
            set halves [window::deciding $class]
            set sums {lower 0.0 upper 0.0}
            foreach half $halves {
                set k [effective $sizes $half $condition [dict get $currents $name $half copy] $least]
                foreach side {lower upper} {
                    dict set sums $side [expr {[dict get $sums $side] + [dict get $k $side] / [llength $halves]}]
                }
            }
            dict set gains $name $class k $sums
        }
    }
    return $gains
}

# side sigma, window sigma and closure margin of one half at one condition and level
proc copies::mismatch {sizes half condition currents gain window_width least} {
    variable sides
    variable window
    set type [front::input $half]
    set current [dict get $currents [dict get $condition name] $half copy]
    set points [dict create \
        same [unit_point $sizes $type $condition $current] \
        other [unit_point $sizes [device::other $type] $condition $current]]
    set m [dict get $sizes m]
    set result [dict create]
    set squares 0.0
    foreach side {lower upper} {
        set sum 0.0
        foreach {kind ratio} [dict get $sides $half $side] {
            set sum [expr {$sum + [device_sigma [dict get $points $kind] [ratio $ratio $m] $least] ** 2}]
        }
        dict set result $side [expr {sqrt($sum) / $gain}]
        foreach {kind ratio} [dict get $window $half $side] {
            set squares [expr {$squares + [device_sigma [dict get $points $kind] [ratio $ratio $m] $least] ** 2}]
        }
    }
    dict set result window [expr {sqrt($squares) / $gain}]
    dict set result closure [expr {$window_width / [dict get $result window]}]
    return $result
}

# the number of unit gates on the busiest diode node of each unit: as the
# diode-node type a node carries its diode, two comparator copies, the image and
# a rectifier copy, and as the other type the link's diode, both down copies and
# a rectifier copy
proc copies::node_load {sizes} {
    set m [dict get $sizes m]
    set rectifier [dict get $sizes rectifier]
    return [expr {max(4.0 + $rectifier, 1.0 + $m + 1.0 / $m + $rectifier)}]
}

# pole of a unit's diode node in hertz
proc copies::pole {sizes type condition current} {
    set point [unit_point $sizes $type $condition $current]
    set capacitance [expr {[dict get $point Cgg/W] * 1e-15 * [dict get $point W] * [node_load $sizes]}]
    return [expr {[dict get $point gm/ID] * $current / (2.0 * acos(-1) * $capacitance)}]
}

# rest of each output gate: a clamp holds it short of its output device's threshold
proc copies::rest_headroom {sizes type condition} {
    set length [dict get $sizes output_length]
    set threshold [dict get [device::at $type [dict get $condition corner] $length 0.0 [expr {[dict get $sizes supply] / 2.0}] 0.6] Vth]
    return [expr {$threshold - [dict get $sizes clamp_distance]}]
}

# the densest current a unit may carry while it stays saturated with its drain
# at the gate's rest
proc copies::densest {type condition length headroom} {
    set table [tables::table $type [dict get $condition corner]]
    set low 0.2
    set high 2.0
    if {[dict get [device::at $type [dict get $condition corner] $length 0.0 $headroom $low] VDSsat] > $headroom} {
        fail "$type at L=$length saturates above [format %.3f $headroom] V even near threshold at [dict get $condition name]"
    }
    for {set i 0} {$i < 24} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [device::at $type [dict get $condition corner] $length 0.0 $headroom $middle] VDSsat] > $headroom} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [dict get [device::at $type [dict get $condition corner] $length 0.0 $low $low] ID/W]
}

# the mismatch checks at every condition and at each level where one half decides
proc copies::checks {sizes conditions currents gains sides rules} {
    set least [dict get $rules least_width]
    set result {}
    foreach condition $conditions {
        set name [dict get $condition name]
        foreach class {low fade_n fade_p high} {
            set half [window::deciding $class]
            set width [expr {[dict get $sides $name $class lower] + [dict get $sides $name $class upper]}]
            set gain [dict get $gains $name $class $half gain]
            set figures [mismatch $sizes $half $condition $currents $gain $width $least]
            lappend result [dict merge $figures [dict create condition $name class $class half $half]]
        }
    }
    return $result
}

# how many times the copy area must grow for the side sigma and the closure margin
proc copies::shortfall {checks rules} {
    set factor 0.0
    set worst {}
    foreach check $checks {
        foreach side {lower upper} {
            set ratio [expr {([dict get $rules sigmas] * [dict get $check $side] / [dict get $rules mismatch]) ** 2}]
            if {$ratio > $factor} {
                set factor $ratio
                set worst [list side [dict get $check condition] [dict get $check class] $side]
            }
        }
        set ratio [expr {([dict get $rules closure] / [dict get $check closure]) ** 2}]
        if {$ratio > $factor} {
            set factor $ratio
            set worst [list closure [dict get $check condition] [dict get $check class]]
        }
    }
    return [list $factor $worst]
}

# the densest current a unit of a length may carry at every condition, as a
# density at the structure's current, with the condition that sets it
proc copies::floor_density {sizes type conditions currents length} {
    set least {}
    foreach condition $conditions {
        set headroom [rest_headroom $sizes $type $condition]
        set current [branch $currents [dict get $condition name]]
        set nominal [branch $currents [dict get [bias::nominal $conditions] name]]
        # densities are compared at the structure's 27 C current
        set density [expr {[densest $type $condition $length $headroom] * $nominal / $current}]
        if {$least eq "" || $density < [lindex $least 0]} {
            set least [list $density [dict get $condition name]]
        }
    }
    return $least
}

# the point that the rules ask for: each unit at the lowest gm/ID that the
# gates' rest allows, as long as its diode node keeps twice the crossing, and
# area and current grown together until the side sigma and the closure margin hold
proc copies::asked {sizes conditions currents gains sides rules} {
    set target [expr {2.0 * [dict get $rules crossing]}]
    set nominal [dict get [bias::nominal $conditions] name]
    set units {}
    foreach type {sg13_hv_pmos sg13_hv_nmos} {
        set table [tables::table $type [dict get [bias::nominal $conditions] corner]]
        set lengths [dict get $table L]
        set low [lindex $lengths 0]
        set high [lindex $lengths end]
        set current [branch $currents $nominal]
        # the pole does not depend on the width at a fixed density, so a unit
        # narrower than the least width is read at the least width and its current grown with it
        set holds [list apply {{sizes type conditions currents target least length} {
            set key [copies::unit_of $type]
            set density [lindex [copies::floor_density $sizes $type $conditions $currents $length] 0]
            set current [copies::branch $currents [dict get [bias::nominal $conditions] name]]
            set grow [expr {max(1.0, $least * $density / $current)}]
            dict set sizes $key w [expr {$grow * $current / $density}]
            dict set sizes $key l $length
            copies::pole_holds $sizes $type $conditions $currents $target $grow
        }} $sizes $type $conditions $currents $target [dict get $rules least_width]]
        if {![{*}$holds $low]} {
            lappend units [dict create type $type length {} width {}]
            continue
        }
        for {set i 0} {$i < 14} {incr i} {
            set middle [expr {sqrt($low * $high)}]
            if {[{*}$holds $middle]} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set length [expr {floor($low * 10.0) / 10.0}]
        set density [lindex [floor_density $sizes $type $conditions $currents $length] 0]
        lappend units [dict create type $type length $length width [expr {$current / $density}]]
    }
    if {"" in [lmap unit $units {dict get $unit length}]} {
        return [dict create units $units factor {} worst {}]
    }
    # both units carry the same branch current, so both grow by the larger need of the least width
    set grow [::tcl::mathfunc::max 1.0 {*}[lmap unit $units {expr {[dict get $rules least_width] / [dict get $unit width]}}]]
    set trial $sizes
    foreach unit $units {
        set key [unit_of [dict get $unit type]]
        dict set trial $key w [expr {$grow * [dict get $unit width]}]
        dict set trial $key l [dict get $unit length]
    }
    set grown [scaled_currents $currents $grow]
    lassign [shortfall [checks $trial $conditions $grown $gains $sides $rules] $rules] factor worst
    set factor [expr {max($factor, 1.0)}]
    set units [lmap unit $units {dict set unit width [expr {[dict get $unit width] * $grow * $factor}]}]
    return [dict create units $units factor [expr {$grow * $factor}] worst $worst]
}

# the branch currents with every copy current grown by a factor
proc copies::scaled_currents {currents factor} {
    dict for {condition entry} $currents {
        foreach half {p n} {
            dict set currents $condition $half copy [expr {$factor * [dict get $entry $half copy]}]
        }
    }
    return $currents
}

proc copies::with_units {sizes widths} {
    foreach type {sg13_hv_pmos sg13_hv_nmos} width $widths {
        dict set sizes [unit_of $type] w [front::rounded $width 1 up]
    }
    return $sizes
}

# the widest unit whose diode node keeps its pole at the target at every condition
proc copies::widest_for_pole {sizes type conditions currents target least} {
    set key [unit_of $type]
    set low $least
    set high 100.0
    set pass [list apply {{sizes key type conditions currents target width} {
        dict set sizes $key w $width
        copies::pole_holds $sizes $type $conditions $currents $target
    }} $sizes $key $type $conditions $currents $target]
    if {![{*}$pass $low]} {
        return {}
    }
    for {set i 0} {$i < 16} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$pass $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# step 4: each unit at the lowest gm/ID that the gates' rest allows, grown for
# the side sigma and the closure margin as far as its diode node stays at twice
# the crossing
proc copies::size {sizes conditions currents gains sides rules} {
    set least [dict get $rules least_width]
    set floors {}
    set rests [dict create]
    foreach type {sg13_hv_pmos sg13_hv_nmos} {
        set length [dict get $sizes [unit_of $type] l]
        set widest $least
        foreach condition $conditions {
            set headroom [rest_headroom $sizes $type $condition]
            dict set rests $type [dict get $condition name] $headroom
            set current [branch $currents [dict get $condition name]]
            set widest [expr {max($widest, $current / [densest $type $condition $length $headroom])}]
        }
        lappend floors $widest
    }

    set widths $floors
    set factor 1.0
    for {set i 0} {$i < 12} {incr i} {
        set trial [with_units $sizes $widths]
        lassign [shortfall [checks $trial $conditions $currents $gains $sides $rules] $rules] factor worst
        if {$factor <= 1.0 + 1e-3} {
            break
        }
        set widths [lmap width $widths {expr {$width * $factor}}]
    }
    set asked $widths

    set target [expr {2.0 * [dict get $rules crossing]}]
    set poles {}
    set final {}
    foreach type {sg13_hv_pmos sg13_hv_nmos} floor $floors width $asked {
        set limit [widest_for_pole [with_units $sizes $floors] $type $conditions $currents $target $least]
        lappend poles $limit
        if {$limit eq "" || $limit <= $floor} {
            lappend final $floor
        } else {
            lappend final [expr {min($width, $limit)}]
        }
    }
    set sizes [with_units $sizes $final]
    set checks [checks $sizes $conditions $currents $gains $sides $rules]
    lassign [shortfall $checks $rules] factor worst

    return [dict create sizes $sizes floors $floors asked $asked poles $poles final $final \
        checks $checks shortfall $factor worst $worst rests $rests target $target \
        point [copies::asked $sizes $conditions $currents $gains $sides $rules]]
}

# every device of a half's diode nodes, comparators, link and rectifiers, by the
# names of the study's cell, as a unit of the diode-node type (same) or of the
# other type times its ratio
proc copies::devices {sizes half least} {
    set roles {
        p {xda {same 1} xdb {same 1} xupp {same 1} xupn {same 1} xlink {same 1} ximage {same 1}
            xdn {other 1} xdownp {other m} xdownn {other 1/m} xdna {other 1}
            xr1p {same rectifier} xr2p {same rectifier} xr1n {other rectifier} xr2n {other rectifier}
            xu1 {other 1} xu2 {other 1} xboost1 {other boost} xboost2 {other boost}}
        n {xda {same 1} xdb {same 1} xdownn {same 1} xdownp {same 1} xlink {same 1} ximage {same 1}
            xdp {other 1} xupn {other m} xupp {other 1/m} xdpa {other 1}
            xr1n {same rectifier} xr2n {same rectifier} xr1p {other rectifier} xr2p {other rectifier}
            xu1 {other 1} xu2 {other 1} xboost1 {other boost} xboost2 {other boost}}
    }
    set type [front::input $half]
    set units [dict create same [dict get $sizes [unit_of $type]] other [dict get $sizes [unit_of [device::other $type]]]]
    set result [dict create]
    dict for {name role} [dict get $roles $half] {
        lassign $role kind ratio
        switch -- $ratio {
            rectifier - boost {set value [dict get $sizes $ratio]}
            default {set value [ratio $ratio [dict get $sizes m]]}
        }
        set copy [scaled [dict get $units $kind] $value $least]
        dict set copy w [expr {round([dict get $copy w] * 1000.0) / 1000.0}]
        dict set copy l [expr {round([dict get $copy l] * 1000.0) / 1000.0}]
        dict set result $name $copy
    }
    return $result
}
