package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sizer engine.tcl]
source [file join $root lib sizer report.tcl]
set work [file join $root build tests engine]
file delete -force $work
file mkdir $work

set spec [spec::load [file join $root specs column_buffer.tcl]]
set conditions [bias::conditions $spec]
set tt [lindex $conditions 0]
set chosen [engine::read_sizes [file join $root sizes chosen_point.tcl]]
set currents [bias::branches [dict get $chosen bias] [engine::ratios $chosen] $conditions]
set rules [dict merge $engine::rules [dict create crossing 2.47e6 side 1.8e-3 mismatch 0.5e-3 alone {p 0.1 n 3.2}]]

proc within {value reference tolerance} {
    set ratio [expr {$value / $reference}]
    if {$ratio > 1.0 + $tolerance || $ratio < 1.0 / (1.0 + $tolerance)} {
        return "[format %.4g $value] against [format %.4g $reference]"
    }
    return ok
}

proc condition {name} {
    foreach condition $::conditions {
        if {[dict get $condition name] eq $name} {
            return $condition
        }
    }
    error "no condition $name"
}

# step 1

test engine-bias-scale {each condition takes the generator's scale} -body {
    lmap condition $conditions {list [dict get $condition name] [dict get $condition corner] [dict get $condition scale]}
} -result {{tt tt 1.000} {ss_hot ss_hot 1.182} {ff_cold ff_cold 0.871} {sf_hot sf_hot 1.300} {fs_cold fs_cold 0.784} {ff_cold_rwcs ff_cold 0.713}}

test engine-bias-currents {the branch currents follow the bias scale} -body {
    list [within [dict get $currents tt p tail] 0.6e-6 1e-9] [within [dict get $currents sf_hot n pair] 0.39e-6 1e-9] \
        [within [dict get $currents ff_cold_rwcs p copy] 0.0713e-6 1e-9] [within [dict get $currents tt pairs] 1.6e-6 1e-9]
} -result {ok ok ok ok}

test engine-bias-unknown {a temperature and resistor pairing without a scale fails} -body {
    catch {bias::scale 27 bcs} message
    set message
} -result {bias: no bias scale for 27 C with the resistors at bcs}

test engine-nominal {the pairs are sized at the condition at 27 C, wherever it stands in the list} -body {
    list [dict get [bias::nominal [lreverse $conditions]] name] [catch {bias::nominal [lrange $conditions 1 end]} message] $message
} -result {tt 1 {bias: no condition at 27 C with typical devices and resistors}}

# device solvers

test engine-density-round-trip {the gate voltage found for a current density carries it} -body {
    set density [dict get [device::at sg13_hv_nmos tt 2 1.2 0.3 0.8] ID/W]
    format %.6f [device::gate_for_density sg13_hv_nmos tt 2 1.2 0.3 $density]
} -result 0.800000

test engine-density-unreached {a density that the device cannot carry fails with the most it carries} -body {
    catch {device::gate_for_density sg13_hv_pmos tt 1 2.2 0.15 1e-3} message
    set message
} -match glob -result {device: sg13_hv_pmos at L=1 VSB=2.200 VDS=0.150 carries at most * A/um at tt, not 0.001}

test engine-diode {a diode's drain sits at its gate, a 5 um finger on the table itself and a narrow one shifted} -body {
    set wide [device::diode sg13_hv_pmos tt 5 10 0.3e-6]
    set narrow [device::diode sg13_hv_pmos tt 3.5 10 0.3e-6]
    list [within [expr {5 * [dict get [device::at sg13_hv_pmos tt 10 0 $wide $wide] ID/W]}] 0.3e-6 1e-5] \
        [within [expr {3.5 * [dict get [device::point {device sg13_hv_pmos w 3.5 l 10 nf 1} tt 0 $narrow $narrow 0.3e-6] ID/W]}] 0.3e-6 1e-5]
} -result {ok ok}

# hand check: the drain-source voltage of the NMOS-input pair at 3.2 V against
# vds_mv of make ratio_1 (study/half_loop, the chosen point's table in the
# Loop structure document), to 10 mV at every condition
test engine-headroom-study {the NMOS-input pair's headroom at 3.2 V against the study at every condition} -body {
    set result {}
    foreach {name study} {tt 0.221 ss_hot 0.203 ff_cold 0.235 sf_hot 0.247 fs_cold 0.188 ff_cold_rwcs 0.252} {
        set headroom [dict get [front::operate $chosen n [condition $name] $currents 3.2] headroom]
        if {abs($headroom - $study) > 0.010} {
            lappend result "$name [format %.3f $headroom] against $study"
        }
    }
    set result
} -result {}

# hand check: G of each half at the chosen point, 27 C, against the product of
# the simulated pairs' and line loads' gm/ID at the trip points (hand2.py of make
# hand_two_stage, 143 /V at 0.1 V and 96.6 /V at 3.2 V), and at 0.1 V against the
# study's window of 2.44 mV (tables/deadzone.csv) through the side-factor sum of
# 1.46 that the chopped point at m = 0.85 gave at 0.1 V (Loop structure,
# Copies: closure margin and error share)
test engine-gain-hand {the window gain of each half against the hand product and the study's window} -body {
    set p [dict get [front::operate $chosen p $tt $currents 0.1] gain]
    set n [dict get [front::operate $chosen n $tt $currents 3.2] gain]
    set deadzone [window::read_deadzone [file join $root tables deadzone.csv]]
    set width [expr {[dict get $deadzone tt low lower] + [dict get $deadzone tt low upper]}]
    set from_window [expr {1.46 * [window::one_sided 0.8 1.0] / $width}]
    list [within $p 143 0.1] [within $n 96.6 0.1] [within $p $from_window 0.1] [expr {$p > $n}]
} -result {ok ok ok 1}

test engine-gain-product {G is the product of the pairs' gm/ID over the line load's} -body {
    set operating [front::operate $chosen n $tt $currents 3.2]
    set points [dict get $operating points]
    within [dict get $operating gain] [expr {[dict get $points pair gm/ID] * [dict get $points second gm/ID] / [dict get $points load gm/ID]}] 1e-9
} -result ok

# hand check: the raw offset of each whole half at the chosen point against the
# 40 samples of make raw (1.59 and 1.47 mV at tt) and its three parts against
# raw.py's hand figures (1.31, 0.948 and 0.985 mV, and 1.33, 0.271 and 0.557 mV)
test engine-raw-offset {the raw offset of each half against make raw} -body {
    set result {}
    foreach half {p n} level {0.1 3.2} simulated {1.59e-3 1.47e-3} parts {{1.31e-3 0.948e-3 0.985e-3} {1.33e-3 0.271e-3 0.557e-3}} {
        set raw [front::raw_offset [front::operate $chosen $half $tt $currents $level]]
        lappend result [within [dict get $raw total] $simulated 0.3]
        foreach part {pair load second} hand $parts {
            lappend result [within [dict get $raw $part] $hand 0.1]
        }
    }
    set result
} -result {ok ok ok ok ok ok ok ok}

# hand check: the side sigma of each half at the chosen point, 27 C, against
# the 40 samples of make ratio_1_mismatch as the study README gives them (0.286
# and 0.308 mV at 0.1 V, 0.531 and 0.558 mV at 3.2 V, closure 7.26 and 4.71) and
# as its rerun on the present cell gave them (0.337 and 0.342 mV, 0.56 and 0.588
# mV, closure 9.12 and 4.83), the sides within 25 % and the closure margin
# within 35 % of both; and each side at 0.1 V against hand2.py (0.321 and 0.339
# mV) within 10 %, which the sides swapped would miss by 13 %
test engine-side-sigma {the side sigma and closure margin against the 40-sample runs} -body {
    set result {}
    foreach half {p n} level {0.1 3.2} runs {{{0.286e-3 0.308e-3 7.26} {0.337e-3 0.342e-3 9.12}} {{0.531e-3 0.558e-3 4.71} {0.56e-3 0.588e-3 4.83}}} {
        set gain [dict get [front::operate $chosen $half $tt $currents $level] gain]
        set width [expr {$half eq "p" ? 2.44e-3 : 2.49e-3}]
        set figures [copies::mismatch $chosen $half $tt $currents $gain $width 0.3]
        foreach simulated $runs {
            foreach key {lower upper closure} value $simulated tolerance {0.25 0.25 0.35} {
                lappend result [within [dict get $figures $key] $value $tolerance]
            }
        }
        if {$half eq "p"} {
            lappend result [within [dict get $figures lower] 0.321e-3 0.1] [within [dict get $figures upper] 0.339e-3 0.1]
        }
    }
    set result
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok ok}

# hand check: the level at which each half's tail leaves saturation lies on the
# working side of the level at which the study's first-pair current has fallen
# by a tenth (fade_start_v of make deadzone_reference at tt: 2.58 V and 0.667 V)
test engine-fade {each half's tail leaves saturation before the study's current falls by a tenth} -body {
    set p [dict get [front::fade $chosen p $tt $currents] level]
    set n [dict get [front::fade $chosen n $tt $currents] level]
    list [expr {$p < 2.58 && $p > 2.58 - 0.15}] [expr {$n > 0.667 && $n < 0.667 + 0.15}]
} -result {1 1}

# step 2

test engine-load-headroom {the line loads leave each pair its headroom, and 2 % narrower they would not} -body {
    set sizes $chosen
    set result {}
    foreach half {p n} level {0.1 3.2} {
        set entry [front::size_half $sizes $half $conditions $currents $rules]
        dict set sizes half_$half $entry
        set least [::tcl::mathfunc::min {*}[lmap condition $conditions {
            dict get [front::operate $sizes $half $condition $currents $level] headroom}]]
        set narrower $sizes
        dict set narrower half_$half load w [expr {0.98 * [dict get $entry load w]}]
        set tight [::tcl::mathfunc::min {*}[lmap condition $conditions {
            dict get [front::operate $narrower $half $condition $currents $level] headroom}]]
        lappend result [expr {$least >= 0.15 - 1e-4}] [expr {$tight < 0.15}]
    }
    set result
} -result {1 1 1 1}

test engine-load-order {the widest load over the conditions does not depend on their order} -body {
    set forward [front::size_half $chosen n $conditions $currents $rules]
    set backward [front::size_half $chosen n [lreverse $conditions] $currents $rules]
    list [expr {[dict get $forward load w] == [dict get $backward load w]}] [dict get $forward load_rule] [dict get $backward load_rule]
} -result {1 {headroom ss_hot} {headroom ss_hot}}

test engine-pair-efficiency {each pair sits at 0.9 of its weak-inversion peak where its half works alone at 27 C} -body {
    set entry [front::size_half $chosen n $conditions $currents $rules]
    set sizes $chosen
    dict set sizes half_n $entry
    set point [dict get [front::operate $sizes n $tt $currents 3.2] points pair]
    set peak [device::peak sg13_hv_nmos tt 2 [dict get $point VSB] [dict get $point VDS]]
    within [dict get $point gm/ID] [expr {0.9 * $peak}] 0.02
} -result ok

# step 3

set toy_gains {a {low {level 0.1 gain 100.0}} b {low {level 0.1 gain 80.0}}}
set toy_factors {a {low {lower 0.9 upper 0.6}} b {low {lower 0.7 upper 1.0}}}

test engine-ratio-limit {m holds the largest side within the share, and 0.001 lower it would not} -body {
    lassign [window::ratio $toy_gains $toy_factors 1.8e-3] m worst
    set at [window::sides $toy_gains $toy_factors $m]
    set below [window::sides $toy_gains $toy_factors [expr {$m - 0.001}]]
    list $worst [expr {[dict get $at b low upper] <= 1.8e-3}] [expr {[dict get $below b low upper] > 1.8e-3}]
} -result {{b low upper} 1 1}

test engine-ratio-order {the worst side does not depend on the order of conditions or sides} -body {
    set gains [dict create b [dict get $toy_gains b] a [dict get $toy_gains a]]
    set factors {a {low {upper 0.6 lower 0.9}} b {low {upper 1.0 lower 0.7}}}
    list [window::ratio $toy_gains $toy_factors 1.8e-3] [window::ratio $gains $factors 1.8e-3]
} -result {{0.866 {b low upper}} {0.866 {b low upper}}}

test engine-ratio-lower {with the lower side the larger, the lower side sets m} -body {
    lindex [window::ratio $toy_gains {a {low {lower 1.5 upper 0.6}} b {low {lower 0.7 upper 1.0}}} 1.8e-3] 1
} -result {a low lower}

test engine-factors {the side factors give back the reference's own sides} -body {
    set deadzone {a {low {level 0.1 lower 1.5e-3 upper 0.9e-3}} b {low {level 0.1 lower 1.2e-3 upper 1.3e-3}}}
    set factors [window::factors $toy_gains $deadzone 0.8]
    set sides [window::sides $toy_gains $factors 0.8]
    list [within [dict get $sides a low lower] 1.5e-3 1e-9] [within [dict get $sides b low upper] 1.3e-3 1e-9]
} -result {ok ok}

test engine-factors-missing {a reference dead zone without a condition fails} -body {
    catch {window::factors $toy_gains {a {low {level 0.1 lower 1e-3 upper 1e-3}}} 0.8} message
    set message
} -result {window: the reference dead zone has no condition b}

test engine-deadzone-table {the committed dead zone holds every condition and level of the main ladder} -body {
    set deadzone [window::read_deadzone [file join $root tables deadzone.csv]]
    list [dict keys $deadzone] [dict keys [dict get $deadzone tt]]
} -result {{tt ss_hot ff_cold sf_hot fs_cold ff_cold_rwcs} {low fade_n middle fade_p high}}

set generated "# generated by tests/engine.test\ncondition,class,level_v,lower_mv,upper_mv\n"
foreach {name text message} {
    garbled-field "${generated}tt,low,0.1,-1.5x,0.9\n" "*line 3 has '-1.5x' where a number belongs"
    short-line "${generated}tt,low,0.1,-1.5\n" "*line 3 has 4 fields, not 5"
    header "# generated by tests/engine.test\ncondition,class,level,lower,upper\ntt,low,0.1,-1,0.9\n" "*line 2 is not the column header*"
    generator "condition,class,level_v,lower_mv,upper_mv\ntt,low,0.1,-1,0.9\n" "*line 1 does not name the command that generated it"
    closed "${generated}tt,low,0.1,0.2,0.9\n" "*lower side must be below zero*"
    class "${generated}tt,top,0.1,-1,0.9\n" "*unknown level class 'top'"
    repeated "${generated}tt,low,0.1,-1,0.9\ntt,low,0.1,-1,0.9\n" "*line 4 repeats tt low"
    empty "${generated}" "*holds no rows"
} {
    test engine-deadzone-$name "a garbled dead-zone table fails ($name)" -body {
        set path [file join $work deadzone_$name.csv]
        set channel [open $path w]
        puts -nonewline $channel [subst -nocommands $text]
        close $channel
        catch {window::read_deadzone $path} result
        set result
    } -match glob -result $message
}

test engine-deadzone-missing {a missing dead-zone table fails} -body {
    catch {window::read_deadzone [file join $work none.csv]} message
    set message
} -match glob -result {tables: cannot read table */none.csv}

# step 4

set toy_checks {
    {condition a class low half p lower 0.10e-3 upper 0.12e-3 window 0.1e-3 closure 6.0}
    {condition b class high half n lower 0.15e-3 upper 0.14e-3 window 0.1e-3 closure 5.5}
}

test engine-shortfall-within {sides and closure within their limits ask for no more area} -body {
    expr {[lindex [copies::shortfall $toy_checks $rules] 0] <= 1.0}
} -result 1

test engine-shortfall-side {a side sigma just past a third of the share asks for more area, on that side} -body {
    set checks $toy_checks
    lset checks 1 [dict replace [lindex $checks 1] upper 0.1668e-3]
    lassign [copies::shortfall $checks $rules] factor worst
    list [expr {$factor > 1.0}] $worst
} -result {1 {side b high upper}}

test engine-shortfall-closure {a closure margin just under 5 asks for more area} -body {
    set checks [lreverse $toy_checks]
    lset checks 0 [dict replace [lindex $checks 0] closure 4.99]
    lassign [copies::shortfall $checks $rules] factor worst
    list [expr {$factor > 1.0}] $worst
} -result {1 {closure b high}}

test engine-shortfall-order {the worst check does not depend on the order of checks} -body {
    set a [lindex [copies::shortfall $toy_checks $rules] 1]
    set b [lindex [copies::shortfall [lreverse $toy_checks] $rules] 1]
    list $a $b
} -result {{closure b high} {closure b high}}

test engine-copy-devices {the chosen point's copies come out at the study's sizes} -body {
    set p [copies::devices $chosen p 0.3]
    set n [copies::devices $chosen n 0.3]
    list [dict get $p xdownp] [dict get $p xr1n] [dict get $p xboost1] [dict get $n xupn] [dict get $n xupp] [dict get $n xr1p] [dict size $n]
} -result {{device sg13_hv_nmos w 0.32 l 10.0 nf 1} {device sg13_hv_nmos w 0.3 l 10.0 nf 1} {device sg13_hv_nmos w 0.48 l 10.0 nf 1} {device sg13_hv_pmos w 0.64 l 5.0 nf 1} {device sg13_hv_pmos w 1.0 l 5.0 nf 1} {device sg13_hv_pmos w 0.6 l 5.0 nf 1} 18}

test engine-copy-ratio-unit {a one-to-one copy with its drain at its diode carries the unit's current} -body {
    set vgs [device::diode sg13_hv_nmos tt 0.4 10 0.1e-6]
    format %.4f [copies::current_ratio $chosen sg13_hv_nmos $tt 0.1e-6 1.0 $vgs 0.3]
} -result 1.0000

# second simulation: a 1/m PMOS copy of a 0.3 / 5 unit with its drain at a
# resting gate, and an m NMOS copy of a 0.3 / 10 unit drawn longer, at m = 0.859
# and 0.1 uA (tests/cases/engine/copy.sp), against the engine's current ratio
# within 2 %; the drawn ratio alone is 5 % off for both
test engine-copy-ratio-ngspice {the currents of narrow copies against a direct operating point} -setup {
    set run [file join $work copy]
    file mkdir $run
    file copy -force [file join $root tests cases engine copy.sp] $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set start [pwd]
    cd $run
    exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b copy.sp > copy.txt 2>@1
    cd $start
} -body {
    set channel [open [file join $run copy.txt]]
    set text [read $channel]
    close $channel
    regexp {i\(vgp\) = (\S+)} $text - pmos
    regexp {i\(vgn\) = (\S+)} $text - nmos
    set sizes [dict merge $chosen {m 0.859 copy_pmos {device sg13_hv_pmos w 0.3 l 5 nf 1} copy_nmos {device sg13_hv_nmos w 0.3 l 10 nf 1}}]
    set p [copies::current_ratio $sizes sg13_hv_pmos $tt 0.1e-6 [expr {1 / 0.859}] [expr {3.3 - 2.83}] 0.3]
    set n [copies::current_ratio $sizes sg13_hv_nmos $tt 0.1e-6 0.859 0.45 0.3]
    set simulated_p [expr {abs($pmos) / (0.1e-6 / 0.859)}]
    set simulated_n [expr {abs($nmos) / (0.1e-6 * 0.859)}]
    list [within $p $simulated_p 0.02] [within $n $simulated_n 0.02] [expr {abs($simulated_p - 1) > 0.03}] [expr {abs($simulated_n - 1) > 0.03}]
} -result {ok ok 1 1}

test engine-ratio-correction {a side whose copies carry less than drawn asks for a higher m} -body {
    set plain [lindex [window::ratio $toy_gains $toy_factors 1.8e-3] 0]
    set gains $toy_gains
    dict set gains b low k {lower 1.0 upper 0.95}
    lassign [window::ratio $gains $toy_factors 1.8e-3] m worst
    set at [window::sides $gains $toy_factors $m]
    set below [window::sides $gains $toy_factors [expr {$m - 0.001}]]
    list [expr {$m > $plain}] $worst [expr {[dict get $at b low upper] <= 1.8e-3}] [expr {[dict get $below b low upper] > 1.8e-3}]
} -result {1 {b low upper} 1 1}

test engine-copy-scaled {a copy below the least width grows in length instead} -body {
    list [copies::scaled {w 0.4 l 10} 0.8 0.3] [copies::scaled {w 0.3 l 10} 0.8 0.3] [copies::scaled {w 0.4 l 10} 1.25 0.3]
} -result {{w 0.32000000000000006 l 10} {w 0.3 l 12.5} {w 0.5 l 10}}

test engine-pole-limit {the widest unit for the pole holds it, and 2 % wider it would not} -body {
    set sizes $chosen
    set width [copies::widest_for_pole $sizes sg13_hv_pmos $conditions $currents 2e6 0.3]
    dict set sizes copy_pmos w $width
    set at [::tcl::mathfunc::min {*}[lmap condition $conditions {copies::pole $sizes sg13_hv_pmos $condition [dict get $currents [dict get $condition name] p copy]}]]
    dict set sizes copy_pmos w [expr {1.02 * $width}]
    set wider [::tcl::mathfunc::min {*}[lmap condition $conditions {copies::pole $sizes sg13_hv_pmos $condition [dict get $currents [dict get $condition name] p copy]}]]
    list [expr {$at >= 2e6}] [expr {$wider < 2e6}]
} -result {1 1}

# hand check: the pole of the chosen point's PMOS diode node at 27 C against
# gm / (2 pi C) with gm from the table's gm/ID and C from its Cgg/W, by hand
test engine-pole-hand {the diode-node pole against gm over 2 pi C} -body {
    set point [copies::unit_point $chosen sg13_hv_pmos $tt 0.1e-6]
    set gm [expr {[dict get $point gm/ID] * 0.1e-6}]
    set capacitance [expr {4.75 * 0.8 * [dict get $point Cgg/W] * 1e-15}]
    within [copies::pole $chosen sg13_hv_pmos $tt 0.1e-6] [expr {$gm / (2 * 3.14159265 * $capacitance)}] 1e-6
} -result ok

test engine-rest {each gate rests 0.15 V short of its output device's threshold} -body {
    set threshold [dict get [device::at sg13_hv_nmos tt 0.5 0 1.65 0.6] Vth]
    within [copies::rest_headroom $chosen sg13_hv_nmos $tt] [expr {$threshold - 0.15}] 1e-9
} -result ok

# sizes files

test engine-read-chosen {the reference point reads} -body {
    list [dict get $chosen m] [dict get $chosen half_n pair w] [dict get $chosen copy_nmos l]
} -result {0.8 28 10}

test engine-read-missing {a sizes file without a half names it} -body {
    set path [file join $work nohalf.tcl]
    set channel [open $path w]
    puts $channel "supply 3.3\nbias 2e-07\nm 0.8\nrectifier 0.75\nboost 1.2\noutput_length 0.5\nclamp_distance 0.15"
    puts $channel "reference_pmos {device sg13_hv_pmos w 2 l 4 nf 1}\nreference_nmos {device sg13_hv_nmos w 1 l 4 nf 1}"
    puts $channel "copy_pmos {device sg13_hv_pmos w 0.8 l 5 nf 1}\ncopy_nmos {device sg13_hv_nmos w 0.4 l 10 nf 1}"
    close $channel
    catch {engine::read_sizes $path} message
    set message
} -match glob -result {engine: */nohalf.tcl: missing key 'half_p'}

test engine-read-garbled {a sizes file with a width that is no number fails} -body {
    set channel [open [file join $root sizes chosen_point.tcl]]
    set text [string map {{w 0.8 l 5} {w 0.8x l 5}} [read $channel]]
    close $channel
    set path [file join $work garbled_sizes.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    catch {engine::read_sizes $path} message
    set message
} -match glob -result {engine: */garbled_sizes.tcl: copy_pmos w must be a positive number}

# report rows

test engine-row-limits {a figure just past its limit is predicted to fail, either bound} -body {
    list [dict get [report::row a tt 0.1 1.8001 mV max 1.8 x] pass] [dict get [report::row a tt 0.1 1.8 mV max 1.8 x] pass] \
        [dict get [report::row b tt 0.1 149.9 mV min 150 x] pass] [dict get [report::row b tt 0.1 150 mV min 150 x] pass]
} -result {0 1 0 1}

test engine-row-worst {the worst level of a figure does not depend on the order of rows} -body {
    set rows [list [report::row h tt 0.1 160 mV min 150 x] [report::row h tt 3.2 155 mV min 150 x] \
        [report::row s tt 0.1 1.2 mV max 1.8 x] [report::row s tt 3.2 1.5 mV max 1.8 x]]
    set forward [report::worst $rows h]
    set backward [report::worst [lreverse $rows] h]
    list [dict get $forward tt where] [dict get $backward tt where] \
        [dict get [report::worst $rows s] tt where] [dict get [report::worst [lreverse $rows] s] tt where]
} -result {3.2 3.2 3.2 3.2}

# the whole engine

set result [engine::size $spec]
set sizes [dict get $result sizes]

test engine-size-reproduces {given the chosen point's currents and lengths, the tails and bases come out at its widths} -body {
    set reference [dict get $result reference sizes]
    lmap key {{half_p tail} {half_p base} {half_n tail} {half_n base}} {
        expr {[dict get $sizes {*}$key w] == [dict get $reference {*}$key w] && [dict get $sizes {*}$key l] == [dict get $reference {*}$key l]}
    }
} -result {1 1 1 1}

test engine-size-rules {the report names the rule that moves each other device} -body {
    set text [report::text $result]
    list [regexp {PMOS-input load .*lowest gm/ID that leaves the pair 0.15 V at} $text] \
        [regexp {NMOS-input pair .*0.9 of the weak-inversion peak} $text] \
        [regexp {pmos copy unit .*sg13_hv_pmos 0.8 / 5 } $text] [regexp {\n  m +0.8 +0\.8\d+ +widest window} $text]
} -result {1 1 1 1}

test engine-size-headroom {the sized pairs keep their headroom at every condition} -body {
    set least 1.0
    dict for {condition classes} [dict get $result predictions gains] {
        set least [expr {min($least, [dict get $classes low p headroom], [dict get $classes high n headroom])}]
    }
    expr {$least >= 0.15 - 1e-4}
} -result 1

test engine-size-sides {the largest predicted side stays within the side share} -body {
    set largest 0.0
    dict for {condition classes} [dict get $result predictions sides] {
        dict for {class sides} $classes {
            set largest [expr {max($largest, [dict get $sides lower], [dict get $sides upper])}]
        }
    }
    expr {$largest <= 1.8e-3 + 1e-9}
} -result 1

test engine-size-fails-marked {a figure that misses its limit is printed as predicted to fail} -body {
    set text [report::text $result]
    list [regexp {closure_margin .* predicted to fail} $text] [regexp {predicted to fail: .*closure_margin} $text]
} -result {1 1}

test engine-size-file {the written sizes read back with every prediction} -body {
    set path [file join $work sizes.tcl]
    set channel [open $path w]
    puts -nonewline $channel [report::sizes_file $result "tests/engine.test"]
    close $channel
    set back [engine::read_sizes $path]
    list [expr {[dict get $back half_n load w] == [dict get $sizes half_n load w]}] [dict get $back m] \
        [expr {[llength [dict get $back predictions]] == [llength [report::rows $result]]}]
} -result [list 1 [dict get $sizes m] 1]

# the study's decks on the engine's own sizes (make engine_check in study/half_loop,
# the case ENGINE of run.py): the sizes that run drew, then its drain-source
# voltages (vds_p_mv at 0.1 V and vds_n_mv at 3.2 V), its device-window sides and
# its raw offsets of 40 samples at tt
set study_sizes {w1p 31.8 w1n 26.52 wlp 0.34 wln 2.64 w2p 2.39 w2n 6.52 wcp 0.3 wcn 0.3 mr 0.859}
set study_headroom {tt {330 183} ss_hot {231 152} ff_cold {381 205} sf_hot {150 195} fs_cold {456 158} ff_cold_rwcs {411 225}}
set study_sides {
    tt {low {0.701 0.776} high {0.912 0.0412}} ss_hot {low {0.824 0.882} high {1.52 0.105}}
    ff_cold {low {0.602 0.7} high {0.702 0.0514}} sf_hot {low {0.903 0.825} high {1.52 0.154}}
    fs_cold {low {0.603 0.717} high {0.689 0.05}} ff_cold_rwcs {low {0.607 0.715} high {0.744 0.121}}
}

test engine-study-sizes {the engine's sizes are those that make engine_check drew} -body {
    set drawn [list w1p [dict get $sizes half_p pair w] w1n [dict get $sizes half_n pair w] \
        wlp [dict get $sizes half_p load w] wln [dict get $sizes half_n load w] \
        w2p [dict get $sizes half_p second w] w2n [dict get $sizes half_n second w] \
        wcp [dict get $sizes copy_pmos w] wcn [dict get $sizes copy_nmos w] mr [dict get $sizes m]]
    lmap {key value} $drawn {expr {abs($value - [dict get $study_sizes $key]) < 1e-6 ? "ok" : "$key $value"}}
} -result {ok ok ok ok ok ok ok ok ok}

test engine-study-headroom {the engine's headroom against the decks on its sizes, to 10 mV} -body {
    set result_list {}
    dict for {condition pair} $study_headroom {
        lassign $pair p n
        set classes [dict get $result predictions gains $condition]
        foreach figure [list [dict get $classes low p headroom] [dict get $classes high n headroom]] study [list $p $n] {
            if {abs(1e3 * $figure - $study) > 10} {
                lappend result_list "$condition [format %.0f [expr {1e3 * $figure}]] against $study"
            }
        }
    }
    set result_list
} -result {}

test engine-study-raw {the raw offsets of the engine's sizes against the decks' 40 samples at tt} -body {
    list [within [dict get $result predictions raw tt p total] 1.58e-3 0.3] [within [dict get $result predictions raw tt n total] 1.5e-3 0.3]
} -result {ok ok}

foreach class {low high} {
    test engine-study-sides-$class "the predicted sides where a half works alone ($class) against the decks on the engine's sizes, within 30 %" -body {
        set misses {}
        dict for {condition entry} $study_sides {
            foreach side {lower upper} study [dict get $entry $class] {
                set figure [expr {1e3 * [dict get $result predictions sides $condition $class $side]}]
                if {[within $figure $study 0.3] ne "ok"} {
                    lappend misses "$condition $side [format %.3g $figure] against $study"
                }
            }
        }
        set misses
    } -result {}
}

test engine-garbled-table {a garbled device table stops the engine} -setup {
    set directory $tables::directory
    set copy [file join $work tables]
    file mkdir $copy
    foreach path [glob -directory $directory *.csv.gz] {
        file copy -force $path $copy
    }
    set channel [open [file join $copy sg13_hv_nmos_sf_hot.csv.gz] wb]
    puts -nonewline $channel [zlib gzip "# generated by nothing\nL,VSB\n1,2\n"]
    close $channel
    set tables::directory $copy
} -body {
    catch {engine::size $spec} message
    set message
} -cleanup {
    set tables::directory $directory
} -match glob -result {tables: */sg13_hv_nmos_sf_hot.csv.gz: line 2 is not the column header*}

test engine-missing-table {a missing device table stops the engine} -setup {
    set directory $tables::directory
    set copy [file join $work tables_missing]
    file mkdir $copy
    foreach path [glob -directory $directory *.csv.gz] {
        file copy -force $path $copy
    }
    file delete [file join $copy sg13_hv_pmos_fs_cold.csv.gz]
    set tables::directory $copy
} -body {
    catch {engine::size $spec} message
    set message
} -cleanup {
    set tables::directory $directory
} -match glob -result {tables: cannot read table */sg13_hv_pmos_fs_cold.csv.gz}

# the command

test engine-command-compact {aracbs size prints the compact specification's predictions and writes its sizes} -body {
    set output [file join $work compact]
    set code [catch {exec tclsh [file join $root bin aracbs] size [file join $root specs column_buffer_compact.tcl] --output $output} text]
    list $code [regexp {step 4: copies} $text] [regexp {predicted to fail:} $text] [file exists [file join $output sizes.tcl]] \
        [dict get [engine::read_sizes [file join $output sizes.tcl]] cell]
} -result {0 1 1 1 column_buffer_compact}

test engine-command-nokit {aracbs size refuses a specification for the kit nokit and writes nothing} -body {
    set channel [open [file join $root specs column_buffer.tcl]]
    set text [regsub -line {^kit .*$} [read $channel] {kit nokit}]
    close $channel
    set path [file join $work nokit.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set output [file join $work nokit]
    set code [catch {exec tclsh [file join $root bin aracbs] size $path --output $output} text]
    list $code [string match "*kit 'nokit' has no device tables here*" $text] [file exists $output]
} -result {1 1 0}

test engine-command-missing {aracbs size on a missing specification fails} -body {
    set code [catch {exec tclsh [file join $root bin aracbs] size [file join $work none.tcl] --output [file join $work none]} text]
    list $code [string match "*cannot read*none.tcl*" $text]
} -result {1 1}

test engine-command-usage {aracbs size with a stray argument prints its usage} -body {
    set code [catch {exec tclsh [file join $root bin aracbs] size a b c} text]
    list $code [string match "usage: aracbs size*" $text]
} -result {1 1}

cleanupTests
