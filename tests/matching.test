package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sizer matching.tcl]
source [file join $root characterize matching.tcl]
set cases [file join $root tests cases matching]
set work [file join $root build tests matching]
file mkdir $work
set committed [file join $root tables matching.csv]

# one-device mismatch parameters as the kit states them
proc kit_mismatch {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {whole name value} [regexp -all -inline -line {^\.param\s+sg13g2_hv_(\w+)_mm\s*=\s*(\S+)} $text] {
        dict set values $name $value
    }
    return $values
}

# hand calculation: A_VT in mV um, A_beta of a square device in % um
proc kit_avt {type} {
    expr {1e3 * [dict get [kit_mismatch] ${type}_delvto]}
}

proc kit_abeta {type} {
    set kit [kit_mismatch]
    expr {100.0 * sqrt([dict get $kit ${type}_factuo] ** 2
        + (1e6 * [dict get $kit ${type}_dw]) ** 2 + (1e6 * [dict get $kit ${type}_dl]) ** 2)}
}

proc per_device {device key} {
    set table [matching::read_file $::committed]
    expr {[dict get $table $device pelgrom $key] / sqrt(2.0)}
}

proc within {value target limit} {
    expr {abs($value / $target - 1.0) <= $limit}
}

proc misses {measured cases} {
    set result {}
    foreach {dvth dbeta} $measured {shift beta} $cases {
        if {abs($dvth - $shift) > 0.05 || abs($dbeta - $beta) > 0.02} {
            lappend result [format "%g mV %g %% came back as %.4f mV %.4f %%" $shift $beta $dvth $dbeta]
        }
    }
    return $result
}

# a finished one-pair run to damage
proc sample_run {name} {
    set folder [file join $::work $name]
    set names [mismatch::prepare $folder sg13_hv_nmos mos_tt 1 1 1]
    mismatch::run_all [list $folder]
    return [list $folder $names]
}

# delvto of 5 mV on one pair and factuo of 1.01 on another, read back
proc kit_response {device} {
    set folder [file join $::work kit_response_$device]
    set names [mismatch::prepare $folder $device mos_tt 1 1 2 {xa1 delvto 0.005 xa2 factuo 1.01}]
    mismatch::run_all [list $folder]
    lassign [mismatch::differences $folder $device $names] dvth - - dbeta
    list [within $dvth 5.0 0.15] [within $dbeta [expr {200.0 * 0.01 / 2.01}] 0.15]
}

proc rewrite {path script} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set shifts {5 1 2.5 0 -3.7 -0.5}

test matching-table {the committed table has four areas of 200 pairs for each device} -body {
    set table [matching::read_file $committed]
    lmap device [dict keys $table] {
        list $device [lmap row [dict get $table $device pairs] {
            list [dict get $row w] [dict get $row samples]
        }] [dict get $table $device pelgrom samples]
    }
} -result {{sg13_hv_nmos {{1 200} {2 200} {4 200} {8 200}} 800} {sg13_hv_pmos {{1 200} {2 200} {4 200} {8 200}} 800}}

test matching-fit {the pelgrom row is the area-weighted fit of the pair rows} -body {
    set table [matching::read_file $committed]
    lmap device [dict keys $table] {
        set terms {}
        foreach row [dict get $table $device pairs] {
            set area [expr {[dict get $row w] * [dict get $row l]}]
            lappend terms [expr {[dict get $row dvth_mv] ** 2 * $area}] [expr {[dict get $row dbeta_pct] ** 2 * $area}]
        }
        set vth_terms [lmap {v b} $terms {set v}]
        set beta_terms [lmap {v b} $terms {set b}]
        list [expr {abs(sqrt([tcl::mathop::+ {*}$vth_terms] / 4.0) - [dict get $table $device pelgrom avt_mv_um]) < 1e-3}] \
            [expr {abs(sqrt([tcl::mathop::+ {*}$beta_terms] / 4.0) - [dict get $table $device pelgrom abeta_pct_um]) < 1e-4}]
    }
} -result {{1 1} {1 1}}

test matching-avt-nmos {fitted A_VT of one nmos within 15 % of the kit's delvto} -body {
    within [per_device sg13_hv_nmos avt_mv_um] [kit_avt nmos] 0.15
} -result 1

test matching-avt-pmos {fitted A_VT of one pmos within 15 % of the kit's delvto} -body {
    within [per_device sg13_hv_pmos avt_mv_um] [kit_avt pmos] 0.15
} -result 1

test matching-abeta-nmos {fitted A_beta of one nmos within 15 % of factuo, dW and dL combined} -body {
    within [per_device sg13_hv_nmos abeta_pct_um] [kit_abeta nmos] 0.15
} -result 1

test matching-abeta-pmos {fitted A_beta of one pmos within 15 % of factuo, dW and dL combined} -body {
    within [per_device sg13_hv_pmos abeta_pct_um] [kit_abeta pmos] 0.15
} -result 1

test matching-hand {the kit's figures of the hand calculation} -body {
    lmap type {nmos pmos} {format "%.2f %.3f" [kit_avt $type] [kit_abeta $type]}
} -result {{7.00 0.656} {4.50 0.583}}

test matching-edge {the reader's edge term is the kit's sigma of W and of L} -body {
    set kit [kit_mismatch]
    lmap type {nmos pmos} {
        expr {[dict get $kit ${type}_dw] == 1e-6 * $matching::edge_um && [dict get $kit ${type}_dl] == 1e-6 * $matching::edge_um}
    }
} -result {1 1}

test matching-within-low {just under 85 % of the target is rejected} -body {
    list [within 5.949 7.0 0.15] [within 5.951 7.0 0.15]
} -result {0 1}

test matching-within-high {just over 115 % of the target is rejected} -body {
    list [within 8.051 7.0 0.15] [within 8.049 7.0 0.15]
} -result {0 1}

test matching-self-check-nmos {gate offsets and beta steps come back from the nmos extraction} -body {
    misses [mismatch::self_check [file join $work self_check_nmos] sg13_hv_nmos $shifts] $shifts
} -result {}

test matching-self-check-pmos {gate offsets and beta steps come back from the pmos extraction} -body {
    misses [mismatch::self_check [file join $work self_check_pmos] sg13_hv_pmos $shifts] $shifts
} -result {}

test matching-kit-response-nmos {the kit's delvto and factuo reach the nmos extraction within 15 %} -body {
    kit_response sg13_hv_nmos
} -result {1 1}

test matching-kit-response-pmos {the kit's delvto and factuo reach the pmos extraction within 15 %} -body {
    kit_response sg13_hv_pmos
} -result {1 1}

test matching-sigma-square {a square device takes the fit as it stands} -setup {
    matching::use [file join $cases good.csv]
} -body {
    set sigma [matching::sigma sg13_hv_nmos 4 4]
    format "%.4f %.4f" [dict get $sigma dvth_mv] [dict get $sigma dbeta_pct]
} -cleanup {
    set matching::table {}
    set matching::path $committed
} -result {2.5000 0.2500}

test matching-sigma-narrow {a 6 um by 1 um device carries the dL term of its short side} -setup {
    matching::use [file join $cases good.csv]
} -body {
    set sigma [matching::sigma sg13_hv_nmos 6 1]
    format "%.4f %.4f" [dict get $sigma dvth_mv] [dict get $sigma dbeta_pct]
} -cleanup {
    set matching::table {}
    set matching::path $committed
} -result {4.0825 0.5401}

test matching-sigma-committed {the committed table serves sigma by default} -body {
    set sigma [matching::sigma sg13_hv_pmos 2 2]
    expr {abs([dict get $sigma dvth_mv] - [per_device sg13_hv_pmos avt_mv_um] / sqrt(2.0)) < 1e-9}
} -result 1

test matching-sigma-device {sigma names an unknown device} -body {
    matching::sigma nokit_nmos 2 2
} -returnCodes error -match glob -result {matching: no coefficients for device 'nokit_nmos' in *matching.csv}

test matching-missing-file {a missing file names itself} -body {
    matching::read_file [file join $cases absent.csv]
} -returnCodes error -match glob -result {matching: cannot read *absent.csv}

test matching-unknown-device {an unknown device is named with its line} -body {
    matching::read_file [file join $cases unknown_device.csv]
} -returnCodes error -match glob -result {matching: *unknown_device.csv line 3: unknown device 'nokit_nmos'}

test matching-garbled-number {a garbled sigma is named with its line and column} -body {
    matching::read_file [file join $cases garbled_number.csv]
} -returnCodes error -match glob -result {matching: *garbled_number.csv line 4: sigma_dvth_mV must be a positive number, not '4.77x54'}

test matching-column-count {a short row is named with its line} -body {
    matching::read_file [file join $cases column_count.csv]
} -returnCodes error -match glob -result {matching: *column_count.csv line 4 has 7 fields, not 8}

test matching-no-pelgrom {a missing pelgrom row names the device} -body {
    matching::read_file [file join $cases no_pelgrom.csv]
} -returnCodes error -match glob -result {matching: *no_pelgrom.csv has no pelgrom row for sg13_hv_pmos}

test matching-ngspice-fails {an ngspice failure names the run folder} -body {
    set folder [file join $work nokit_corner]
    mismatch::prepare $folder sg13_hv_nmos nokit 1 1 1
    mismatch::run_all [list $folder]
} -returnCodes error -match glob -result {matching: run folder *nokit_corner: ngspice failed*}

test matching-truncated {a truncated sweep names the run folder} -body {
    lassign [sample_run truncated] folder names
    rewrite [file join $folder sweep.txt] {lrange $lines 0 end-10}
    mismatch::differences $folder sg13_hv_nmos $names
} -returnCodes error -match glob -result {matching: run folder *truncated: sweep.txt has 391 rows, not 401}

test matching-unparsed {an unparsed value names the run folder and the line} -body {
    lassign [sample_run unparsed] folder names
    rewrite [file join $folder sweep.txt] {lreplace $lines 100 100 [string map {e-0 nan} [lindex $lines 100]]}
    mismatch::differences $folder sg13_hv_nmos $names
} -returnCodes error -match glob -result {matching: run folder *unparsed: sweep.txt line 101 holds '*nan*', which is not a number}

cleanupTests
