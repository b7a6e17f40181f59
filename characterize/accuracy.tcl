set here [file dirname [file normalize [info script]]]
source [file join $here sweep.tcl]

namespace eval accuracy {
    variable compared {ID/W gm/ID gds/ID Cgg/W}
}

proc accuracy::midpoints {grid logarithmic} {
    set result {}
    foreach a [lrange $grid 0 end-1] b [lrange $grid 1 end] {
        lappend result [format %.4g [expr {$logarithmic ? sqrt($a * $b) : ($a + $b) / 2.0}]]
    }
    return $result
}

proc accuracy::merge {grid logarithmic} {
    return [lsort -real -unique [concat $grid [midpoints $grid $logarithmic]]]
}

proc accuracy::on_grid {value grid} {
    foreach point $grid {
        if {abs($point - $value) <= 1e-9} {
            return 1
        }
    }
    return 0
}

# a table of the device with every grid axis split in half and the gate in 25 mV steps
proc accuracy::fine_table {device folder} {
    set saved [list $tables::lengths $tables::body $tables::drain $tables::gate_step]
    dict set tables::lengths $device [merge [dict get $tables::lengths $device] 1]
    set tables::body [merge $tables::body 0]
    set tables::drain [merge $tables::drain 0]
    set tables::gate_step 0.025
    set code [catch {sweep::write_table $device tt [file join $folder fine.csv] $folder \
        "characterize/accuracy.tcl (make table-accuracy) as the reference sweep of $device"} message]
    lassign $saved lengths tables::body tables::drain tables::gate_step
    set tables::lengths $lengths
    if {$code} {
        return -code error $message
    }
    return [tables::load [file join $folder fine.csv]]
}

proc accuracy::relative {value reference} {
    if {$reference == 0} {
        return [expr {abs($value)}]
    }
    return [expr {abs($value / $reference - 1.0)}]
}

proc accuracy::median {values} {
    if {![llength $values]} {
        error "no values to take a median of"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

proc accuracy::worst {values} {
    if {![llength $values]} {
        error "no values to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# errors of the committed table at points halfway along one axis, in the design range
proc accuracy::axis_errors {coarse fine} {
    variable compared
    set errors [dict create]
    dict for {key reference} [dict get $fine points] {
        lassign $reference idw gmid
        if {$idw < 1e-11 || $gmid < 2} {
            continue
        }
        set off {}
        foreach axis {L VSB VDS VGS} value $key {
            if {![on_grid $value [dict get $coarse $axis]]} {
                lappend off $axis
            }
        }
        if {[llength $off] != 1} {
            continue
        }
        if {[catch {tables::interpolate $coarse {*}$key} value]} {
            continue
        }
        foreach name $compared {
            set column [expr {[lsearch $tables::columns $name] - 4}]
            dict lappend errors "$off $name" [relative [lindex $value $column] [lindex $reference $column]]
        }
    }
    return $errors
}

# ID/W at a given gm/ID halfway between two lengths, the way the engine looks a device up
proc accuracy::length_errors {coarse fine} {
    set errors {}
    set lengths [dict get $coarse L]
    foreach l [midpoints $lengths 1] {
        foreach vds {0.3 1.1} {
            foreach gmid {5 10 15 20} {
                if {[catch {
                    set vgs [tables::gate_for $fine $l 0 $vds $gmid]
                    set reference [lindex [tables::interpolate $fine $l 0 $vds $vgs] 0]
                    set vgs [tables::gate_for $coarse $l 0 $vds $gmid]
                    set value [lindex [tables::interpolate $coarse $l 0 $vds $vgs] 0]
                }]} {
                    continue
                }
                lappend errors [relative $value $reference]
            }
        }
    }
    return $errors
}

# the gate voltage of a given gm/ID halfway between two body planes, in mV, as
# the headroom of a pair is judged
proc accuracy::body_errors {coarse fine} {
    set errors {}
    foreach vsb [midpoints [dict get $coarse VSB] 0] {
        foreach l {1 2 4} {
            foreach vds {0.3 1.1} {
                foreach gmid {10 15 20} {
                    if {[catch {
                        set reference [tables::gate_for $fine $l $vsb $vds $gmid]
                        set value [tables::gate_for $coarse $l $vsb $vds $gmid]
                    }]} {
                        continue
                    }
                    lappend errors [expr {1000 * abs($value - $reference)}]
                }
            }
        }
    }
    return $errors
}

# ID/W of single fingers of other widths against the table's 5 um, at L = 1 um
proc accuracy::width_effect {device folder} {
    set widths {1 2 5 10}
    set gates {0.6 0.8 1.2 3.3}
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set lines [list "finger width of $device" ".lib cornerMOShv.lib mos_tt" \
        "vd d 0 [expr {$sign * 1.1}]" "vg g 0 0" ".control" "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames"]
    set vectors {}
    foreach width $widths {
        lappend vectors "@n.xw$width.n$device\[ids\]"
        set lines [linsert $lines 4 "xw$width d g 0 0 $device w=${width}u l=1u ng=1"]
    }
    lappend lines "save [join $vectors]" "dc vg 0 [expr {$sign * 3.3}] [expr {$sign * 0.05}]" \
        "wrdata width.dat [join $vectors]" ".endc" ".end"
    sweep::simulate $folder width.sp [join $lines \n]\n
    set data [sweep::read_sweep [file join $folder width.dat] 67 [expr {1 + [llength $widths]}]]
    set result {}
    foreach gate $gates {
        set row [lindex $data [expr {int(round($gate / 0.05))}]]
        set reference [expr {abs([lindex $row 3]) / 5.0}]
        set cells {}
        foreach width $widths column {1 2 3 4} {
            lappend cells [format "%+.1f %%" [expr {100 * (abs([lindex $row $column]) / $width / $reference - 1)}]]
        }
        lappend result [list $gate $cells]
    }
    return $result
}

proc accuracy::width_report {device rows} {
    set lines [list "| $device at tt, L = 1 um, VDS = 1.1 V, VGS | W = 1 um | 2 um | 5 um | 10 um |" "|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row gate cells
        lappend lines "| $gate V | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# the gate voltage at which a pair device of the first cut carries its current
# with its gate at the input and its source floating above it
proc accuracy::pair_bias {device corner length current width vds input} {
    set top [lindex [dict get [tables::table $device $corner] VSB] end]
    set source [expr {$device eq "sg13_hv_pmos" ? 3.3 - $input : $input}]
    set low [expr {max(0.3, $source - $top)}]
    set high [expr {min(1.8, $source)}]
    set bounds [list $low $high]
    for {set i 0} {$i < 40} {incr i} {
        set vgs [expr {($low + $high) / 2.0}]
        set vsb [expr {$source - $vgs}]
        if {[tables::lookup $device $corner ID/W $length $vsb $vds vgs $vgs] * $width > $current} {
            set high $vgs
        } else {
            set low $vgs
        }
    }
    lassign $bounds first last
    if {$low < $first + 1e-6 || $high > $last - 1e-6} {
        error "no gate voltage between [format %.3g $first] and [format %.3g $last] V carries [format %g $current] A in $device at $corner"
    }
    return [list $vgs $vsb [tables::lookup $device $corner gm/ID $length $vsb $vds vgs $vgs]]
}

proc accuracy::pair_report {} {
    set lines [list "| Pair at the end of the range | Corner | VGS | VSB | gm/ID |" "|---|---|---|---|---|"]
    foreach {label device length current width vds input} {
        "NMOS, 28/2 um, in = 3.2 V" sg13_hv_nmos 2 0.3e-6 28 0.3 3.2
        "PMOS, 24/1 um, in = 0.1 V" sg13_hv_pmos 1 0.3e-6 24 0.6 0.1
    } {
        foreach corner {tt ss_hot ff_cold sf_hot fs_cold} {
            lassign [pair_bias $device $corner $length $current $width $vds $input] vgs vsb gmid
            lappend lines [format "| %s | %s | %.3f V | %.3f V | %.1f /V |" $label $corner $vgs $vsb $gmid]
        }
    }
    return [join $lines \n]
}

proc accuracy::report {device errors length body} {
    variable compared
    set lines [list "| $device at tt, between grid points along | [join $compared { | }] |" "|---|[string repeat ---| [llength $compared]]"]
    foreach axis {L VSB VDS VGS} {
        set cells {}
        foreach name $compared {
            set values [dict get $errors "$axis $name"]
            lappend cells [format "%.2g %% (worst %.2g %%)" [expr {100 * [median $values]}] [expr {100 * [worst $values]}]]
        }
        lappend lines "| $axis, [llength $values] points | [join $cells { | }] |"
    }
    lappend lines "| L at a fixed gm/ID, [llength $length] points | [format "%.2g %% (worst %.2g %%)" [expr {100 * [median $length]}] [expr {100 * [worst $length]}]] | | | |"
    lappend lines "| VSB at a fixed gm/ID, error of VGS, [llength $body] points | [format "%.2g mV (worst %.2g mV)" [median $body] [worst $body]] | | | |"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh characterize/accuracy.tcl REPORT.md"
        exit 2
    }
    set output [lindex $argv 0]
    set folder [file join [file dirname $here] build characterize accuracy]
    set text "# Accuracy of the device tables\n\nGenerated by characterize/accuracy.tcl (make table-accuracy); do not edit.\n\n## Interpolation\n\nEach cell gives the median and the worst relative error of the committed tables at tt against a sweep of the same device on a grid that splits every cell of theirs in half along L, VSB and VDS and runs the gate in 25 mV steps. Only points off the table's grid along one axis count, where ID/W is at least 1e-11 A/um and gm/ID at least 2 /V. The last two rows look a device up by gm/ID at VSB = 0 (L) and at L = 1, 2 and 4 um (VSB).\n"
    if {[catch {
        foreach device $tables::devices {
            set coarse [tables::table $device tt]
            set fine [accuracy::fine_table $device [file join $folder $device]]
            append text "\n[accuracy::report $device [accuracy::axis_errors $coarse $fine] [accuracy::length_errors $coarse $fine] [accuracy::body_errors $coarse $fine]]\n"
        }
        append text "\n## Input pairs at the ends of the range\n\nBias of one input device of the first cut at 0.3 uA, read from the tables (|VDS| of 0.3 V for the NMOS and 0.6 V for the PMOS):\n\n[accuracy::pair_report]\n"
        append text "\n## Finger width\n\nID/W of one finger of another width against the 5 um finger of the tables, from a direct sweep:\n"
        foreach device $tables::devices {
            append text "\n[accuracy::width_report $device [accuracy::width_effect $device [file join $folder width_$device]]]\n"
        }
    } message]} {
        puts stderr "accuracy: $message"
        exit 1
    }
    file mkdir [file dirname $output]
    sweep::write_file $output $text
    puts -nonewline $text
}
