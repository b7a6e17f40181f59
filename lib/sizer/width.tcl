namespace eval width {
    variable path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tables width.csv.gz]
    variable header {device,corner,L_um,W_um,ID/W[A/um],dVGS[mV]}
    variable table {}
}

proc width::fail {message} {
    return -code error -errorcode {ARACBS TABLES} "width: $message"
}

# gate-voltage shifts of narrow fingers against the 5 um finger of the device tables
proc width::read_file {file} {
    variable header
    set result [dict create]
    foreach row [tables::rows $file $header {2 3 4 5}] {
        lassign $row number fields
        lassign $fields device corner l w density delta
        tables::check_device $device
        tables::check_corner $corner
        if {$l <= 0 || $w <= 0 || $density <= 0} {
            fail "$file: line $number has L, W or ID/W not above zero"
        }
        dict lappend result [list $device $corner [expr {double($l)}] [expr {double($w)}]] [list $density [expr {$delta * 1e-3}]]
    }
    dict for {key points} $result {
        dict set result $key [lsort -real -index 0 $points]
    }
    return $result
}

proc width::use {{file ""}} {
    variable path
    variable table
    if {$file ne ""} {
        set path $file
    }
    set table [read_file $path]
}

# the shift along ln(ID/W) at one length and width, with its slope
proc width::along {points density} {
    set x [expr {log($density)}]
    if {[llength $points] == 1} {
        return [list [lindex $points 0 1] 0.0]
    }
    set i 0
    while {$i < [llength $points] - 2 && log([lindex $points [expr {$i + 1}] 0]) < $x} {
        incr i
    }
    lassign [lindex $points $i] da va
    lassign [lindex $points [expr {$i + 1}]] db vb
    set slope [expr {($vb - $va) / log($db / $da)}]
    # beyond the sampled densities the shift is held at its end value
    if {$x <= log($da)} {
        return [list $va 0.0]
    }
    if {$x >= log($db)} {
        return [list $vb 0.0]
    }
    return [list [expr {$va + $slope * ($x - log($da))}] $slope]
}

# the gate-voltage shift of a finger of width w at a density, and its slope per
# unit of ln(ID/W), blended in ln(L) and ln(W); none at the table's own finger or wider
proc width::shift {device corner l finger density} {
    variable table
    if {![dict size $table]} {
        use
    }
    set full $tables::finger_width
    if {$finger >= $full - 1e-9} {
        return {0.0 0.0}
    }
    set widths [lsort -real -unique [lmap key [dict keys $table] {lindex $key 3}]]
    if {$finger < [lindex $widths 0] - 1e-9} {
        fail "finger width $finger um lies below the width table ([lindex $widths 0] um)"
    }
    set lengths [lsort -real -unique [lmap key [dict keys $table] {expr {[lindex $key 0] eq $device ? [lindex $key 2] : [continue]}}]]
    if {$l < [lindex $lengths 0] - 1e-9 || $l > [lindex $lengths end] + 1e-9} {
        fail "L = $l lies off the width table of $device ([lindex $lengths 0] to [lindex $lengths end])"
    }
    lappend widths $full
    set wi [expr {max(0, [lsearch -real -sorted -bisect $widths $finger])}]
    set wi [expr {min($wi, [llength $widths] - 2)}]
    set li [expr {max(0, min([lsearch -real -sorted -bisect $lengths $l], [llength $lengths] - 2))}]
    set result {0.0 0.0}
    foreach w [lrange $widths $wi [expr {$wi + 1}]] {
        set wweight [expr {log($finger / [lindex $widths $wi]) / log([lindex $widths [expr {$wi + 1}]] / [lindex $widths $wi])}]
        set wshare [expr {$w == [lindex $widths $wi] ? 1.0 - $wweight : $wweight}]
        foreach length [lrange $lengths $li [expr {$li + 1}]] {
            set lweight [expr {log($l / [lindex $lengths $li]) / log([lindex $lengths [expr {$li + 1}]] / [lindex $lengths $li])}]
            set lweight [expr {min(max($lweight, 0.0), 1.0)}]
            set lshare [expr {$length == [lindex $lengths $li] ? 1.0 - $lweight : $lweight}]
            if {$w >= $full - 1e-9} {
                continue
            }
            set key [list $device $corner [expr {double($length)}] [expr {double($w)}]]
            if {![dict exists $table $key]} {
                fail "no width rows for $device at $corner, L = $length, W = $w"
            }
            lassign [along [dict get $table $key] $density] value slope
            lset result 0 [expr {[lindex $result 0] + $wshare * $lshare * $value}]
            lset result 1 [expr {[lindex $result 1] + $wshare * $lshare * $slope}]
        }
    }
    return $result
}
