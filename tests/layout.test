package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests layout]
file delete -force $work
file mkdir $work
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc draw {cell sizes gds} {
    set env [list CELL=$cell SIZES=$sizes GDS=$gds PDK=ihp-sg13g2]
    set code [catch {exec env {*}$env magic -dnull -noconsole -rcfile $::magicrc \
        [file join $::root layout pair.tcl] </dev/null 2>@1} output]
    return [list $code [lindex [regexp -inline -line {^layout: .*$} $output] 0]]
}

proc box_of {gds} {
    exec $::python -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(f"{box.width():.3f} {box.height():.3f}")
} $gds
}

set first_cut [file join $root sizes first_cut.tcl]

test layout-repeat {two builds of pair_n give the same geometry} -body {
    draw pair_n $first_cut [file join $work one pair_n.gds]
    draw pair_n $first_cut [file join $work two pair_n.gds]
    exec $python -c {
import sys, klayout.db as db
a, b = db.Layout(), db.Layout()
a.read(sys.argv[1]); b.read(sys.argv[2])
print("same" if db.LayoutDiff().compare(a, b, db.LayoutDiff.SmartCellMapping) else "different")
} [file join $work one pair_n.gds] [file join $work two pair_n.gds]
} -result same

test layout-width {both pair cells fit the 60 um column pitch} -body {
    draw pair_p $first_cut [file join $work one pair_p.gds]
    lmap cell {pair_p pair_n} {
        expr {[lindex [box_of [file join $work one $cell.gds]] 0] <= 60.0}
    }
} -result {1 1}

test layout-unknown-cell {an unknown cell fails and is named} -body {
    draw pair_x $first_cut [file join $work bad.gds]
} -result [list 1 "layout: $first_cut has no cell 'pair_x'"]

test layout-missing-sizes {a missing sizes file fails and is named} -body {
    draw pair_n [file join $work absent.tcl] [file join $work bad.gds]
} -result [list 1 "layout: sizes: cannot read [file join $work absent.tcl]"]

test layout-garbled-sizes {a garbled sizes file fails} -body {
    set path [file join $work garbled.tcl]
    set channel [open $path w]
    puts $channel "pair_n \{ device"
    close $channel
    draw pair_n $path [file join $work bad.gds]
} -result [list 1 "layout: sizes: [file join $work garbled.tcl] is not a Tcl dictionary"]

test layout-no-output-on-error {a failed build writes no layout} -body {
    file exists [file join $work bad.gds]
} -result 0

cleanupTests
