package require json

namespace eval spec {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable kits {ihp-sg13g2}
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0 k 1e3 M 1e6 G 1e9}
    variable units {V voltage A current Ohm resistance F capacitance s time Hz frequency m length}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # key, kind and, for a dictionary, its own keys
    variable schema {
        cell name
        kit name
        supply voltage
        levels {list voltage}
        load {dict {sections count resistance resistance capacitance capacitance}}
        line_time time
        chop {dict {lines count edge time}}
        bias current
        crossing frequency
        design_cases cases
        error_budget {dict {side voltage mismatch voltage chop voltage settling voltage rc voltage}}
        structure {dict {
            reference_pmos {dict {width length length length}}
            reference_nmos {dict {width length length length}}
            half_p {dict {pair_length length fingers count tail ratio load_length length
                second_length length base ratio}}
            half_n {dict {pair_length length fingers count tail ratio load_length length
                second_length length base ratio}}
            copy_pmos_length length
            copy_nmos_length length
            rectifier ratio
            boost ratio
            output_length length
            clamp_distance voltage
        }}
    }
}

proc spec::fail {message} {
    return -code error -errorcode {ARACBS SPEC} "spec: $message"
}

# a value with its unit, such as 0.2 uA or 10pF, in SI units
proc spec::quantity {key text dimension} {
    variable prefixes
    variable units
    variable number
    set text [string trim $text]
    if {![regexp "^($number)\\s*(\\S+)\$" $text - value unit]} {
        fail "$key: '$text' is not a number with a unit"
    }
    set found {}
    foreach {symbol kind} $units {
        foreach {prefix factor} $prefixes {
            if {$unit eq "$prefix$symbol"} {
                set found [list $kind $factor]
            }
        }
    }
    if {$found eq ""} {
        fail "$key: unknown unit '$unit'"
    }
    lassign $found kind factor
    if {$kind ne $dimension} {
        fail "$key: '$text' is a $kind, where a $dimension belongs"
    }
    set result [expr {$value * $factor}]
    if {$result <= 0} {
        fail "$key: '$text' must be above zero"
    }
    return $result
}

proc spec::check {key kind value} {
    variable units
    switch -glob -- $kind {
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_.-]*$} $value]} {
                fail "$key: '$value' is not a name"
            }
            return $value
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                fail "$key: '$value' is not a whole number of at least 1"
            }
            return $value
        }
        ratio {
            variable number
            if {![regexp "^$number\$" $value] || $value <= 0} {
                fail "$key: '$value' is not a positive number"
            }
            return [expr {double($value)}]
        }
        {list *} {
            if {[catch {llength $value} count] || $count == 0} {
                fail "$key: '$value' is not a list of values"
            }
            set result {}
            foreach item $value {
                lappend result [check $key [lindex $kind 1] $item]
            }
            return $result
        }
        {dict *} {
            if {[catch {dict size $value}] || [llength $value] % 2} {
                fail "$key: '$value' is not a dictionary"
            }
            set keys [lindex $kind 1]
            set result [dict create]
            dict for {name item} $value {
                if {![dict exists $keys $name]} {
                    fail "$key: unknown key '$name'"
                }
            }
            dict for {name item} $keys {
                if {![dict exists $value $name]} {
                    fail "$key: missing key '$name'"
                }
                dict set result $name [check "$key $name" $item [dict get $value $name]]
            }
            return $result
        }
        cases {
            if {[catch {dict size $value}] || [llength $value] % 2} {
                fail "$key: '$value' is not a dictionary of cases"
            }
            set result [dict create]
            dict for {name case} $value {
                check "$key" name $name
                set entry [check "$key $name" {dict {process name temp number res name}} $case]
                dict set result $name $entry
            }
            return $result
        }
        number {
            variable number
            if {![regexp "^$number\$" $value]} {
                fail "$key: '$value' is not a number"
            }
            return [expr {double($value)}]
        }
        default {
            if {$kind ni [dict values $units]} {
                fail "$key: the reader has no kind '$kind'"
            }
            return [quantity $key $value $kind]
        }
    }
}

# every command of the file is a key and its value, recorded by a safe interpreter
proc spec::record {store key args} {
    upvar #0 $store seen
    if {[llength $args] != 1} {
        fail "key '$key' takes one value, not [llength $args]"
    }
    if {[dict exists $seen $key]} {
        fail "key '$key' is given twice"
    }
    dict set seen $key [lindex $args 0]
    return
}

proc spec::parse {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set store [namespace current]::seen
    set $store [dict create]
    set safe [interp create -safe]
    foreach command [interp eval $safe {info commands}] {
        if {$command ni {rename}} {
            interp eval $safe [list rename $command {}]
        }
    }
    interp eval $safe {rename rename {}}
    interp alias $safe unknown {} [namespace current]::record $store
    set failed [catch {interp eval $safe $text} message]
    interp delete $safe
    if {$failed} {
        regsub {^spec: } $message {} message
        fail "$path: $message"
    }
    return [set $store]
}

proc spec::read_file {path} {
    variable schema
    variable kits
    set raw [parse $path]
    dict for {key value} $raw {
        if {![dict exists $schema $key]} {
            fail "$path: unknown key '$key'"
        }
    }
    set result [dict create path $path]
    dict for {key kind} $schema {
        if {![dict exists $raw $key]} {
            fail "$path: missing key '$key'"
        }
        if {[catch {check $key $kind [dict get $raw $key]} value]} {
            regsub {^spec: } $value {} value
            fail "$path: $value"
        }
        dict set result $key $value
    }
    if {[dict get $result kit] ni $kits} {
        fail "$path: kit '[dict get $result kit]' has no device tables here (known: [join $kits {, }])"
    }
    set levels [dict get $result levels]
    if {[lsort -real $levels] ne $levels || [llength [lsort -unique -real $levels]] != [llength $levels]} {
        fail "$path: levels must rise"
    }
    if {[lindex $levels end] >= [dict get $result supply]} {
        fail "$path: levels must lie below the supply"
    }
    return $result
}

# the limits table through python3's tomllib, so that every limit has one copy
proc spec::limits {path} {
    variable root
    if {![file readable $path] || [file isdirectory $path]} {
        fail "cannot read limits $path"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as source:
    table = tomllib.load(source)
print(json.dumps(table))}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        set last [lindex [split [string trim $text] \n] end]
        fail "limits $path: not readable as TOML ($last)"
    }
    if {[catch {json::json2dict $text} table]} {
        fail "limits $path: python3 wrote no JSON"
    }
    foreach key {kit corner spec} {
        if {![dict exists $table $key]} {
            fail "limits $path: missing key '$key'"
        }
    }
    set corners {}
    foreach corner [dict get $table corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "limits $path: a corner has no '$key'"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                fail "limits $path: corner [dict get $corner name] has '[dict get $corner $key]' as $key"
            }
        }
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
        lappend corners [dict get $corner name] [dict create process [dict get $corner process] \
            temp [dict get $corner temp] vdd [dict get $corner vdd] res $res]
    }
    set rows [dict create]
    foreach row [dict get $table spec] {
        foreach key {name figure unit} {
            if {![dict exists $row $key]} {
                fail "limits $path: a row has no '$key'"
            }
        }
        set name [dict get $row name]
        set bounds 0
        foreach key {max min} {
            if {[dict exists $row $key]} {
                if {![string is double -strict [dict get $row $key]]} {
                    fail "limits $path: row $name has '[dict get $row $key]' as $key"
                }
                incr bounds
            }
        }
        if {$bounds != 1} {
            fail "limits $path: row $name must have one of max and min"
        }
        dict set rows $name $row
    }
    return [dict create path $path kit [dict get $table kit] corners $corners rows $rows]
}

proc spec::limit {limits row} {
    if {![dict exists $limits rows $row]} {
        fail "limits [dict get $limits path]: no row '$row'"
    }
    set entry [dict get $limits rows $row]
    foreach key {max min} {
        if {[dict exists $entry $key]} {
            return [list $key [dict get $entry $key] [dict get $entry unit]]
        }
    }
}

# both files, checked against each other
proc spec::load {path {limits_path {}}} {
    variable root
    set spec [read_file $path]
    set cell [dict get $spec cell]
    if {$limits_path eq ""} {
        set limits_path [file join $root signoff $cell.limits.toml]
    }
    set limits [limits $limits_path]
    if {[dict get $limits kit] ne [dict get $spec kit]} {
        fail "$path: kit '[dict get $spec kit]' differs from '[dict get $limits kit]' in $limits_path"
    }
    dict for {name corner} [dict get $limits corners] {
        if {abs([dict get $corner vdd] - [dict get $spec supply]) > 1e-9} {
            fail "$path: supply [dict get $spec supply] V differs from the $name corner's [dict get $corner vdd] V in $limits_path"
        }
    }
    dict set spec limits $limits
    return $spec
}
