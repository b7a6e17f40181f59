package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root study half_loop]

test half_loop-figures {the study's figure readers, loop probe, corner handling and mismatch statistics, raw offset, hand estimates and split output stage pass their own tests} -body {
    set code [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 PYTHONDONTWRITEBYTECODE=1 \
        python3 -m unittest test_figures test_probe test_run test_mismatch test_plot test_two_stage test_hand2 test_split test_deadzone_reference test_hand_split </dev/null 2>@1} output]
    list $code [regexp -line {^OK$} $output]
} -setup {
    cd $study
} -cleanup {
    cd $root
} -result {0 1}

cleanupTests
