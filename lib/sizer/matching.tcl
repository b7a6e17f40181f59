namespace eval matching {
    variable path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tables matching.csv]
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable header {device kind W_um L_um samples seed sigma_dvth_mV sigma_dbeta_pct}
    variable table {}
    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # one-device sigma of W and of L in the kit (dw_mm, dl_mm)
    variable edge_um 0.003
}

proc matching::fail {message} {
    return -code error -errorcode {ARACBS TABLES} "matching: $message"
}

proc matching::positive {where name value} {
    variable number_pattern
    if {![regexp "^$number_pattern\$" $value] || $value <= 0} {
        fail "$where: $name must be a positive number, not '$value'"
    }
}

proc matching::read_file {path} {
    variable devices
    variable header
    if {![file readable $path] || [file isdirectory $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set result [dict create]
    set seen_header 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        set fields [split $line ,]
        if {!$seen_header} {
            if {$fields ne $header} {
                fail "$where: header must be '[join $header ,]'"
            }
            set seen_header 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$where has [llength $fields] fields, not [llength $header]"
        }
        lassign $fields device kind w l samples seed dvth dbeta
        if {$device ni $devices} {
            fail "$where: unknown device '$device'"
        }
        foreach name {W_um L_um sigma_dvth_mV sigma_dbeta_pct} value [list $w $l $dvth $dbeta] {
            positive $where $name $value
        }
        if {![string is integer -strict $samples] || $samples < 2} {
            fail "$where: samples must be a whole number of at least 2, not '$samples'"
        }
        switch -- $kind {
            pair {
                if {![string is integer -strict $seed]} {
                    fail "$where: seed must be a whole number, not '$seed'"
                }
                set rows {}
                if {[dict exists $result $device pairs]} {
                    set rows [dict get $result $device pairs]
                }
                lappend rows [dict create w $w l $l samples $samples seed $seed dvth_mv $dvth dbeta_pct $dbeta]
                dict set result $device pairs $rows
            }
            pelgrom {
                if {$w != 1 || $l != 1 || $seed ne "-"} {
                    fail "$where: a pelgrom row must have W_um and L_um of 1 and seed '-'"
                }
                if {[dict exists $result $device pelgrom]} {
                    fail "$where: second pelgrom row for $device"
                }
                dict set result $device pelgrom \
                    [dict create avt_mv_um $dvth abeta_pct_um $dbeta samples $samples]
            }
            default {
                fail "$where: kind must be pair or pelgrom, not '$kind'"
            }
        }
    }
    if {!$seen_header} {
        fail "$path has no header line"
    }
    foreach device $devices {
        if {![dict exists $result $device pelgrom]} {
            fail "$path has no pelgrom row for $device"
        }
    }
    return $result
}

# table that sigma reads, the committed one by default
proc matching::use {{file ""}} {
    variable path
    variable table
    if {$file ne ""} {
        set path $file
    }
    set table [read_file $path]
    return $table
}

# The fit was made on square devices, so its beta coefficient holds the dW and
# dL terms of a square. They are taken out and put back for the W and L asked.
proc matching::sigma {device w l} {
    variable path
    variable table
    variable edge_um
    if {![dict size $table]} {
        use
    }
    if {![dict exists $table $device]} {
        fail "no coefficients for device '$device' in $path"
    }
    positive "$device" W $w
    positive "$device" L $l
    set avt [dict get $table $device pelgrom avt_mv_um]
    set abeta [dict get $table $device pelgrom abeta_pct_um]
    set edge [expr {100.0 * $edge_um}]
    set area_part [expr {$abeta ** 2 - 4.0 * $edge ** 2}]
    if {$area_part <= 0} {
        fail "A_beta of $device in $path is $abeta % um, below the dW and dL terms alone"
    }
    set dvth [expr {$avt / sqrt($w * $l)}]
    set dbeta [expr {sqrt($area_part / ($w * $l) + 2.0 * $edge ** 2 * (1.0 / $w ** 2 + 1.0 / $l ** 2))}]
    return [dict create dvth_mv $dvth dbeta_pct $dbeta]
}
