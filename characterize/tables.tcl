set here [file dirname [file normalize [info script]]]
source [file join $here sweep.tcl]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh characterize/tables.tcl DEVICE CORNER OUTPUT.csv.gz ?RUN_FOLDER?"
    exit 2
}
lassign $argv device corner output folder
if {$folder eq ""} {
    set folder [file join [file dirname $here] build characterize ${device}_$corner]
}
if {[catch {
    tables::check_device $device
    tables::check_corner $corner
    if {![info exists ::env(PDK_ROOT)]} {
        sweep::fail "PDK_ROOT is not set"
    }
    sweep::write_table $device $corner $output $folder
} message]} {
    puts stderr $message
    exit 1
}
