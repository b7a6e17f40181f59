source [file join [file dirname [file normalize [info script]]] .. lib sizer sizes.tcl]

random seed 1
units microns
snap internal

# generator offsets, in um, of sg13g2 hv devices drawn with one gate contact row
set gate_to_stripe 0.19
set stripe_half 0.15
set pad_low 0.115
set pad_high 0.325
set contact_shift 0.095

set ring_width 0.36
set well_surround 0.62
set device_to_ring 1.0
set ring_to_ring 1.0
set via 0.40
set track 0.40
set row_gap 1.20

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc ring {layer x0 y0 x1 y1 width} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

proc port_label {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc via_stack {x y layers} {
    set h [expr {$::via / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# one generated device, centred at x y; returns its geometry
proc device {type name spec x y contact} {
    dict with spec {}
    set gen [magic::gencell_makecell sg13g2::sg13_hv_$type \
        w $w l $l nf $nf m 1 guard 0 conn_gates 1 full_metal 1 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] \
        viasrc 100 viadrn 100 viagate 0 doports 0]
    box values $x $y $x $y
    getcell $gen child 0 0
    identify $name

    set pitch [expr {$l + 2 * $::gate_to_stripe}]
    set shift [expr {$contact eq "top" ? -$::contact_shift : $::contact_shift}]
    set bottom [expr {$y + $shift - $w / 2.0}]
    set top [expr {$y + $shift + $w / 2.0}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set half [expr {$nf * $pitch / 2.0 + $::stripe_half}]
    if {$contact eq "top"} {
        set pad [list [expr {$top + $::pad_low}] [expr {$top + $::pad_high}]]
    } else {
        set pad [list [expr {$bottom - $::pad_high}] [expr {$bottom - $::pad_low}]]
    }
    return [dict create x $x left [expr {$x - $half}] right [expr {$x + $half}] \
        bottom $bottom top $top stripes $stripes pad $pad]
}

proc width_of {spec} {
    dict with spec {}
    return [expr {$nf * ($l + 2 * $::gate_to_stripe) + 2 * $::stripe_half}]
}

proc centroid {units} {
    set order {}
    for {set i 0} {$i < $units} {incr i} {
        lappend order {*}[expr {$i % 2 ? {B A A B} : {A B B A}}]
    }
    return $order
}

# magic exits 0 after a script error, so every error must end in exit 1
if {[catch {
    foreach name {CELL SIZES GDS} {
        if {![info exists env($name)]} {
            error "$name is not set in the environment"
        }
    }
    set cell $env(CELL)
    set gds_path $env(GDS)
    set all [sizes::read_file $env(SIZES)]
    if {![dict exists $all $cell]} {
        error "$env(SIZES) has no cell '$cell'"
    }
    set sizes [dict get $all $cell]

    cellname create $cell
    load $cell

    set type [dict get $sizes device]
    set input [dict get $sizes input]
    set dummy [dict get $sizes dummy]
    set tail [dict get $sizes tail]
    set spacing [dict get $sizes spacing]
    if {$type eq "pmos"} {
        set well_tap hvnsc
        set sub_tap hvpsc
    } else {
        set well_tap hvpsc
        set sub_tap hvnsc
    }

    # input row
    set order [centroid [expr {[dict get $input units] / 2}]]
    set names [list dummy_left {*}$order dummy_right]
    set x 0.0
    set row_y [expr {[dict get $tail w] + $row_gap + [dict get $input w] / 2.0 + 2 * $contact_shift}]
    set units {}
    set count [dict create A 0 B 0]
    foreach name $names {
        set spec [expr {[string match dummy* $name] ? $dummy : $input}]
        set half [expr {[width_of $spec] / 2.0}]
        set x [expr {$x + $half}]
        if {[string match dummy* $name]} {
            set inst $name
        } else {
            dict incr count $name
            set inst "input_[string tolower $name][dict get $count $name]"
        }
        lappend units [list $name [device $type $inst $spec $x $row_y top]]
        set x [expr {$x + $half + $spacing}]
    }
    set row_right [expr {$x - $spacing}]
    set first [lindex $units 0 1]
    set row_bottom [dict get $first bottom]
    set row_top [dict get $first top]
    set pad_top [lindex [dict get $first pad] 1]

    # tail device under the input row
    set tail_x [expr {$row_right / 2.0}]
    set tail_y [expr {$row_bottom - $row_gap - [dict get $tail w] / 2.0 - $contact_shift}]
    set tail_dev [device $type tail $tail [expr {$row_right / 2.0}] $tail_y bottom]

    # tracks
    set centre [expr {($row_bottom + $row_top) / 2.0}]
    set track_a [expr {$centre + 0.9}]
    set track_b [expr {$centre - 0.9}]
    set track_inn [expr {$pad_top + 1.0}]
    set track_inp [expr {$pad_top + 2.0}]
    set bar_low [expr {[dict get $tail_dev top] + 0.40}]
    set bar_high [expr {[dict get $tail_dev top] + 0.80}]
    set tail_bottom [lindex [dict get $tail_dev pad] 0]
    set bias_y [expr {$tail_bottom - 0.6}]

    # inner ring around both rows
    set inner_x0 [expr {-$device_to_ring - $ring_width}]
    set inner_x1 [expr {$row_right + $device_to_ring + $ring_width}]
    set inner_y0 [expr {$bias_y - $via / 2.0 - $device_to_ring - $ring_width}]
    set inner_y1 [expr {$track_inp + $track / 2.0 + $device_to_ring + $ring_width}]
    set ring_inner_y1 [expr {$inner_y1 - $ring_width / 2.0}]
    set ring_inner_y0 [expr {$inner_y0 + $ring_width / 2.0}]
    ring $well_tap $inner_x0 $inner_y0 $inner_x1 $inner_y1 $ring_width

    # wells and outer ring
    set outer_x0 [expr {$inner_x0 - $well_surround - $ring_to_ring - $ring_width}]
    set outer_x1 [expr {$inner_x1 + $well_surround + $ring_to_ring + $ring_width}]
    set outer_y0 [expr {$inner_y0 - $well_surround - $ring_to_ring - $ring_width}]
    set outer_y1 [expr {$inner_y1 + $well_surround + $ring_to_ring + $ring_width}]
    if {$type eq "pmos"} {
        rect nwell [expr {$inner_x0 - $well_surround}] [expr {$inner_y0 - $well_surround}] \
            [expr {$inner_x1 + $well_surround}] [expr {$inner_y1 + $well_surround}]
    } else {
        set outer_x0 [expr {$outer_x0 - $well_surround}]
        set outer_x1 [expr {$outer_x1 + $well_surround}]
        set outer_y0 [expr {$outer_y0 - $well_surround}]
        set outer_y1 [expr {$outer_y1 + $well_surround}]
        ring nwell [expr {$outer_x0 - $well_surround}] [expr {$outer_y0 - $well_surround}] \
            [expr {$outer_x1 + $well_surround}] [expr {$outer_y1 + $well_surround}] \
            [expr {$ring_width + 2 * $well_surround}]
    }
    ring $sub_tap $outer_x0 $outer_y0 $outer_x1 $outer_y1 $ring_width

    # input devices
    set tail_stripes {}
    foreach unit $units {
        lassign $unit name dev
        set x [dict get $dev x]
        set stripes [dict get $dev stripes]
        set bottom [dict get $dev bottom]
        set top [dict get $dev top]
        lassign [dict get $dev pad] pad_low_y pad_high_y
        if {[string match dummy* $name]} {
            rect metal1 [dict get $dev left] [expr {$top - 0.5}] [dict get $dev right] $ring_inner_y1
            continue
        }
        set gate_track [expr {$name eq "A" ? $track_inp : $track_inn}]
        rect metal1 [expr {$x - 0.2}] $pad_low_y [expr {$x + 0.2}] [expr {$gate_track + 0.2}]
        via_stack $x $gate_track {via1 via2}
        set drain_track [expr {$name eq "A" ? $track_a : $track_b}]
        for {set k 1} {$k < [llength $stripes]} {incr k 2} {
            via_stack [lindex $stripes $k] $drain_track {via2}
        }
        for {set k 0} {$k < [llength $stripes]} {incr k 2} {
            set sx [lindex $stripes $k]
            rect metal2 [expr {$sx - 0.1}] $bar_low [expr {$sx + 0.1}] [expr {$bottom + 0.1}]
            lappend tail_stripes $sx
        }
    }

    # tail device
    set stripes [dict get $tail_dev stripes]
    for {set k 1} {$k < [llength $stripes]} {incr k 2} {
        set sx [lindex $stripes $k]
        rect metal2 [expr {$sx - 0.1}] [expr {[dict get $tail_dev top] - 0.1}] [expr {$sx + 0.1}] $bar_high
        lappend tail_stripes $sx
    }
    for {set k 0} {$k < [llength $stripes]} {incr k 2} {
        set sx [lindex $stripes $k]
        rect metal2 [expr {$sx - 0.1}] $ring_inner_y0 [expr {$sx + 0.1}] [expr {[dict get $tail_dev bottom] + 0.1}]
        via_stack $sx $ring_inner_y0 {via1}
    }
    rect metal2 [tcl::mathfunc::min {*}$tail_stripes] $bar_low [tcl::mathfunc::max {*}$tail_stripes] $bar_high
    lassign [dict get $tail_dev pad] tail_pad_low tail_pad_high
    rect metal1 [expr {$tail_x - 0.2}] [expr {$bias_y - 0.2}] [expr {$tail_x + 0.2}] $tail_pad_high
    via_stack $tail_x $bias_y {via1}

    # tracks and ports
    set track_x0 [expr {-$device_to_ring / 2.0}]
    set track_x1 [expr {$row_right + $device_to_ring / 2.0}]
    foreach {net y} [list da $track_a db $track_b inn $track_inn inp $track_inp] {
        set y0 [expr {$y - $track / 2.0}]
        set y1 [expr {$y + $track / 2.0}]
        rect metal3 $track_x0 $y0 $track_x1 $y1
        port_label $net metal3 $track_x0 $y0 [expr {$track_x0 + $track}] $y1
    }
    port_label bias metal2 [expr {$tail_x - $via / 2.0}] [expr {$bias_y - $via / 2.0}] \
        [expr {$tail_x + $via / 2.0}] [expr {$bias_y + $via / 2.0}]
    set inner_net [expr {$type eq "pmos" ? "vdd" : "vss"}]
    set outer_net [expr {$type eq "pmos" ? "vss" : "vdd"}]
    port_label $inner_net metal1 $inner_x0 $inner_y0 [expr {$inner_x0 + $ring_width}] [expr {$inner_y0 + $ring_width}]
    port_label $outer_net metal1 $outer_x0 $outer_y0 [expr {$outer_x0 + $ring_width}] [expr {$outer_y0 + $ring_width}]

    select top cell
    puts "layout: $cell [box width] x [box height] um"
    file mkdir [file dirname $gds_path]
    gds datestamp 0
    gds write $gds_path
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
