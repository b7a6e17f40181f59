set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set misses [dict create]
set listed [file join $here misses.txt]
if {[file exists $listed]} {
    set channel [open $listed]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

set passed 0
set failed 0
set missed {}
set broken {}
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
foreach file $files {
    set name [file tail $file]
    catch {exec tclsh $file 2>@1} output
    set counts [regexp -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$counts eq ""} {
        puts "$name: no tcltest summary; output follows"
        puts $output
        incr failed
        lappend broken $name
        continue
    }
    lassign $counts - total pass skip fail
    if {$skip > 0} {
        puts "$name: $skip skipped, which counts as failed"
        incr failed $skip
        lappend broken $name
    }
    incr passed $pass
    set unlisted 0
    foreach {whole test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {[dict exists $misses $test]} {
            lappend missed $test
        } else {
            incr unlisted
            lappend broken $test
        }
    }
    if {$unlisted} {
        puts $output
    }
    incr failed $unlisted
    puts "$name: $total run, $pass passed, $fail failed"
}

dict for {test reason} $misses {
    if {$test ni $missed} {
        puts "listed miss $test did not fail; take it off tests/misses.txt"
        incr failed
    } else {
        puts "listed miss $test: $reason"
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
