namespace eval mismatch {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root characterize matching.sp]
    variable work [file join $root build characterize matching]
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable sides {1 2 4 8}
    variable pairs 200
    variable seeds {
        sg13_hv_nmos {1 1101 2 1102 4 1104 8 1108}
        sg13_hv_pmos {1 2101 2 2102 4 2104 8 2108}
    }
    variable vds 0.05
    variable vgs_stop 2.0
    variable vgs_step 0.005
    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

source [file join $mismatch::root characterize sweep.tcl]

proc mismatch::fail {folder message} {
    return -code error -errorcode {ARACBS CHARACTERIZE} "matching: run folder $folder: $message"
}

proc mismatch::refuse {message} {
    return -code error -errorcode {ARACBS CHARACTERIZE} "matching: $message"
}

proc mismatch::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        refuse "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file readable [file join $kit .spiceinit]]} {
        refuse "no IHP SG13G2 ngspice setup at $kit"
    }
    return $kit
}

proc mismatch::polarity {device} {
    switch -- $device {
        sg13_hv_nmos {return 1}
        sg13_hv_pmos {return -1}
    }
    refuse "unknown device '$device'"
}

proc mismatch::points {} {
    variable vgs_stop
    variable vgs_step
    return [expr {int(round($vgs_stop / $vgs_step)) + 1}]
}

proc mismatch::vectors {device names} {
    set vectors {}
    foreach name $names {
        lappend vectors "@n.$name.n$device\[ids\]" "@n.$name.n$device\[gm\]"
    }
    return $vectors
}

# run folder of count pairs, returning the instance names in pair order
proc mismatch::prepare {folder device corner seed side count {changes {}}} {
    variable template
    variable vds
    variable vgs_stop
    variable vgs_step
    set sign [polarity $device]
    set kit [kit]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit .spiceinit] [file join $folder .spiceinit]

    set offsets [dict create]
    set alters {}
    foreach {name parameter value} $changes {
        if {$parameter eq "offset"} {
            dict set offsets $name $value
        } else {
            lappend alters "alter n.$name.n$device $parameter=$value"
        }
    }
    set names {}
    set instances {}
    for {set i 1} {$i <= $count} {incr i} {
        foreach half {a b} {
            set name x$half$i
            lappend names $name
            set gate g
            if {[dict exists $offsets $name]} {
                set gate g_$name
                lappend instances "v_$name g $gate [expr {$sign * [dict get $offsets $name]}]"
            }
            lappend instances "$name d $gate 0 0 $device w=${side}u l=${side}u ng=1"
        }
    }
    set vectors [join [vectors $device $names]]

    set channel [open $template]
    set text [read $channel]
    close $channel
    set text [string map [list \
        @DEVICE@ $device @W@ $side @L@ $side @CORNER@ $corner @SEED@ $seed \
        @VDS@ [expr {$sign * $vds}] @VGSTOP@ [expr {$sign * $vgs_stop}] \
        @VGSTEP@ [expr {$sign * $vgs_step}] @INSTANCES@ [join $instances \n] \
        @ALTERS@ [join $alters \n] @SAVES@ "save $vectors" \
        @WRITES@ "wrdata sweep.txt $vectors"] $text]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    return $names
}

proc mismatch::run_all {folders} {
    foreach folder $folders {
        if {[catch {sweep::execute $folder deck.sp} message]} {
            fail $folder "ngspice failed ([string trim $message]); see ngspice.log"
        }
        check_log $folder
    }
}

proc mismatch::check_log {folder} {
    set path [file join $folder ngspice.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|\mfatal\M|can't|cannot|not found|unknown} $line]} {
            fail $folder "ngspice.log reports '[string trim $line]'"
        }
    }
    if {![regexp -line {^No\. of Data Rows : (\d+)} $text -> rows] || $rows != [points]} {
        fail $folder "ngspice.log does not report [points] data rows"
    }
}

# vgs and the ids and gm of every instance, as magnitudes
proc mismatch::read_sweep {folder device names} {
    variable number_pattern
    variable vgs_step
    set path [file join $folder sweep.txt]
    if {![file readable $path]} {
        fail $folder "no sweep.txt was written"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set expected [list v-sweep {*}[vectors $device $names]]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        fail $folder "sweep.txt header does not name the [llength $names] instances in order"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != [points]} {
        fail $folder "sweep.txt has [llength $rows] rows, not [points]"
    }
    set columns [llength $expected]
    set row_pattern "^\\s*(?:$number_pattern\\s+)*$number_pattern\\s*\$"
    set vgs {}
    set table [dict create]
    set number 1
    foreach row $rows {
        incr number
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != $columns} {
            fail $folder "sweep.txt line $number has [llength $fields] fields, not $columns"
        }
        if {![regexp $row_pattern $row]} {
            set field [lsearch -inline -not -regexp $fields "^$number_pattern\$"]
            fail $folder "sweep.txt line $number holds '$field', which is not a number"
        }
        lappend vgs [expr {abs([lindex $fields 0])}]
        set column 1
        foreach name $names {
            dict lappend table $name,ids [expr {abs([lindex $fields $column])}]
            dict lappend table $name,gm [expr {abs([lindex $fields $column+1])}]
            incr column 2
        }
    }
    for {set k 0} {$k < [llength $vgs]} {incr k} {
        if {abs([lindex $vgs $k] - $k * $vgs_step) > 1e-9} {
            fail $folder "sweep.txt line [expr {$k + 2}] is at [lindex $vgs $k] V, not [expr {$k * $vgs_step}] V"
        }
    }
    dict set table vgs $vgs
    return $table
}

# maximum-gm linear extrapolation, vth in V and beta in A/V2
proc mismatch::extract {vgs ids gm vds} {
    set last [expr {[llength $gm] - 1}]
    set k 0
    for {set j 1} {$j <= $last} {incr j} {
        if {[lindex $gm $j] > [lindex $gm $k]} {
            set k $j
        }
    }
    if {$k == 0 || $k == $last} {
        refuse "gm maximum at the end of the sweep ([lindex $vgs $k] V)"
    }
    lassign [lrange $gm [expr {$k - 1}] [expr {$k + 1}]] g0 g1 g2
    lassign [lrange $ids [expr {$k - 1}] [expr {$k + 1}]] i0 i1 i2
    set step [expr {([lindex $vgs [expr {$k + 1}]] - [lindex $vgs [expr {$k - 1}]]) / 2.0}]

    # vertex of the parabola through the three points around the maximum
    set t [expr {0.5 * ($g0 - $g2) / ($g0 - 2.0 * $g1 + $g2)}]
    set gm_max [expr {$g1 - 0.25 * ($g0 - $g2) * $t}]
    set id_max [expr {$i1 + 0.5 * $t * ($i2 - $i0) + 0.5 * $t * $t * ($i0 - 2.0 * $i1 + $i2)}]
    set vgs_max [expr {[lindex $vgs $k] + $t * $step}]

    set vth [expr {$vgs_max - $id_max / $gm_max - $vds / 2.0}]
    set beta [expr {$gm_max / $vds}]
    return [list $vth $beta]
}

# dvth in mV and dbeta/beta in percent of every pair
proc mismatch::differences {folder device names} {
    variable vds
    set table [read_sweep $folder $device $names]
    set vgs [dict get $table vgs]
    set result {}
    foreach {a b} $names {
        set values {}
        foreach name [list $a $b] {
            if {[catch {extract $vgs [dict get $table $name,ids] [dict get $table $name,gm] $vds} pair]} {
                fail $folder "$name: $pair"
            }
            lappend values {*}$pair
        }
        lassign $values vth_a beta_a vth_b beta_b
        lappend result [expr {1e3 * ($vth_a - $vth_b)}] \
            [expr {100.0 * ($beta_a - $beta_b) / (0.5 * ($beta_a + $beta_b))}]
    }
    return $result
}

proc mismatch::deviation {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($n - 1))}]
}

# Known shifts are put on device a as a gate offset source and a multiplier, not as
# delvto and factuo, because the PSP model does not pass those one to one into the
# extracted Vth and beta.
proc mismatch::self_check {folder device cases} {
    set changes {}
    set i 0
    foreach {shift_mv beta_pct} $cases {
        incr i
        lappend changes xa$i offset [expr {$shift_mv * 1e-3}] \
            xa$i mult [expr {(200.0 + $beta_pct) / (200.0 - $beta_pct)}]
    }
    set names [prepare $folder $device mos_tt 1 1 $i $changes]
    run_all [list $folder]
    return [differences $folder $device $names]
}

proc mismatch::write_table {output rows} {
    set partial $output.partial
    file mkdir [file dirname [file normalize $output]]
    set lines [list \
        "# generated by characterize/matching.tcl from kit Monte Carlo (make tables); do not edit" \
        "device,kind,W_um,L_um,samples,seed,sigma_dvth_mV,sigma_dbeta_pct"]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    if {[catch {
        set channel [open $partial w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $partial $output
    } message]} {
        file delete $partial
        refuse "cannot write $output: $message"
    }
}

proc mismatch::main {output} {
    variable work
    variable devices
    variable sides
    variable pairs
    variable seeds
    set started [clock milliseconds]

    set runs {}
    foreach device $devices {
        foreach side $sides {
            set seed [dict get $seeds $device $side]
            set folder [file join $work ${device}_${side}um]
            set names [prepare $folder $device mos_tt_mismatch $seed $side $pairs]
            lappend runs [list $device $side $seed $folder $names]
        }
    }
    run_all [lmap run $runs {lindex $run 3}]

    set rows {}
    set fits {}
    foreach run $runs {
        lassign $run device side seed folder names
        set dvth {}
        set dbeta {}
        foreach {v b} [differences $folder $device $names] {
            lappend dvth $v
            lappend dbeta $b
        }
        set sigma_v [deviation $dvth]
        set sigma_b [deviation $dbeta]
        set area [expr {$side * $side}]
        dict lappend fits $device [list [expr {$sigma_v ** 2 * $area}] [expr {$sigma_b ** 2 * $area}]]
        lappend rows [list $device pair $side $side [llength $dvth] $seed \
            [format %.4f $sigma_v] [format %.5f $sigma_b]]
        puts [format "%s %2d um2 seed %d: sigma dvth %.3f mV, sigma dbeta/beta %.4f %%" \
            $device $area $seed $sigma_v $sigma_b]
    }
    dict for {device terms} $fits {
        set avt [expr {sqrt([tcl::mathop::+ {*}[lmap term $terms {lindex $term 0}]] / [llength $terms])}]
        set abeta [expr {sqrt([tcl::mathop::+ {*}[lmap term $terms {lindex $term 1}]] / [llength $terms])}]
        lappend rows [list $device pelgrom 1 1 [expr {$pairs * [llength $terms]}] - \
            [format %.4f $avt] [format %.5f $abeta]]
        puts [format "%s pair: A_VT %.3f mV um, A_beta %.4f %% um; per device %.3f mV um, %.4f %% um" \
            $device $avt $abeta [expr {$avt / sqrt(2.0)}] [expr {$abeta / sqrt(2.0)}]]
    }
    write_table $output $rows
    puts [format "matching: wrote %s in %.1f s" $output [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh characterize/matching.tcl OUTPUT.csv"
        exit 2
    }
    if {[catch {mismatch::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
