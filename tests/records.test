package require tcltest
namespace import ::tcltest::*

# records of the attempts on unmet stretch rows: the check on made-up pending lists, and
# every stretch row of the project's own signoff/pending
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
source [file join $root lib pausense common.tcl]
source [file join $root lib pausense records.tcl]
set cases [file join $root tests cases records]

proc pending {text} {
    set path [makeFile $text pending]
    return $path
}

test records-1.1 {three records that exist and differ hold, and other rows are not read} -body {
    records::check $cases [file join $cases pending]
} -result {example {} two {names 2 records, not 3}}

test records-1.2 {a row with two records fails} -body {
    records::judge $cases two "records doc/attempts/two/attempt-1.md and doc/attempts/two/attempt-2.md"
} -result {names 2 records, not 3}

test records-1.3 {a record named twice counts once} -body {
    records::judge $cases example "doc/attempts/example/attempt-1.md, doc/attempts/example/attempt-1.md and doc/attempts/example/attempt-2.md"
} -result {names 2 records, not 3}

test records-1.4 {a record that does not exist fails} -body {
    records::judge $cases example "doc/attempts/example/attempt-1.md, doc/attempts/example/attempt-2.md and doc/attempts/example/attempt-9.md"
} -result {names doc/attempts/example/attempt-9.md, which does not exist}

test records-1.5 {two records of the same text fail, in either order} -body {
    list [records::judge $cases twin "doc/attempts/twin/attempt-1.md, doc/attempts/twin/attempt-2.md, doc/attempts/twin/attempt-3.md"] \
        [records::judge $cases twin "doc/attempts/twin/attempt-3.md, doc/attempts/twin/attempt-2.md, doc/attempts/twin/attempt-1.md"]
} -result {{names doc/attempts/twin/attempt-2.md and doc/attempts/twin/attempt-1.md, which are the same} {names doc/attempts/twin/attempt-1.md and doc/attempts/twin/attempt-2.md, which are the same}}

test records-1.6 {an empty record fails} -body {
    records::judge $cases example "doc/attempts/example/attempt-1.md, doc/attempts/example/attempt-2.md and doc/attempts/example/attempt-4.md"
} -result {names doc/attempts/example/attempt-4.md, which is empty}

test records-1.7 {records of another row do not count} -body {
    records::judge $cases two "doc/attempts/example/attempt-1.md, doc/attempts/example/attempt-2.md and doc/attempts/example/attempt-3.md"
} -result {names 0 records, not 3}

test records-1.8 {a missing pending list fails} -body {
    records::check $cases [file join $cases no_such_pending]
} -returnCodes error -match glob -result {cannot read the pending list *no_such_pending}

test records-1.9 {a row without a reason and a repeated row fail} -body {
    list [catch {records::check $cases [pending "pausense:stretch:example\n"]} message] $message \
        [catch {records::check $cases [pending "pausense:stretch:a x\npausense:stretch:a y\n"]} message] $message
} -match glob -result {1 {*a row without a reason: pausense:stretch:example} 1 {*the row pausense:stretch:a is empty or repeated}}

# the project's own list; a row without its three records yet is a listed miss. strobe_ramp, the
# project's own power-up row, is judged against a stand-in receiver and has no attempts
set own [records::check $root]
foreach name {strobe_ramp} {
    set constraints {}
    if {$name eq "strobe_ramp"} {
        set constraints knownMiss
    }
    test records-2.$name "the unmet stretch row $name names three records that exist and differ" \
        -constraints $constraints -body {
        if {![dict exists $own $name]} {
            return "not in signoff/pending"
        }
        dict get $own $name
    } -result {}
}

test records-2.every {every stretch row of signoff/pending is one of those above} -body {
    lsort [lmap name [dict keys $own] {expr {$name in {strobe_ramp} ? [continue] : $name}}]
} -result {}

# rows met by trim-gain attempt 4 have left the list, and their records stay
test records-2.met {trim_gain and strobe_margin_mc are met and out of signoff/pending, and trim_gain keeps its four records} -body {
    list [dict exists $own trim_gain] [dict exists $own strobe_margin_mc] \
        [llength [glob -nocomplain -directory [file join $root doc attempts trim_gain] attempt-*.md]]
} -result {0 0 4}

# mc_spacing is met since the sign-off of the column with three chain stages, and its three
# records of the attempts stay
test records-2.met_spacing {mc_spacing is out of signoff/pending and keeps its three records} -body {
    list [dict exists $own mc_spacing] \
        [llength [glob -nocomplain -directory [file join $root doc attempts mc_spacing] attempt-*.md]]
} -result {0 3}

cleanupTests
