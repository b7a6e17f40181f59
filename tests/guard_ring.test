package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build tests guard_ring]
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
} else {
    set python python3
    puts "guard_ring.test: PYTHON_EXE is not set, so python3 is used and must provide the klayout module"
}

file mkdir $folder
set made [catch {exec $python [file join $root tests cases guard_ring make_cases.py] $folder} cases]

proc gds {name} {
    return [file join $::folder $name.gds]
}

proc check {args} {
    set code 0
    if {[catch {exec $::python [file join $::root checks guard_ring.py] {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return "$code\n$output"
}

proc expected {name key} {
    if {$::made || ![dict exists $::cases $name $key]} {
        return ""
    }
    return [dict get $::cases $name $key]
}

proc verdict {name} {
    return "guard_ring: PASS $name: [expected $name gates] gates, [expected $name rings] rings"
}

proc failures {output} {
    return [llength [lsearch -all [split $output \n] "guard_ring: FAIL *"]]
}

test guard_ring-cases {the test layouts are written} -body {
    if {$made} {
        return $cases
    }
    return written
} -result written

# passing layouts
foreach name {nmos_ptap pmos_ntap two_groups gap_allowed nested ptap_inside_ntap ntap_inside_ptap} {
    test guard_ring-pass-$name "$name passes" -body {
        check [gds $name]
    } -result "0\n[verdict $name]"
}

test guard_ring-groups {every ring is listed with its gates} -body {
    set output [check --groups [gds nested]]
    list [llength [lsearch -all [split $output \n] "guard_ring: GROUP nested: ptap ring around * encloses * NMOS gates"]] \
        [lindex [split $output \n] end]
} -result [list [expected nested rings] [verdict nested]]

# broken or missing rings
foreach {name why} {
    gap_over "a gap one database unit over the allowed gap"
    corner_touch "diffusion meeting only at corners"
    implant_slot "a slot in the pSD"
    pwell_block "a PWell block over the ring"
    diode_mark "a diode marker over the ring"
    nmos_bare "no ring at all"
} {
    test guard_ring-open-$name "$why leaves no closed ptap ring" -body {
        set output [check [gds $name]]
        list [string match "1\n*FAIL $name: NMOS gate at [expected $name at] um has no closed ptap ring*" $output] \
            [failures $output]
    } -result [list 1 [expected $name fails]]
}

test guard_ring-uncontacted {a ring of bare diffusion with no contact fails} -body {
    check [gds ring_uncontacted]
} -match glob -result "1\n*FAIL ring_uncontacted: ptap ring around * um has no contact under Metal1"

test guard_ring-nmos-ntap {an NMOS in an ntap ring names the wrong ring} -body {
    check [gds nmos_ntap]
} -match glob -result "1\n*FAIL nmos_ntap: NMOS gate at [expected nmos_ntap at] um has an ntap ring but needs ptap*"

test guard_ring-pmos-ptap {a PMOS in a ptap ring names the wrong ring} -body {
    check [gds pmos_ptap]
} -match glob -result "1\n*FAIL pmos_ptap: PMOS gate at [expected pmos_ptap at] um has a ptap ring but needs ntap*"

test guard_ring-nwell-edge {a gate partly in NWell fails} -body {
    set output [check [gds nwell_edge]]
    list [string match "1\n*FAIL nwell_edge: gate at [expected nwell_edge at] um lies partly in NWell*" $output] \
        [failures $output]
} -result [list 1 [expected nwell_edge fails]]

test guard_ring-one-ringed {only the gates of the device without a ring are named} -body {
    set output [check [gds one_ringed]]
    list [string match "1\n*FAIL one_ringed: NMOS gate at [expected one_ringed at] um has no closed ptap ring*" $output] \
        [failures $output]
} -result [list 1 [expected one_ringed fails]]

# unusable input
test guard_ring-empty {a GDS without shapes fails} -body {
    check [gds empty_gds]
} -match glob -result "1\nguard_ring: FAIL empty_gds: no MOS gate * in *empty_gds.gds"

test guard_ring-resistor {GatPoly over Activ under a resistor marker is no gate} -body {
    check [gds resistor_mark]
} -match glob -result "1\nguard_ring: FAIL resistor_mark: no MOS gate * in *resistor_mark.gds"

test guard_ring-no-top {a GDS without cells fails} -body {
    check [gds no_top]
} -match glob -result "1\nguard_ring: FAIL no_top: file * has no top cell"

test guard_ring-two-tops {a GDS with two top cells fails} -body {
    check [gds two_tops]
} -match glob -result "1\nguard_ring: FAIL two_tops: file * has several top cells (spare, two_tops)"

test guard_ring-garbled {a text file fails} -body {
    check [gds garbled]
} -match glob -result "1\nguard_ring: FAIL garbled: file * is not a GDS stream"

test guard_ring-truncated {a truncated GDS fails} -body {
    check [gds truncated]
} -match glob -result "1\nguard_ring: FAIL truncated: file * cannot be read as GDS *"

test guard_ring-zero-bytes {an empty file fails} -body {
    check [gds zero_bytes]
} -match glob -result "1\nguard_ring: FAIL zero_bytes: file * is empty"

test guard_ring-missing {a missing file fails} -body {
    check [gds missing]
} -match glob -result "1\nguard_ring: FAIL missing: file * not found"

# several files and usage
test guard_ring-fail-pass {a failing first file fails the run} -body {
    check [gds nmos_bare] [gds nmos_ptap]
} -match glob -result "1\n*FAIL nmos_bare: *\n[verdict nmos_ptap]"

test guard_ring-pass-fail {a failing second file fails the run} -body {
    check [gds nmos_ptap] [gds nmos_bare]
} -match glob -result "1\n[verdict nmos_ptap]\n*FAIL nmos_bare: *"

test guard_ring-pass-pass {two passing files pass} -body {
    check [gds nmos_ptap] [gds pmos_ntap]
} -result "0\n[verdict nmos_ptap]\n[verdict pmos_ntap]"

test guard_ring-usage {no file is bad usage} -body {
    check
} -match glob -result "2\nusage: *"

test guard_ring-option {an unknown option is bad usage} -body {
    check --gap [gds nmos_ptap]
} -match glob -result "2\nusage: *"

cleanupTests
