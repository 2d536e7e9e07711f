package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches adapt.tcl]
set cases [file join $root tests cases adapt]

# returns the exit status and the output of benches/adapt.tcl on one case
proc adapt {name} {
    global script cases
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name.dat] 2>@1} output]
    return [list $status $output]
}

proc figures {name} {
    lassign [adapt $name] status output
    set result [list $status]
    foreach figure {trim_gain_pct best_vread_v body_gain_pct best_body_v} {
        if {[regexp -line "^$figure = (\\S+)$" $output -> value]} {
            lappend result $value
        } else {
            lappend result "no $figure"
        }
    }
    return $result
}

# the made-up runs come from tests/cases/adapt/make.tcl: 200 nA at the nominal point of
# both searches, 250 nA at 0.98 V and 240 nA at 1.02 V, 215 nA at -0.1 V and 212 nA at -0.05 V
test adapt-1.1 {figures of a clean run, the best points first in the file} -body {
    figures base
} -result {0 25.0000 0.9800 7.5000 -0.1000}

test adapt-1.2 {the best v_read last in the file} -body {
    figures trim_best_last
} -result {0 25.0000 1.0200 7.5000 -0.1000}

test adapt-1.3 {the best body bias last in the file} -body {
    figures body_best_last
} -result {0 25.0000 0.9800 7.5000 0.1000}

# a point counts within the budget and with one sign
test adapt-2.1 {a point at 40 uW counts} -body {
    figures power_at_limit
} -result {0 25.0000 0.9800 7.5000 -0.1000}

test adapt-2.2 {a point at 40.01 uW does not count} -body {
    figures power_past_limit
} -result {0 20.0000 1.0200 7.5000 -0.1000}

test adapt-2.3 {a body point at 40.01 uW does not count} -body {
    figures body_power_past_limit
} -result {0 25.0000 0.9800 6.0000 -0.0500}

test adapt-2.4 {a point with one step of the other sign does not count} -body {
    figures step_flipped
} -result {0 20.0000 1.0200 7.5000 -0.1000}

test adapt-2.5 {a body point with one step of the other sign does not count} -body {
    figures body_step_flipped
} -result {0 25.0000 0.9800 6.0000 -0.0500}

test adapt-2.6 {a nominal point past the budget voids the run} -body {
    adapt nominal_past_limit
} -match glob -result {1 {adapt: the nominal point (1.0000 V) does not count: 40.0100 uW over the budget*}}

test adapt-2.7 {a nominal point with a step of the other sign voids the run} -body {
    adapt nominal_flipped
} -match glob -result {1 {adapt: the nominal point (0.0000 V) does not count: 14 steps fall and 1 rise*}}

# missing and garbled runs
foreach {number name message} {
    1 missing {cannot read *}
    2 empty {* is empty}
    3 cut_short {* ends inside a line, so it was cut short}
    4 not_a_number {* holds '1.2O00000000e+00', which is not a number}
    5 no_header {* comes before the first header}
    6 fifteen_levels {* holds 15 levels, not 16}
    7 wrong_level {* holds level 6.5000000000e+03 ohm where 6000 ohm belongs}
    8 search_two {* names search 2.0000000000e+00, not 0 or 1}
    9 bias_changes {* changes its search or bias inside the sweep *}
    10 repeated {* repeats the setting 1.0 V of search 0}
    11 one_search {* holds 0 points of search 1, not at least 2}
    12 no_nominal {* holds no point at its nominal setting of 1.0000 V}
    13 no_body_zero {* holds no point at its nominal setting of 0.0000 V}
    14 body_not_zero {* has the body at 5.0000000000e-02 V, not 0 V}
} {
    test adapt-3.$number "a run that is $name fails" -body {
        lassign [adapt $name] status output
        list $status [string match "adapt: $message" [lindex [split $output \n] 0]]
    } -result {1 1}
}

cleanupTests
