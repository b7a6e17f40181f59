source [file join [file dirname [file normalize [info script]]] bias.tcl]

# Each half is solved in its own coordinates, measured from the rail of its input
# pair: u = level for the NMOS-input half and u = supply - level for the
# PMOS-input half. The pair's bulk is at u = 0, its line loads hang from u =
# supply, and the second pair's tail sits at u = supply too.
namespace eval front {
    variable halves {p sg13_hv_pmos n sg13_hv_nmos}
}

proc front::fail {message} {
    return -code error -errorcode {ARACBS FRONT} "front: $message"
}

proc front::input {half} {
    variable halves
    if {![dict exists $halves $half]} {
        fail "unknown half '$half'"
    }
    return [dict get $halves $half]
}

proc front::own {half supply level} {
    return [expr {[input $half] eq "sg13_hv_nmos" ? $level : $supply - $level}]
}

proc front::level {half supply u} {
    return [expr {[input $half] eq "sg13_hv_nmos" ? $u : $supply - $u}]
}

# a device's own finger width, which sets its shift from the tables
proc front::finger {entry} {
    return [expr {double([dict get $entry w]) / [dict get $entry nf]}]
}

# the pair's source sits VGS below the input, with the bulk at the rail, and its
# drain on the line
proc front::pair_gate {entry corner current u line} {
    return [device::follower [dict get $entry device] $corner [dict get $entry l] [expr {$current / [dict get $entry w]}] \
        [list apply {{u vgs} {expr {$u - $vgs}}} $u] \
        [list apply {{u line vgs} {expr {$line - $u + $vgs}}} $u $line] [finger $entry]]
}

# the operating point of one half at a level: both pairs, the line loads and the
# diode nodes, with the window gain and the pair's drain-source voltage
proc front::operate {sizes half condition currents level} {
    set supply [dict get $sizes supply]
    set corner [dict get $condition corner]
    set entry [dict get $sizes half_$half]
    set type [input $half]
    set other [device::other $type]
    set i1 [dict get $currents [dict get $condition name] $half pair]
    set i2 [dict get $currents [dict get $condition name] $half copy]
    set u [own $half $supply $level]

    dict with entry {}
    set vload [device::diode $other $corner [dict get $load w] [dict get $load l] $i1 0.0 [dict get $load nf]]
    set line [expr {$supply - $vload}]
    if {[catch {pair_gate $pair $corner $i1 $u $line} solved]} {
        fail "the [string toupper $half]MOS-input pair has no operating point at [format %.3g $level] V at [dict get $condition name] ($solved)"
    }
    lassign $solved vgs1 vsb1 vds1

    set unit [dict get $sizes copy_[string range $type end-3 end]]
    set vdiode [device::diode $type $corner [dict get $unit w] [dict get $unit l] $i2 0.0 [dict get $unit nf]]
    if {[catch {device::follower $other $corner [dict get $second l] [expr {$i2 / [dict get $second w]}] \
            [list apply {{line supply vgs} {expr {$supply - $line - $vgs}}} $line $supply] \
            [list apply {{line diode vgs} {expr {$line + $vgs - $diode}}} $line $vdiode] [finger $second]} solved]} {
        fail "the second pair of the [string toupper $half]MOS-input half has no operating point at [format %.3g $level] V at [dict get $condition name] ($solved)"
    }
    lassign $solved vgs2 vsb2 vds2

    set points [dict create \
        pair [device::point $pair $corner $vsb1 $vds1 $vgs1 $i1] \
        load [device::point $load $corner 0.0 $vload $vload $i1] \
        second [device::point $second $corner $vsb2 $vds2 $vgs2 $i2] \
        diode [device::point $unit $corner 0.0 $vdiode $vdiode $i2]]
    set gain [expr {[dict get $points pair gm/ID] * [dict get $points second gm/ID] / [dict get $points load gm/ID]}]
    return [dict create level $level condition [dict get $condition name] points $points gain $gain \
        headroom $vds1 line [level $half $supply $line] source [level $half $supply [expr {$u - $vgs1}]]]
}

# the raw offset sigma of a whole half in volts: the pair, the loads through the
# ratio of their gm/ID to the pair's, and the second pair over the line gain
proc front::raw_offset {operating} {
    set points [dict get $operating points]
    set parts [dict create]
    foreach part {pair load second} {
        set point [dict get $points $part]
        dict set parts $part [expr {sqrt(2.0) * [device::current_sigma [dict get $point device] \
            [dict get $point W] [dict get $point L] [dict get $point gm/ID]]}]
    }
    set pair [dict get $points pair gm/ID]
    set load [dict get $points load gm/ID]
    set second [dict get $points second gm/ID]
    set result [dict create \
        pair [expr {[dict get $parts pair] / $pair}] \
        load [expr {[dict get $parts load] / $pair}] \
        second [expr {[dict get $parts second] / $second / ($pair / $load)}]]
    dict set result total [expr {sqrt([dict get $result pair] ** 2 + [dict get $result load] ** 2 + [dict get $result second] ** 2)}]
    return $result
}

# the level at which a half's tail leaves saturation: the pair's source at the
# tail's saturation voltage, with the tail's gate where its reference puts it
proc front::fade {sizes half condition currents} {
    set supply [dict get $sizes supply]
    set corner [dict get $condition corner]
    set type [input $half]
    set entry [dict get $sizes half_$half]
    set tail [dict get $entry tail]
    set i1 [dict get $currents [dict get $condition name] $half pair]
    set vgs [device::diode $type $corner [dict get $tail w] [dict get $tail l] [expr {2.0 * $i1}] 0.0 [dict get $tail nf]]
    set saturation 0.1
    set least [lindex [dict get [tables::table $type $corner] VDS] 0]
    for {set i 0} {$i < 8} {incr i} {
        set saturation [dict get [device::point $tail $corner 0.0 [expr {max($saturation, $least)}] $vgs [expr {2.0 * $i1}]] VDSsat]
    }
    set other [device::other $type]
    set load [dict get $entry load]
    set pair [dict get $entry pair]
    set line [expr {$supply - [device::diode $other $corner [dict get $load w] [dict get $load l] $i1 0.0 [dict get $load nf]]}]
    set vds [expr {$line - $saturation}]
    set vgs1 [device::gate_for_density $type $corner [dict get $pair l] $saturation $vds [expr {$i1 / [dict get $pair w]}] [finger $pair]]
    return [dict create level [level $half $supply [expr {$saturation + $vgs1}]] saturation $saturation]
}

# step 2: the pair at a share of its weak-inversion peak where its half works
# alone at 27 C, and the line loads at the lowest gm/ID that leaves the pair its
# headroom at every condition
proc front::size_half {sizes half conditions currents rules} {
    set supply [dict get $sizes supply]
    set type [input $half]
    set other [device::other $type]
    set entry [dict get $sizes half_$half]
    set level [dict get $rules alone $half]
    set u [own $half $supply $level]
    set headroom [dict get $rules headroom]
    set nominal [bias::nominal $conditions]
    set pair [dict get $entry pair]
    set l1 [dict get $pair l]
    set i1 [dict get $currents [dict get $nominal name] $half pair]

    # pair at its share of the peak, with its drain at the headroom
    # the source settles from below, where every gate voltage the pair needs is in reach
    set vsb [expr {max(0.0, $u - 1.6)}]
    for {set i 0} {$i < 30} {incr i} {
        set peak [device::peak $type [dict get $nominal corner] $l1 $vsb $headroom]
        set gmid [expr {[dict get $rules efficiency] * $peak}]
        set vgs [tables::gate_for [tables::table $type [dict get $nominal corner]] $l1 $vsb $headroom $gmid $supply]
        set next [expr {$u - $vgs}]
        if {abs($next - $vsb) < 1e-6} {
            break
        }
        set vsb [expr {0.5 * ($vsb + $next)}]
    }
    set w1 [expr {$i1 / [dict get [device::at $type [dict get $nominal corner] $l1 $vsb $headroom $vgs] ID/W]}]
    dict set pair w [rounded $w1 [dict get $pair nf]]
    dict set entry pair $pair

    # line loads: at every condition the load's VGS may reach the level that leaves the headroom
    set load [dict get $entry load]
    set widest 0.0
    set worst {}
    foreach condition $conditions {
        set corner [dict get $condition corner]
        set current [dict get $currents [dict get $condition name] $half pair]
        lassign [device::follower $type $corner $l1 [expr {$current / [dict get $pair w]}] \
            [list apply {{u vgs} {expr {$u - $vgs}}} $u] [list apply {{h vgs} {set h}} $headroom] [finger $pair]] vgs1
        set vload [expr {$supply - $u + $vgs1 - $headroom}]

        # a narrow load needs more gate voltage than the table's finger, and its shift moves with its width
        set shift 0.0
        for {set i 0} {$i < 8} {incr i} {
            set density [dict get [device::at $other $corner [dict get $load l] 0.0 $vload [expr {$vload - $shift}]] ID/W]
            set width [expr {$current / $density}]
            set next [lindex [width::shift $other $corner [dict get $load l] [expr {max($width, [dict get $rules least_width])}] $density] 0]
            if {abs($next - $shift) < 1e-5} {
                break
            }
            set shift $next
        }
        if {$width > $widest} {
            set widest $width
            set worst [dict get $condition name]
        }
    }
    set least [dict get $rules least_width]
    set rule headroom
    if {$widest < $least} {
        set widest $least
        set rule "least width"
    }
    dict set load w [rounded $widest 1 up]
    dict set entry load $load
    dict set entry load_rule [list $rule $worst]
    dict set entry pair_rule [list efficiency [dict get $nominal name]]
    return $entry
}

# widths on a 10 nm grid, whole for each finger
proc front::rounded {width fingers {direction near}} {
    set finger [expr {$width / $fingers / 0.01}]
    set finger [expr {$direction eq "up" ? ceil($finger - 1e-9) : round($finger)}]
    return [expr {max(1, $finger) * 0.01 * $fingers}]
}
