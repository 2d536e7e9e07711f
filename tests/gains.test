package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {common spec runs device model sim sweep size netlist} {
    source [file join $root lib pausense $library.tcl]
}

# five V_READ points {setting step power same_sign} around a nominal of 1 V, steps in A and power in W
set points {{0.98 250e-9 30e-6 1} {0.99 210e-9 30e-6 1} {1.00 200e-9 30e-6 1} {1.01 230e-9 30e-6 1} {1.02 240e-9 30e-6 1}}

proc rounded {result} {
    lassign $result gain best
    list [format %.4f $gain] [format %.2f $best]
}

test gains-1.1 {the best point first} -body {
    rounded [size::adapt_gain $points 1.0 40]
} -result {25.0000 0.98}

test gains-1.2 {the best point last} -body {
    rounded [size::adapt_gain [lreplace $points 4 4 {1.02 260e-9 30e-6 1}] 1.0 40]
} -result {30.0000 1.02}

test gains-1.3 {a point at the budget counts} -body {
    rounded [size::adapt_gain [lreplace $points 0 0 {0.98 250e-9 40e-6 1}] 1.0 40]
} -result {25.0000 0.98}

test gains-1.4 {a point at 40.01 uW does not count} -body {
    rounded [size::adapt_gain [lreplace $points 0 0 {0.98 250e-9 40.01e-6 1}] 1.0 40]
} -result {20.0000 1.02}

test gains-1.5 {a point with a step of the other sign does not count} -body {
    rounded [size::adapt_gain [lreplace $points 0 0 {0.98 250e-9 30e-6 0}] 1.0 40]
} -result {20.0000 1.02}

test gains-1.6 {steps that all rise count by their size} -body {
    rounded [size::adapt_gain [lmap point $points {lreplace $point 1 1 [expr {-[lindex $point 1]}]}] 1.0 40]
} -result {25.0000 0.98}

test gains-2.1 {a nominal point that does not count is an error} -body {
    size::adapt_gain [lreplace $points 2 2 {1.00 200e-9 40.01e-6 1}] 1.0 40
} -returnCodes error -result {the nominal point at 1 V does not count}

test gains-2.2 {a search without its nominal point is an error} -body {
    size::adapt_gain [lreplace $points 2 2] 1.0 40
} -returnCodes error -result {no step at the nominal setting of 1 V}

# the chosen sizing at typical and 27 C, where the smallest step grows with V_READ and falls
# with the body bias, so the best points are the top of V_READ (100 mV above the sizing's) and the
# bottom of the body range
test gains-3.1 {the model's gains of the chosen sizing at typical and 27 C} -body {
    set spec [spec::load [file join $root spec read_path.tcl]]
    set sizing [netlist::design $root]
    set figures [dict get [size::gains [size::devices $root] $spec $sizing [dict get $sizing v_read]] typical 27.0]
    lassign $figures trim best_vread body best_body
    list [expr {$trim > 20}] [format %.2f [expr {$best_vread - [dict get $sizing v_read]}]] [expr {$body > 10}] \
        [format %.2f $best_body]
} -result {1 0.10 1 -0.30}

cleanupTests
