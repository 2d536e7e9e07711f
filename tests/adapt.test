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
    foreach figure {trim_gain_pct best_vread_v best_vread_at_end body_gain_pct best_body_v best_body_at_end} {
        if {[regexp -line "^$figure = (\\S+)$" $output -> value]} {
            lappend result $value
        } else {
            lappend result "no $figure"
        }
    }
    return $result
}

# the rows named beside the smallest step at the nominal and the best point of a search
proc worst_rows {name search} {
    lassign [adapt $name] status output
    if {![regexp -line "^$search: smallest step \\S+ nA \\(row (\\d)\\) at the nominal setting, \\S+ nA \\(row (\\d)\\) at the best" \
            $output -> nominal best]} {
        return "no rows"
    }
    return [list $nominal $best]
}

# the made-up runs come from tests/cases/adapt/make.tcl: v_read 0.98 to 1.02 V with the supply
# at 1.02 V, 200 nA at the nominal point of both searches, 250 nA at 0.98 V and 240 nA at 1.02 V,
# 215 nA at -0.1 V and 212 nA at -0.05 V, in row 7; every other row has more
test adapt-1.1 {figures of a clean run, both best points at the lower end} -body {
    figures base
} -result {0 25.0000 0.9800 1 7.5000 -0.1000 1}

test adapt-1.2 {the best v_read at the upper end} -body {
    figures trim_best_last
} -result {0 20.0000 1.0200 1 7.5000 -0.1000 1}

test adapt-1.3 {the best v_read inside the search} -body {
    figures trim_best_inside
} -result {0 30.0000 0.9900 0 7.5000 -0.1000 1}

test adapt-1.4 {the best body bias at the upper end} -body {
    figures body_best_last
} -result {0 25.0000 0.9800 1 10.0000 0.1000 1}

test adapt-1.5 {the best body bias inside the search} -body {
    figures body_best_inside
} -result {0 25.0000 0.9800 1 9.0000 -0.0500 0}

# the smallest step of a point is the least over the rows
test adapt-2.1 {row 7 the worst row} -body {
    list [figures base] [worst_rows base trim] [worst_rows base body]
} -result {{0 25.0000 0.9800 1 7.5000 -0.1000 1} {7 7} {7 7}}

test adapt-2.2 {row 0 the worst row} -body {
    list [figures worst_row_first] [worst_rows worst_row_first trim] [worst_rows worst_row_first body]
} -result {{0 25.0000 0.9800 1 7.5000 -0.1000 1} {0 0} {0 0}}

test adapt-2.3 {row 0 the worst at the best point and row 7 at the nominal one} -body {
    list [figures worst_row_moves] [worst_rows worst_row_moves trim]
} -result {{0 25.0000 0.9800 1 7.5000 -0.1000 1} {7 0}}

test adapt-2.4 {one weak row in row 0 moves the best point} -body {
    figures weak_first_row
} -result {0 20.0000 1.0200 1 7.5000 -0.1000 1}

test adapt-2.5 {one weak row in row 7 moves the best point} -body {
    figures weak_last_row
} -result {0 20.0000 1.0200 1 7.5000 -0.1000 1}

# a point counts within the budget and with one sign in every row
test adapt-3.1 {a point at 40 uW counts} -body {
    figures power_at_limit
} -result {0 25.0000 0.9800 1 7.5000 -0.1000 1}

test adapt-3.2 {a point at 40.01 uW in row 0 does not count} -body {
    figures power_past_limit
} -result {0 20.0000 1.0200 1 7.5000 -0.1000 1}

test adapt-3.3 {a point at 40.01 uW in row 7 does not count} -body {
    figures power_past_limit_last_row
} -result {0 20.0000 1.0200 1 7.5000 -0.1000 1}

test adapt-3.4 {a body point at 40.01 uW does not count} -body {
    figures body_power_past_limit
} -result {0 25.0000 0.9800 1 6.0000 -0.0500 0}

test adapt-3.5 {a point with one step of the other sign in row 0 does not count} -body {
    figures step_flipped
} -result {0 20.0000 1.0200 1 7.5000 -0.1000 1}

test adapt-3.6 {a point with one step of the other sign in row 7 does not count} -body {
    figures step_flipped_last_row
} -result {0 20.0000 1.0200 1 7.5000 -0.1000 1}

test adapt-3.7 {a body point with one step of the other sign does not count} -body {
    figures body_step_flipped
} -result {0 25.0000 0.9800 1 6.0000 -0.0500 0}

test adapt-3.8 {a nominal point past the budget voids the run} -body {
    adapt nominal_past_limit
} -match glob -result {1 {adapt: the nominal point (1.0000 V) does not count: 40.0100 uW in row 5, over the budget*}}

test adapt-3.9 {a nominal point with a step of the other sign voids the run} -body {
    adapt nominal_flipped
} -match glob -result {1 {adapt: the nominal point (0.0000 V) does not count: 119 steps fall and 1 rise*}}

# the v_read search must end within 10 mV under the supply
test adapt-4.1 {a search that ends 10 mV under the supply} -body {
    figures span_at_limit
} -result {0 25.0000 0.9800 1 7.5000 -0.1000 1}

test adapt-4.2 {a search that ends 10.1 mV under the supply fails} -body {
    adapt span_short
} -match glob -result {1 {adapt: the v_read search of * ends at 1.0200 V, not within 10 mV under the supply of 1.0301 V*}}

test adapt-4.3 {a search that ends over the supply fails} -body {
    adapt span_over
} -match glob -result {1 {adapt: the v_read search of * ends at 1.0200 V, not within 10 mV under the supply of 1.0199 V*}}

# missing and garbled runs
foreach {number name message} {
    1 missing {cannot read *}
    2 empty {* is empty}
    3 cut_short {* ends inside a line, so it was cut short}
    4 not_a_number {* holds '1.O2', which is not a number}
    5 no_header {* comes before the first header}
    6 fifteen_levels {a sweep of * holds 79 lines, not a whole number of sweeps of 16 levels}
    7 wrong_level {* holds level 6500 ohm where 6000 ohm belongs}
    8 search_two {* names search 2, not 0 or 1}
    9 bias_changes {* changes its row, search or bias inside the sweep *}
    10 row_changes {* changes its row, search or bias inside the sweep *}
    11 row_eight {* names row 8, not a row of 0 to 7}
    12 row_fraction {* names row 2.5, not a row of 0 to 7}
    13 missing_row {search 0 of * lacks row 4 at the setting 0.9900 V}
    14 repeated_row {* repeats row 4 at the setting 1 V of search 0}
    15 other_body {* reads row 6 at v_read 1.01 V and body 0.05 V, where the other rows of the setting have 1 V and 0.05 V}
    16 two_supplies {* holds the supplies 1.02, 1.021 V, not one}
    17 one_search {* holds 0 points of search 1, not at least 2}
    18 no_nominal {* holds no point at its nominal setting of 1.0000 V}
    19 no_body_zero {* holds no point at its nominal setting of 0.0000 V}
    20 body_not_zero {* has the body at 0.05 V, not 0 V}
} {
    test adapt-5.$number "a run that is $name fails" -body {
        lassign [adapt $name] status output
        list $status [string match "adapt: $message" [lindex [split $output \n] 0]]
    } -result {1 1}
}

# the smallest step is the least magnitude, whichever way the steps run: steps that all rise
# by 50 and 60 nA give 50 nA, as their mirror that falls does
source $script
test adapt-5.1 {steps that all rise give the smallest step of their mirror that falls} -body {
    set rising [dict create 0 [list 1.2 {{1e-6 100e-9} {1e-6 150e-9} {1e-6 210e-9}}]]
    set falling [dict create 0 [list 1.2 {{1e-6 210e-9} {1e-6 150e-9} {1e-6 100e-9}}]]
    lmap rows [list $rising $falling] {
        set judged [adapt::judge $rows]
        list [format %.1f [dict get $judged step]] [dict get $judged counted]
    }
} -result {{50.0 1} {50.0 1}}

test adapt-5.2 {the least of unequal steps over rows, in both orders of the rows} -body {
    set first [dict create 0 [list 1.2 {{1e-6 300e-9} {1e-6 240e-9}}] 1 [list 1.2 {{1e-6 300e-9} {1e-6 230e-9}}]]
    set second [dict create 0 [list 1.2 {{1e-6 300e-9} {1e-6 230e-9}}] 1 [list 1.2 {{1e-6 300e-9} {1e-6 240e-9}}]]
    lmap rows [list $first $second] {
        set judged [adapt::judge $rows]
        list [format %.1f [dict get $judged step]] [dict get $judged step_row]
    }
} -result {{60.0 0} {60.0 1}}

cleanupTests
