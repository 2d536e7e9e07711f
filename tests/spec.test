package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common spec} {
    source [file join $root lib pausense $library.tcl]
}
set default [file join $root spec read_path.tcl]
set scratch [makeDirectory spec_cases]

# the default specification with one entry replaced, removed or added
proc variant {name edit} {
    global default scratch
    set channel [open $default]
    set text [read $channel]
    close $channel
    set text [apply [list text $edit] $text]
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc entry {text entry value} {
    set count [regsub -line "^$entry .*\$" $text "$entry $value" text]
    if {$count != 1} {
        error "no line for $entry"
    }
    return $text
}

proc with {entry value} {
    set name [string map {" " _ . p - m} "$entry$value"]
    return [spec::load [variant $name "entry \$text $entry [list $value]"]]
}

# the message of a variant's error, with the file and line of its entry in front
proc located {entry value message} {
    global scratch default
    set name [string map {" " _ . p - m} "$entry$value"]
    set channel [open $default]
    set lines [split [read $channel] \n]
    close $channel
    set line [expr {[lsearch -regexp $lines "^$entry "] + 1}]
    return "[file join $scratch $name.tcl] line $line: $message"
}

test spec-1.1 {the default specification} -body {
    set spec [spec::load $default]
    list [llength [dict get $spec levels]] [dict get $spec supply] [dict get $spec budget_uw] \
        [dict get $spec vbl] [dict get $spec rbl] [dict get $spec corners] [dict get $spec trim]
} -result {16 1.2 40.0 0.3 10000.0 {typical slow fast} 0.05}

test spec-1.2 {corner supplies} -body {
    set spec [spec::load $default]
    list [spec::corner $spec typical] [spec::corner $spec slow] [spec::corner $spec fast]
} -result {{process tt vdd 1.2} {process ss vdd 1.14} {process ff vdd 1.26}}

# limits, just inside and just past
foreach {number entry good bad message} {
    1 supply 0.5 0.49 "spec entry supply is 0.49 V, outside 0.5 to 3.6 V"
    2 supply 3.6 3.61 "spec entry supply is 3.61 V, outside 0.5 to 3.6 V"
    3 budget 0.001 0 "spec entry budget is 0.0 uW, not positive"
    4 levels {5000 6000} 5000 "spec entry levels holds 1 level, fewer than two"
    5 termination {0.3 0.001} {0.3 0} "spec entry termination has rbl 0.0 ohm, not positive"
    6 termination {0.3 10000} {0.3 -1} "spec entry termination has rbl -1.0 ohm, not positive"
    7 termination {1.199 10000} {1.2 10000} "spec entry termination has vbl 1.2 V, not between 0 and the supply of 1.2 V"
    8 termination {0.001 10000} {0 10000} "spec entry termination has vbl 0.0 V, not between 0 and the supply of 1.2 V"
    9 levels {5000 6000 7000} {5000 7000 6000} "spec entry levels is not positive and increasing at 6000.0"
    10 levels {100 200} {0 5000} "spec entry levels is not positive and increasing at 0.0"
    11 levels {5000 6000} {5000 5000} "spec entry levels is not positive and increasing at 5000.0"
    12 corners typical {} "spec entry corners names no corner"
    13 corners {slow fast} {slow nokit} "spec entry corners names nokit, which is not one of typical, slow, fast"
    14 spacing 0.001 0 "spec entry spacing is 0.0 sigma, not positive"
    15 area 1 0 "spec entry area is 0.0 um2, not positive"
    16 trim 0 -0.01 "spec entry trim is -0.01 V, outside 0 to half the supply"
    17 temperatures 150 151 "spec entry temperatures holds 151.0 C, outside -55 to 150 C"
    18 supply 1.2 12 "spec entry supply is 12.0 V, outside 0.5 to 3.6 V"
    19 supply 1.2 0 "spec entry supply is 0.0 V, outside 0.5 to 3.6 V"
    21 levels {100 200} {99.9 200} "spec entry levels holds 99.9 ohm, outside 100 ohm to 10 Mohm (levels are plain numbers in ohm)"
    22 levels {5000 1e7} {5000 10000001} "spec entry levels holds 1e+07 ohm, outside 100 ohm to 10 Mohm (levels are plain numbers in ohm)"
} {
    test spec-2.$number.good "$entry at $good is accepted" -body {
        dict size [with $entry $good]
    } -result 10
    test spec-2.$number.bad "$entry at $bad is rejected, naming the file and line" -body {
        with $entry $bad
    } -returnCodes error -result [located $entry $bad $message]
}

test spec-2.20 {vbl above the supply} -body {
    with termination {1.3 10000}
} -returnCodes error -result [located termination {1.3 10000} {spec entry termination has vbl 1.3 V, not between 0 and the supply of 1.2 V}]

# malformed, missing, unknown and repeated entries
test spec-3.1 {a missing entry names the file} -body {
    spec::load [variant no_budget {regsub -line {^budget .*$} $text {}}]
} -returnCodes error -result "[file join $scratch no_budget.tcl]: spec entry budget is missing"

test spec-3.2 {an unknown entry} -body {
    spec::load [variant unknown {append text "ripple 0.01\n"}]
} -returnCodes error -result "[file join $scratch unknown.tcl] line 20: spec entry ripple is unknown"

test spec-3.3 {an entry given twice} -body {
    spec::load [variant twice {append text "supply 1.2\n"}]
} -returnCodes error -result "[file join $scratch twice.tcl] line 20: spec entry supply is given twice"

test spec-3.4 {a value that is not a number} -body {
    with budget forty
} -returnCodes error -result [located budget forty {spec entry budget: 'forty' is not a number}]

test spec-3.5 {infinity is not a number} -body {
    with supply Inf
} -returnCodes error -result [located supply Inf {spec entry supply: 'Inf' is not a number}]

test spec-3.6 {a termination of one value} -body {
    with termination 0.3
} -returnCodes error -result [located termination 0.3 {spec entry termination takes 2 values, not 1}]

test spec-3.7 {Tcl commands are not entries} -body {
    spec::load [variant command {append text "set supply 3\n"}]
} -returnCodes error -result "[file join $scratch command.tcl] line 20: spec entry set is unknown"

test spec-3.8 {a missing file} -body {
    spec::load [file join $scratch no_such.tcl]
} -returnCodes error -match glob -result {cannot read the specification *}

test spec-3.9 {an unbalanced brace} -body {
    spec::load [variant garbled {append text "levels \{5000\n"}]
} -returnCodes error -match glob -result "[file join $scratch garbled.tcl] line 20 holds '\{', but a specification holds plain numbers*"

test spec-3.10 {an unknown corner name} -body {
    spec::corner [spec::load $default] nokit
} -returnCodes error -result {corner nokit is not in the specification}

# inputs of tests/cases/spec: each names its file, its line and says that values are plain numbers
set cases [file join $root tests cases spec]
set plain "but a specification holds plain numbers, one entry a line (levels in ohm, supply in V, budget in uW)"

test spec-3.11 {levels typed in kOhm} -body {
    spec::load [file join $cases levels_kohm.tcl]
} -returnCodes error -match glob -result "[file join $cases levels_kohm.tcl] line * spec entry levels holds 5 ohm, outside 100 ohm to 10 Mohm (levels are plain numbers in ohm)"

test spec-3.12 {an unclosed brace} -body {
    spec::load [file join $cases unclosed_brace.tcl]
} -returnCodes error -result "[file join $cases unclosed_brace.tcl] line 4 holds '\{', $plain"

test spec-3.13 {a specification that is a folder} -body {
    spec::load [file join $cases folder.tcl]
} -returnCodes error -result "the specification [file join $cases folder.tcl] is a folder, not a file of entries with plain numbers"

test spec-3.14 {a variable in place of a number} -body {
    spec::load [file join $cases variable.tcl]
} -returnCodes error -result "[file join $cases variable.tcl] line 4 holds '\$', $plain"

test spec-3.15 {a command in place of a number} -body {
    spec::load [file join $cases command.tcl]
} -returnCodes error -result "[file join $cases command.tcl] line 4 holds '\[', $plain"

test spec-3.16 {a comment after the values} -body {
    spec::load [variant trailing {entry $text supply "1.2 # V"}]
} -returnCodes error -result "[file join $scratch trailing.tcl] line 7 holds '#', $plain"

test spec-3.17 {the example of the README} -body {
    set spec [spec::load [file join $cases example.tcl]]
    list [llength [dict get $spec levels]] [dict get $spec corners] [dict get $spec temperatures]
} -result {8 typical 27.0}

test spec-3.18 {an empty file misses every entry} -body {
    spec::load [makeFile "" empty.tcl]
} -returnCodes error -match glob -result {*empty.tcl: spec entry levels is missing}

# numbers as written: leading zeros are decimal, and hexadecimal is no number
test spec-5.1 {a budget of 040 is 40 uW, not octal 32} -body {
    dict get [with budget 040] budget_uw
} -result 40.0

test spec-5.2 {a level of 06000 is 6000 ohm, not octal 3072} -body {
    lrange [dict get [with levels {05000 06000 07000}] levels] 0 end
} -result {5000.0 6000.0 7000.0}

test spec-5.3 {a supply of 01.2 V and a temperature of 085 C read as written} -body {
    set spec [spec::load [variant leading {entry [entry $text supply 01.2] temperatures {000 027 085}}]]
    list [dict get $spec supply] [dict get $spec temperatures]
} -result {1.2 {0.0 27.0 85.0}}

test spec-5.4 {a hexadecimal budget is refused} -body {
    with budget 0x28
} -returnCodes error -result [located budget 0x28 {spec entry budget: '0x28' is not a number}]

test spec-5.5 {a level of 09000, which Tcl refuses as octal, reads as 9000 ohm} -body {
    lindex [dict get [with levels {05000 09000}] levels] end
} -result 9000.0

# every command stops on a bad specification before it writes anything
proc outputs {} {
    global root
    set result {}
    foreach path {model/params.tcl design/sizing.tcl design/replica.tcl doc/sizing.md doc/trends.md doc/strobe.md} {
        set file [file join $root $path]
        lappend result [expr {[file exists $file] ? [file mtime $file] : "none"}]
    }
    return $result
}

foreach {number command} {1 fit 2 size 3 trends 4 strobe} {
    test spec-4.$number "pausense $command stops on a single level and writes nothing" -body {
        set before [outputs]
        set bad [variant single_level {entry $text levels 5000}]
        set status [catch {exec [info nameofexecutable] [file join $root bin pausense] $command $bad 2>@1} output]
        list $status [string match "*spec entry levels holds 1 level, fewer than two*" $output] \
            [expr {[outputs] eq $before}]
    } -result {1 1 1}
}

cleanupTests
