package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root characterize accuracy.tcl]
set work [file join $root build tests accuracy]
file delete -force $work
file mkdir $work

test accuracy-worst {the worst error is the largest, in either order} -body {
    list [accuracy::worst {0.01 0.03 0.02}] [accuracy::worst {0.03 0.01 0.02}] [accuracy::worst {0.02 0.01 0.03}]
} -result {0.03 0.03 0.03}

test accuracy-median {the median of an odd and an even count, in either order} -body {
    list [accuracy::median {0.3 0.1 0.2}] [accuracy::median {0.1 0.2 0.3}] [accuracy::median {0.4 0.1 0.3 0.2}]
} -result {0.2 0.2 0.25}

test accuracy-empty {no errors to judge is an error, never a zero} -body {
    list [catch {accuracy::worst {}} a] $a [catch {accuracy::median {}} b] $b
} -result {1 {no values to take the worst of} 1 {no values to take a median of}}

test accuracy-relative {the relative error of a value above and below its reference} -body {
    list [format %.3f [accuracy::relative 1.05 1.0]] [format %.3f [accuracy::relative 0.95 1.0]] \
        [format %.3f [accuracy::relative 2.0 1.0]]
} -result {0.050 0.050 1.000}

test accuracy-midpoints {midpoints are geometric along L and arithmetic elsewhere} -body {
    list [accuracy::midpoints {1 4 16} 1] [accuracy::midpoints {0 0.7 1.4} 0]
} -result {{2 8} {0.35 1.05}}

test accuracy-on-grid {a point is on the grid within a nanovolt} -body {
    list [accuracy::on_grid 0.7000000001 {0 0.7}] [accuracy::on_grid 0.71 {0 0.7}]
} -result {1 0}

test accuracy-pair-nmos {the nmos pair bias carries its current with its source at the input less VGS} -body {
    lassign [accuracy::pair_bias sg13_hv_nmos tt 2 0.3e-6 28 0.3 3.2] vgs vsb gmid
    list [expr {abs([tables::lookup sg13_hv_nmos tt ID/W 2 $vsb 0.3 vgs $vgs] * 28 / 0.3e-6 - 1) < 1e-4}] \
        [expr {abs($vgs + $vsb - 3.2) < 1e-9}]
} -result {1 1}

test accuracy-pair-pmos {the pmos pair bias has its source above the input by VSG} -body {
    lassign [accuracy::pair_bias sg13_hv_pmos tt 1 0.3e-6 24 0.6 0.1] vgs vsb gmid
    list [expr {abs([tables::lookup sg13_hv_pmos tt ID/W 1 $vsb 0.6 vgs $vgs] * 24 / 0.3e-6 - 1) < 1e-4}] \
        [expr {abs(3.3 - $vsb - $vgs - 0.1) < 1e-9}]
} -result {1 1}

test accuracy-pair-unreached {a current that no gate voltage carries fails} -body {
    list [catch {accuracy::pair_bias sg13_hv_nmos tt 2 1e-3 28 0.3 3.2} message] $message
} -result {1 {no gate voltage between 0.7 and 1.8 V carries 0.001 A in sg13_hv_nmos at tt}}

test accuracy-report {the report made anew from the kit equals the committed one} -body {
    exec tclsh [file join $root characterize accuracy.tcl] [file join $work table_accuracy.md] >/dev/null 2>@1
    set channel [open [file join $work table_accuracy.md]]
    set built [read $channel]
    close $channel
    set channel [open [file join $root doc table_accuracy.md]]
    set committed [read $channel]
    close $channel
    expr {$built eq $committed}
} -result 1

cleanupTests
