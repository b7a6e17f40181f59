namespace eval sizes {
    variable device_keys {w l nf}
    variable cell_keys {device input dummy tail spacing}
}

proc sizes::fail {message} {
    return -code error -errorcode {ARACBS SIZES} "sizes: $message"
}

proc sizes::positive {where value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$where must be a positive number, not '$value'"
    }
}

proc sizes::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        fail "$path is not a Tcl dictionary"
    }
    dict for {cell entry} $text {
        check_cell $path $cell $entry
    }
    return $text
}

proc sizes::check_cell {path cell entry} {
    variable cell_keys
    variable device_keys
    if {[catch {dict size $entry}]} {
        fail "$path: $cell is not a dictionary"
    }
    foreach key $cell_keys {
        if {![dict exists $entry $key]} {
            fail "$path: $cell has no key '$key'"
        }
    }
    if {[dict get $entry device] ni {nmos pmos}} {
        fail "$path: $cell device must be nmos or pmos, not '[dict get $entry device]'"
    }
    positive "$path: $cell spacing" [dict get $entry spacing]
    foreach part {input dummy tail} {
        set spec [dict get $entry $part]
        if {[catch {dict size $spec}]} {
            fail "$path: $cell $part is not a dictionary"
        }
        foreach key $device_keys {
            if {![dict exists $spec $key]} {
                fail "$path: $cell $part has no key '$key'"
            }
            positive "$path: $cell $part $key" [dict get $spec $key]
        }
        if {![string is integer -strict [dict get $spec nf]]} {
            fail "$path: $cell $part nf must be a whole number, not '[dict get $spec nf]'"
        }
    }
    set units [expr {[dict exists $entry input units] ? [dict get $entry input units] : ""}]
    if {![string is integer -strict $units] || $units < 2 || $units % 2} {
        fail "$path: $cell input units must be an even whole number of at least 2, not '$units'"
    }
}

# gate area of one input device
proc sizes::gate_area {entry} {
    set input [dict get $entry input]
    return [expr {[dict get $input units] * [dict get $input nf] * [dict get $input w] * [dict get $input l]}]
}

# kit mismatch of one device: mV um for Vth and % um for beta
namespace eval sizes {
    variable avt {nmos 7.0 pmos 4.5}
    variable abeta {nmos 0.5 pmos 0.4}
}

proc sizes::offset_3sigma_mv {device area} {
    variable avt
    if {![dict exists $avt $device]} {
        fail "no mismatch coefficient for device '$device'"
    }
    positive "gate area of $device" $area
    return [expr {3.0 * sqrt(2.0) * [dict get $avt $device] / sqrt($area)}]
}
