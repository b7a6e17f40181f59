source [file join [file dirname [file normalize [info script]]] tables.tcl]
source [file join [file dirname [file normalize [info script]]] matching.tcl]
source [file join [file dirname [file normalize [info script]]] width.tcl]

namespace eval device {
    variable tolerance 1e-7
    variable steps 60
}

proc device::fail {message} {
    return -code error -errorcode {ARACBS DEVICE} "device: $message"
}

# one row of a table as a dictionary
proc device::at {device corner l vsb vds vgs} {
    return [tables::point $device $corner $l $vsb $vds vgs $vgs]
}

# the gate voltage that carries a current density, by Newton steps on ln(ID)
# with gm/ID as the slope, kept inside a bracket that halves when a step leaves
# it, and shifted for a finger narrower than the table's
proc device::gate_for_density {device corner l vsb vds density {finger 5.0}} {
    variable tolerance
    variable steps
    if {![tables::finite $density] || $density <= 0} {
        fail "current density '$density' is not a positive number"
    }
    set table [tables::table $device $corner]
    set low [lindex [dict get $table VGS] 0]
    set high [expr {min([lindex [dict get $table VGS] end], $tables::supply - $vsb)}]
    set top [lindex [tables::interpolate $table $l $vsb $vds $high] 0]
    if {$top < $density} {
        fail "$device at L=$l VSB=[format %.3f $vsb] VDS=[format %.3f $vds] carries at most [format %.3g $top] A/um at $corner, not [format %.3g $density]"
    }
    set vgs [expr {($low + $high) / 2.0}]
    for {set i 0} {$i < $steps} {incr i} {
        lassign [tables::interpolate $table $l $vsb $vds $vgs] idw gmid
        if {$idw < $density} {
            set low $vgs
        } else {
            set high $vgs
        }
        set next [expr {$vgs + log($density / $idw) / max($gmid, 0.5)}]
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
        }
        if {abs($next - $vgs) < $tolerance} {
            return [expr {$next + [lindex [width::shift $device $corner $l $finger $density] 0]}]
        }
        set vgs $next
    }
    fail "$device at L=$l: no gate voltage for [format %.3g $density] A/um within $steps steps at $corner"
}

# a diode-connected device from its rail: VDS equals VGS
proc device::diode {device corner w l current {vsb 0.0} {nf 1}} {
    variable tolerance
    variable steps
    set vgs 0.8
    for {set i 0} {$i < $steps} {incr i} {
        set next [gate_for_density $device $corner $l $vsb $vgs [expr {$current / $w}] [expr {double($w) / $nf}]]
        if {abs($next - $vgs) < $tolerance} {
            return $next
        }
        set vgs $next
    }
    fail "$device diode $w/$l um at $corner does not settle within $steps steps"
}

# a device whose source follows its gate: the source lies VGS away from the gate
# and the body bias and drain voltage move with it, given as procedures of VGS.
# The current rises with VGS, so the root is bracketed and found by the Illinois
# form of regula falsi on ln(ID).
proc device::follower {device corner l density body drain {finger 5.0}} {
    variable tolerance
    variable steps
    set table [tables::table $device $corner]
    set least [lindex [dict get $table VDS] 0]
    set shift [lindex [width::shift $device $corner $l $finger $density] 0]
    set error [list apply {{table l least density body drain shift vgs} {
        set vsb [expr {max([{*}$body $vgs], 0.0)}]
        set vds [expr {max([{*}$drain $vgs], $least)}]
        set vgs [expr {min($vgs - $shift, $tables::supply - $vsb)}]
        expr {log([lindex [tables::interpolate $table $l $vsb $vds $vgs] 0] / $density)}
    }} $table $l $least $density $body $drain $shift]
    set deepest [lindex [dict get $table VSB] end]
    set feasible {}
    foreach vgs [lrange [dict get $table VGS] 1 end] {
        set vsb [{*}$body $vgs]
        if {$vsb >= 0 && $vsb <= $deepest && $vsb + $vgs <= $tables::supply + 1e-9} {
            lappend feasible $vgs
        }
    }
    if {![llength $feasible]} {
        fail "$device at L=$l: no gate voltage keeps its source within the tables at $corner"
    }
    set low [lindex $feasible 0]
    set high [lindex $feasible end]
    set low_error [{*}$error $low]
    set high_error [{*}$error $high]
    if {$high_error < 0} {
        fail "$device at L=$l carries at most [format %.3g [expr {$density * exp($high_error)}]] A/um as its source follows its gate at $corner, not [format %.3g $density]"
    }
    if {$low_error > 0} {
        fail "$device at L=$l carries more than [format %.3g $density] A/um at the lowest gate voltage at $corner"
    }
    set side 0
    for {set i 0} {$i < $steps} {incr i} {
        set vgs [expr {$high - $high_error * ($high - $low) / ($high_error - $low_error)}]
        set value [{*}$error $vgs]
        if {$value > 0} {
            set high $vgs
            set high_error $value
            if {$side > 0} {
                set low_error [expr {$low_error / 2.0}]
            }
            set side 1
        } else {
            set low $vgs
            set low_error $value
            if {$side < 0} {
                set high_error [expr {$high_error / 2.0}]
            }
            set side -1
        }
        if {$high - $low < $tolerance || abs($value) < 1e-9} {
            set vsb [{*}$body $vgs]
            set vds [{*}$drain $vgs]
            if {$vsb < -1e-6} {
                fail "$device: the source lies beyond its rail (VSB = [format %.3f $vsb] V) at $corner"
            }
            if {$vds < $least - 1e-6} {
                fail "$device: drain-source voltage [format %.3f $vds] V lies below the tables at $corner"
            }
            return [list $vgs $vsb $vds]
        }
    }
    fail "$device follower at $corner does not settle within $steps steps"
}

# the operating point of a device of the sizes at a bias and current: the
# table read where the 5 um finger carries the same density, and gm/ID through
# the slope of the shift along ln(ID/W)
proc device::point {entry corner vsb vds vgs current} {
    set device [dict get $entry device]
    set w [dict get $entry w]
    set l [dict get $entry l]
    set finger [expr {double($w) / [dict get $entry nf]}]
    lassign [width::shift $device $corner $l $finger [expr {$current / $w}]] shift slope
    set result [at $device $corner $l $vsb $vds [expr {$vgs - $shift}]]
    dict set result VGS $vgs
    dict set result gm/ID [expr {1.0 / (1.0 / [dict get $result gm/ID] + $slope)}]
    dict set result device $device
    dict set result W $w
    dict set result ID $current
    return $result
}

# the width at which a device reaches a gm/ID at its bias
proc device::width_for {device corner l vsb vds gmid current} {
    set point [tables::point $device $corner $l $vsb $vds gmid $gmid]
    return [expr {$current / [dict get $point ID/W]}]
}

# the weak-inversion peak of gm/ID at a bias
proc device::peak {device corner l vsb vds} {
    set table [tables::table $device $corner]
    set best 0.0
    foreach vgs [dict get $table VGS] {
        if {$vgs + $vsb > $tables::supply + 1e-9} {
            break
        }
        if {[catch {tables::interpolate $table $l $vsb $vds $vgs} row]} {
            continue
        }
        set best [expr {max($best, [lindex $row 1])}]
    }
    return $best
}

# current sigma of one device, relative, from the pair coefficients of the
# matching table, which hold two devices
proc device::current_sigma {device w l gmid} {
    set pair [matching::sigma $device $w $l]
    set threshold [expr {$gmid * [dict get $pair dvth_mv] * 1e-3 / sqrt(2.0)}]
    set factor [expr {[dict get $pair dbeta_pct] * 1e-2 / sqrt(2.0)}]
    return [expr {sqrt($threshold ** 2 + $factor ** 2)}]
}

# a device's other type
proc device::other {device} {
    switch -- $device {
        sg13_hv_nmos {return sg13_hv_pmos}
        sg13_hv_pmos {return sg13_hv_nmos}
    }
    fail "unknown device '$device'"
}
