namespace eval report {
    variable names {low {where the PMOS-input half works alone} fade_n {where the NMOS-input half fades}
        middle {in the middle} fade_p {where the PMOS-input half fades} high {where the NMOS-input half works alone}}
}

# one predicted figure: its value against a bound, in the unit it is printed in
proc report::row {figure condition where value unit bound limit source} {
    switch -- $bound {
        max {set pass [expr {$value <= $limit}]}
        min {set pass [expr {$value >= $limit}]}
        none {set pass 1}
        default {error "report: unknown bound '$bound'"}
    }
    return [dict create figure $figure condition $condition where $where value $value unit $unit \
        bound $bound limit $limit source $source pass $pass]
}

# every prediction of the preamp, each with its condition and the row or rule it is held to
proc report::rows {result} {
    set spec [dict get $result spec]
    set rules [dict get $result rules]
    set predictions [dict get $result predictions]
    set gains [dict get $predictions gains]
    set sides [dict get $predictions sides]
    set rows {}

    dict for {condition entry} [dict get $result currents] {
        foreach half {p n} {
            lappend rows [row tail_current_$half $condition "" [expr {[dict get $entry $half tail] * 1e6}] uA none 0 {step 1}]
            lappend rows [row base_current_$half $condition "" [expr {[dict get $entry $half base] * 1e6}] uA none 0 {step 1}]
        }
        lassign [spec::limit [dict get $spec limits] quiescent_current] bound limit
        lappend rows [row pairs_current $condition "" [expr {[dict get $entry pairs] * 1e6}] uA $bound $limit {quiescent_current row, the pairs alone}]
    }

    dict for {condition classes} $gains {
        foreach half {p n} class {low high} {
            set operating [dict get $classes $class $half]
            set level [dict get $classes $class level]
            lappend rows [row headroom_$half $condition $level [expr {[dict get $operating headroom] * 1e3}] mV min \
                [expr {[dict get $rules headroom] * 1e3}] {headroom rule}]
            set raw [dict get $predictions raw $condition $half]
            lappend rows [row raw_offset_sigma_$half $condition $level [expr {[dict get $raw total] * 1e3}] mV max \
                [expr {[dict get $rules raw] / 3.0 * 1e3}] {raw offset budget, 4 mV at 3 sigma}]
        }
        dict for {class entry} $classes {
            set level [dict get $entry level]
            lappend rows [row window_gain $condition $level [dict get $entry gain] /V none 0 {step 3}]
            foreach side {lower upper} {
                lappend rows [row ${side}_side $condition $level [expr {[dict get $sides $condition $class $side] * 1e3}] mV max \
                    [expr {[dict get $rules side] * 1e3}] {error budget, side share}]
            }
        }
    }

    foreach check [dict get $predictions checks] {
        set condition [dict get $check condition]
        set level [dict get $gains $condition [dict get $check class] level]
        foreach side {lower upper} {
            lappend rows [row ${side}_side_sigma $condition $level [expr {[dict get $check $side] * 1e3}] mV max \
                [expr {[dict get $rules mismatch] / [dict get $rules sigmas] * 1e3}] {error budget, mismatch share at 3 sigma}]
        }
        lappend rows [row closure_margin $condition $level [dict get $check closure] sigma min [dict get $rules closure] {closure rule}]
    }

    dict for {condition entry} [dict get $predictions poles] {
        foreach type {sg13_hv_pmos sg13_hv_nmos} {
            lappend rows [row diode_node_pole_[string range $type end-3 end] $condition "" [expr {[dict get $entry $type] * 1e-6}] MHz min \
                [expr {2.0 * [dict get $rules crossing] * 1e-6}] {twice the crossing}]
        }
    }
    return $rows
}

proc report::number {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.3g $value]
}

proc report::table {header lines} {
    set widths [lmap cell $header {string length $cell}]
    foreach line $lines {
        set i 0
        foreach cell $line {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set text ""
    foreach line [list $header {*}$lines] {
        set cells {}
        foreach cell $line width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        append text "  [string trimright [join $cells {  }]]\n"
    }
    return $text
}

proc report::device_text {entry} {
    set nf [dict get $entry nf]
    set text "[dict get $entry device] [format %.4g [dict get $entry w]] / [format %.4g [dict get $entry l]]"
    if {$nf > 1} {
        append text ", $nf fingers"
    }
    return $text
}

# the rows of one figure as one line per condition, the worst of its levels
proc report::worst {rows figure} {
    set result [dict create]
    foreach row $rows {
        if {[dict get $row figure] ne $figure} {
            continue
        }
        set condition [dict get $row condition]
        if {![dict exists $result $condition]} {
            dict set result $condition $row
            continue
        }
        set held [dict get $result $condition]
        set value [dict get $row value]
        set worse [expr {[dict get $row bound] eq "min" ? $value < [dict get $held value] : $value > [dict get $held value]}]
        if {$worse} {
            dict set result $condition $row
        }
    }
    return $result
}

proc report::verdict {row} {
    if {[dict get $row bound] eq "none"} {
        return ""
    }
    return [expr {[dict get $row pass] ? "" : "predicted to fail"}]
}

proc report::figure_table {rows figures} {
    set lines {}
    foreach figure $figures {
        dict for {condition row} [worst $rows $figure] {
            set where [dict get $row where]
            lappend lines [list $figure $condition [expr {$where eq "" ? "" : "[number $where] V"}] \
                "[number [dict get $row value]] [dict get $row unit]" \
                [expr {[dict get $row bound] eq "none" ? "" : "[dict get $row bound] [number [dict get $row limit]]"}] \
                [verdict $row]]
        }
    }
    return [table {figure condition level prediction limit verdict} $lines]
}

# window gain and both sides at every condition and judged level
proc report::level_table {result} {
    variable names
    set predictions [dict get $result predictions]
    set limit [dict get $result rules side]
    set lines {}
    dict for {condition classes} [dict get $predictions gains] {
        dict for {class entry} $classes {
            set sides [dict get $predictions sides $condition $class]
            set verdict ""
            if {max([dict get $sides lower], [dict get $sides upper]) > $limit} {
                set verdict "predicted to fail"
            }
            lappend lines [list $condition "[number [dict get $entry level]] V" $class "[number [dict get $entry gain]] /V" \
                "[number [expr {[dict get $sides lower] * 1e3}]] mV" "[number [expr {[dict get $sides upper] * 1e3}]] mV" $verdict]
        }
    }
    return [table [list condition level where {window gain} {lower side} {upper side} "verdict (max [number [expr {$limit * 1e3}]] mV)"] $lines]
}

proc report::text {result} {
    variable names
    set spec [dict get $result spec]
    set sizes [dict get $result sizes]
    set rules [dict get $result rules]
    set rows [rows $result]
    set text ""

    append text "[dict get $spec cell]: preamp sized from [dict get $spec path] and [dict get $spec limits path]\n\n"
    append text "conditions\n"
    set lines {}
    foreach condition [dict get $result conditions] {
        lappend lines [list [dict get $condition name] [dict get $condition corner] "[number [dict get $condition temp]] C" \
            [dict get $condition res] [format %.3f [dict get $condition scale]]]
    }
    append text [table {condition {device table} temperature resistors {bias scale}} $lines]

    append text "\nstep 1: branch currents\n"
    append text [figure_table $rows {tail_current_p base_current_p tail_current_n base_current_n pairs_current}]

    append text "\nstep 2: first pairs and line loads\n"
    set lines {}
    foreach half {p n} {
        set entry [dict get $sizes half_$half]
        foreach part {tail pair load} {
            lappend lines [list "[string toupper $half]MOS-input $part" [device_text [dict get $entry $part]]]
        }
    }
    append text [table {device size} $lines]
    append text "\n"
    append text [figure_table $rows {headroom_p headroom_n raw_offset_sigma_p raw_offset_sigma_n}]

    append text "\nstep 3: second pairs, window gain and m\n"
    set lines {}
    foreach half {p n} {
        lappend lines [list "[string toupper $half]MOS-input second pair" [device_text [dict get $sizes half_$half second]]]
    }
    append text [table {device size} $lines]
    lassign [dict get $result ratio_worst] condition class side
    append text "  m = [number [dict get $sizes m]], n = 1/m, set by the $side side at $condition [dict get $names $class]\n\n"
    append text [level_table $result]

    append text "\nstep 4: copies, links and rectifiers\n"
    set copies [dict get $result copies]
    set lines {}
    foreach type {sg13_hv_pmos sg13_hv_nmos} floor [dict get $copies floors] asked [dict get $copies asked] pole [dict get $copies poles] {
        set unit [dict get $sizes copy_[string range $type end-3 end]]
        lappend lines [list "$type unit" [device_text $unit] "[number $floor] um" "[number $asked] um" \
            [expr {$pole eq "" ? "none" : "[number $pole] um"}]]
    }
    append text [table {unit size {least for the gates' rest} {asked by mismatch} {widest for the pole}} $lines]
    set point [dict get $copies point]
    set current [dict get $result currents [dict get [bias::nominal [dict get $result conditions]] name] p copy]
    if {[dict get $point factor] eq ""} {
        append text "  no length of the units keeps the diode nodes at twice the crossing at the gates' rest\n"
    } else {
        append text "  the rules ask for units of "
        append text [join [lmap unit [dict get $point units] {
            format "%s %s / %s" [dict get $unit type] [number [dict get $unit width]] [number [dict get $unit length]]
        }] " and "]
        append text "\n  at [number [expr {[dict get $point factor] * $current * 1e6}]] uA a branch at 27 C,"
        append text " [number [dict get $point factor]] times the structure's [number [expr {$current * 1e6}]] uA\n"
    }
    append text "\n"
    append text [figure_table $rows {lower_side_sigma upper_side_sigma closure_margin diode_node_pole_pmos diode_node_pole_nmos}]

    append text "\nsizes against the reference point ([file tail $engine::reference])\n"
    append text [comparison $result]

    set failing [lsearch -all -inline -index end [lmap row $rows {list [dict get $row figure] [dict get $row condition] [dict get $row pass]}] 0]
    set figures [lsort -unique [lmap item $failing {lindex $item 0}]]
    append text "\npredicted to fail: [expr {[llength $figures] ? [join $figures {, }] : {none}}]\n"
    return $text
}

# each device of the engine against the reference point, with the rule that set it
proc report::comparison {result} {
    set sizes [dict get $result sizes]
    set reference [dict get $result reference sizes]
    set lines {}
    foreach half {p n} {
        foreach part {tail pair load second base} {
            set mine [dict get $sizes half_$half $part]
            set theirs [dict get $reference half_$half $part]
            lappend lines [list "[string toupper $half]MOS-input $part" [device_text $theirs] [device_text $mine] [rule $result $half $part]]
        }
    }
    foreach type {pmos nmos} {
        lappend lines [list "$type copy unit" [device_text [dict get $reference copy_$type]] [device_text [dict get $sizes copy_$type]] [rule $result "" copy_$type]]
    }
    lappend lines [list "m" [number [dict get $reference m]] [number [dict get $sizes m]] [rule $result "" m]]
    return [table {device reference engine rule} $lines]
}

proc report::rule {result half part} {
    set sizes [dict get $result sizes]
    switch -- $part {
        tail - base {return "the structure's ratio of its reference"}
        pair {return "0.9 of the weak-inversion peak gm/ID at 27 C"}
        second {return "0.9 of the weak-inversion peak gm/ID at 27 C"}
        load {
            lassign [dict get $sizes half_$half load_rule] rule condition
            if {$rule eq "headroom"} {
                return "lowest gm/ID that leaves the pair 0.15 V at $condition"
            }
            return "held at the least width; the headroom would allow a narrower one"
        }
        m {return "widest window whose largest side stays within the side share"}
        copy_pmos - copy_nmos {
            set copies [dict get $result copies]
            set index [expr {$part eq "copy_pmos" ? 0 : 1}]
            set floor [lindex [dict get $copies floors] $index]
            set asked [lindex [dict get $copies asked] $index]
            set pole [lindex [dict get $copies poles] $index]
            set final [lindex [dict get $copies final] $index]
            if {$pole ne "" && $final >= $pole - 1e-9 && $asked > $pole} {
                return "widest whose diode node holds twice the crossing; mismatch asks [number $asked] um"
            }
            if {$final <= $floor + 1e-9 && $asked > $floor + 1e-9} {
                return "least for the gates' rest, where the pole already falls short"
            }
            if {$final <= $floor + 1e-9} {
                return "least width that keeps it saturated at the gates' rest"
            }
            return "area for the side sigma and closure margin"
        }
    }
    return ""
}

# the sizes file: every size and every prediction, read back by the engine
proc report::sizes_file {result command} {
    set sizes [dict get $result sizes]
    set text "# generated by $command; do not edit\n"
    append text "cell [dict get $result spec cell]\n"
    foreach key {supply bias m rectifier boost output_length clamp_distance} {
        append text "$key [dict get $sizes $key]\n"
    }
    foreach key {reference_pmos reference_nmos copy_pmos copy_nmos} {
        append text "$key [list [dict get $sizes $key]]\n"
    }
    foreach half {half_p half_n} {
        append text "$half {\n"
        dict for {key value} [dict get $sizes $half] {
            append text "    $key [list $value]\n"
        }
        append text "}\n"
    }
    foreach half {p n} {
        append text "copies_$half {\n"
        dict for {name device} [copies::devices $sizes $half [dict get $result rules least_width]] {
            append text "    $name [list $device]\n"
        }
        append text "}\n"
    }
    append text "predictions {\n"
    foreach row [rows $result] {
        append text "    [list $row]\n"
    }
    append text "}\n"
    return $text
}
