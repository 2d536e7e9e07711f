package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases verilog]
foreach library {common spec runs netlist strobe verilog} {
    source [file join $root lib pausense $library.tcl]
}

proc near {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * max(abs($expected), 1e-30)}
}

# two rows of three levels, 100 nA steps but for a 90 nA step in the second row
set rows {{3.0e-6 2.9e-6 2.8e-6} {3.0e-6 2.91e-6 2.81e-6}}

# comparison
test verilog-1.1 {errors in steps of the smallest step of every row} -body {
    set result [verilog::compare $rows {3.0e-6 2.9e-6 2.8045e-6}]
    list [near [dict get $result error] [expr {-0.01 / 0.09}]] [dict get $result row] [dict get $result level] \
        [near [dict get $result step] 90e-9]
} -result {1 1 1 1}

test verilog-1.2 {the smallest step is found with the rows in either order} -body {
    set first [verilog::compare $rows {3.0e-6 2.9e-6 2.8e-6}]
    set second [verilog::compare [lreverse $rows] {3.0e-6 2.9e-6 2.8e-6}]
    list [near [dict get $first step] 90e-9] [near [dict get $second step] 90e-9]
} -result {1 1}

test verilog-1.3 {the worst error is found with the levels in either order} -body {
    set rows {{3.0e-6 2.9e-6 2.8e-6}}
    set first [verilog::compare $rows {3.01e-6 2.9e-6 2.82e-6}]
    set second [verilog::compare $rows {3.02e-6 2.9e-6 2.81e-6}]
    list [near [dict get $first error] 0.2] [dict get $first level] \
        [near [dict get $second error] 0.2] [dict get $second level]
} -result {1 2 1 0}

test verilog-1.4 {a negative error counts by its size} -body {
    set result [verilog::compare {{3.0e-6 2.9e-6 2.8e-6}} {3.01e-6 2.87e-6 2.8e-6}]
    list [near [dict get $result error] -0.3] [dict get $result level]
} -result {1 1}

test verilog-1.5 {a quarter step passes, just past it fails} -body {
    set steps {{3.0e-6 2.9e-6 2.8e-6}}
    list [verilog::within [verilog::compare $steps {3.0e-6 2.925e-6 2.8e-6}] 0.25] \
        [verilog::within [verilog::compare $steps {3.0e-6 2.9251e-6 2.8e-6}] 0.25] \
        [verilog::within [verilog::compare $steps {3.0e-6 2.8749e-6 2.8e-6}] 0.25]
} -result {1 0 0}

test verilog-1.6 {a row of another length fails} -body {
    verilog::compare {{3.0e-6 2.9e-6 2.8e-6} {3.0e-6 2.9e-6}} {3.0e-6 2.9e-6 2.8e-6}
} -returnCodes error -result {a row holds 2 levels and the model 3}

test verilog-1.7 {no rows fail} -body {
    verilog::compare {} {3.0e-6 2.9e-6}
} -returnCodes error -result {no rows to compare}

test verilog-1.8 {two levels of equal current fail} -body {
    verilog::compare {{3.0e-6 3.0e-6 2.8e-6}} {3.0e-6 2.9e-6 2.8e-6}
} -returnCodes error -result {two levels of the bench give the same current}

test verilog-1.9 {one level fails} -body {
    verilog::compare {{3.0e-6}} {3.0e-6}
} -returnCodes error -result {a row holds fewer than two levels}

# model logs
test verilog-2.1 {the currents of a model run} -body {
    verilog::model_currents [file join $cases three_levels] 3
} -result {1.5e-05 1.48e-05 1.46e-05}

test verilog-2.2 {a level missing from the log fails} -body {
    verilog::model_currents [file join $cases missing_level] 3
} -returnCodes error -match glob -result {*did not print model_1 once}

test verilog-2.3 {a level printed twice fails} -body {
    verilog::model_currents [file join $cases twice_printed] 3
} -returnCodes error -match glob -result {*did not print model_1 once}

test verilog-2.4 {a current that is not a number fails} -body {
    verilog::model_currents [file join $cases not_a_number] 3
} -returnCodes error -match glob -result {*printed model_1 = nan, which is not a number}

test verilog-2.5 {a missing log fails} -body {
    verilog::model_currents [file join $cases absent] 3
} -returnCodes error -match glob -result {no log in *absent}

# fitting
test verilog-3.1 {a cubic is fitted exactly at degree 3 and 4} -body {
    set xs {-1 -0.5 0 0.5 1 0.25}
    set ys [lmap x $xs {expr {2.0 - 3.0 * $x + 0.5 * $x ** 3}}]
    set third [verilog::polynomial $xs $ys 3]
    set fourth [verilog::polynomial $xs $ys 4]
    list [lmap value $third expected {2.0 -3.0 0.0 0.5} {expr {abs($value - $expected) < 1e-9}}] \
        [expr {abs([verilog::evaluate $fourth 0.75] - (2.0 - 2.25 + 0.5 * 0.421875)) < 1e-9}]
} -result {{1 1 1 1} 1}

test verilog-3.2 {too few points for the degree fail} -body {
    verilog::polynomial {0 1} {1 2} 2
} -returnCodes error -result {2 points and 2 values cannot fix a polynomial of degree 2}

test verilog-3.3 {the temperature terms pass through the three temperatures} -body {
    set sets [lmap temp {0 27 85} {list $temp [list [expr {1.0 + 0.01 * ($temp - 27) + 1e-4 * ($temp - 27) ** 2}] 5.0]}]
    set terms [verilog::through_temperatures $sets]
    list [lmap value [lindex $terms 0] expected {1.0 0.01 1e-4} {expr {abs($value - $expected) < 1e-9}}] \
        [lmap value [lindex $terms 1] expected {5.0 0.0 0.0} {expr {abs($value - $expected) < 1e-9}}]
} -result {{1 1 1} {1 1 1}}

test verilog-3.4 {two temperatures fail} -body {
    verilog::through_temperatures {{0 {1.0}} {27 {1.0}}}
} -returnCodes error -result {the temperature terms need exactly three temperatures, not 2}

# corners
test verilog-4.1 {a corner without an index fails} -body {
    verilog::points {typical {} slow {} fast {} hot {}} {27}
} -returnCodes error -result {the limits hold the corner hot, which the model has no index for}

test verilog-4.2 {a missing corner fails} -body {
    verilog::points {typical {} fast {}} {27}
} -returnCodes error -result {the limits hold no corner slow}

# the 10 kOhm current at typical and 27 C, worked from the committed coefficients
# outside the model (only the constant terms in temperature count at 27 C), against
# the compiled model in ngspice
proc typical_coefficient {name} {
    global root
    set channel [open [file join $root views read_stage_coefficients.va]]
    set text [read $channel]
    close $channel
    if {![regexp {if \(corner == 0\) begin\n(.*?)\nend} $text -> block]
            || ![regexp -line "^\\s*$name = (\\S+);$" $block -> value]} {
        error "no $name for the typical corner"
    }
    return $value
}

test verilog-5.1 {hand check of the 10 kOhm level at typical and 27 C} -body {
    set x [expr {(10000.0 - 12500.0) / 7500.0}]
    set hand 0.0
    for {set k 0} {$k <= 4} {incr k} {
        set hand [expr {$hand + [typical_coefficient level_${k}_0] * $x ** $k}]
    }

    set folder [makeDirectory verilog_hand]
    exec openvaf [file join $root views read_stage.va] -o [file join $folder read_stage.osdi] 2>@1
    set point [lindex [verilog::points [strobe::corners [file join $root signoff read_column.limits.toml]] {27}] 0]
    set run [file join $folder run]
    runs::run [list $run [verilog::model_deck $point [file join $folder read_stage.osdi] \
        [typical_coefficient vread_nominal] {10000}]] hand
    set model [verilog::model_currents $run 1]
    list [dict get $point name] [expr {abs($model - $hand) <= 1e-4 * $hand}] [expr {$hand > 1e-5 && $hand < 2e-5}]
} -result {typical_27 1 1}

# the span of the fit: the model warns once on entering a region outside it
test verilog-6.1 {the span of each input runs over its steps, 0 included} -body {
    list [verilog::input_span v_read] [verilog::input_span vbody]
} -result {{-0.05 0.05} {-0.1 0.1}}

test verilog-6.2 {an input stepped one way only has no span} -body {
    set saved $verilog::variants
    set verilog::variants {base {} body {vbody 0.05}}
    set status [catch {verilog::input_span vbody} message]
    set verilog::variants $saved
    list $status $message
} -result {1 {no variant steps vbody both ways}}

proc body_bound {name} {
    global root
    set channel [open [file join $root views read_stage_coefficients.va]]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^$name = (\\S+);$" $text]
    if {[llength $values] != 2} {
        error "the coefficients set $name [expr {[llength $values] / 2}] times, not once"
    }
    return [lindex $values 1]
}

test verilog-6.3 {the committed coefficients hold the span of the generator} -body {
    lassign [verilog::input_span v_read] low high
    lassign [verilog::input_span vbody] body_low body_high
    set nominal [typical_coefficient vread_nominal]
    list [near [typical_coefficient vread_low] [expr {$nominal + $low}]] \
        [near [typical_coefficient vread_high] [expr {$nominal + $high}]] \
        [near [body_bound body_low] $body_low] [near [body_bound body_high] $body_high]
} -result {1 1 1 1}

test verilog-6.4 {the model deck moves an input, and an unknown input fails} -body {
    set point [lindex [verilog::points [strobe::corners [file join $root signoff read_column.limits.toml]] {27}] 0]
    set deck [verilog::model_deck $point model.osdi 1.02 {10000} {vbody -0.1}]
    list [regexp -line {^vbody body 0 -0.1$} $deck] [regexp -line {^vr v_read 0 1.02$} $deck] \
        [catch {verilog::model_deck $point model.osdi 1.02 {10000} {vbl 0.1}} message] $message
} -result {1 1 1 {no input vbl to step}}

test verilog-6.9 {an offset that is not a number stops the model check} -body {
    set status [catch {exec [info nameofexecutable] [file join $root lib pausense views.tcl] model absent.osdi \
        vbody 0.1x 2>@1} output]
    list $status [string match {*the offset of vbody is '0.1x', not a number*} $output]
} -result {1 1}

# counts of the V_READ and body warnings of the compiled model at typical and 27 C, one run
# a case of a step of the inputs and changes to the deck
proc span_warnings {cases} {
    global root
    set folder [makeDirectory verilog_span]
    set osdi [file join $folder read_stage.osdi]
    if {![file exists $osdi]} {
        exec openvaf [file join $root views read_stage.va] -o $osdi 2>@1
    }
    set point [lindex [verilog::points [strobe::corners [file join $root signoff read_column.limits.toml]] {27}] 0]
    set nominal [typical_coefficient vread_nominal]
    set jobs {}
    set index 0
    foreach {step changes} $cases {
        set deck [string map $changes [verilog::model_deck $point $osdi $nominal {10000} $step]]
        lappend jobs [file join $folder run$index] $deck
        incr index
    }
    runs::run $jobs span
    set result {}
    foreach {run deck} $jobs {
        set channel [open [file join $run run.log]]
        set text [read $channel]
        close $channel
        lappend result [list [regexp -all -line {read_stage: V_READ of .* lies outside the fitted span} $text] \
            [regexp -all -line {read_stage: body bias of .* lies outside the fitted span} $text]]
    }
    return $result
}

test verilog-6.5 {no warning inside the span, and one for the input just outside each side} -body {
    set nominal [typical_coefficient vread_nominal]
    set low [expr {[typical_coefficient vread_low] - $nominal}]
    set high [expr {[typical_coefficient vread_high] - $nominal}]
    set body_low [body_bound body_low]
    set body_high [body_bound body_high]
    set cases {}
    foreach {input bound} [list v_read $low v_read $high vbody $body_low vbody $body_high] {
        set inward [expr {$bound < 0 ? 0.005 : -0.005}]
        lappend cases [list $input [expr {$bound + $inward}]] {} [list $input [expr {$bound - $inward}]] {}
    }
    span_warnings [linsert $cases 0 {} {}]
} -result {{0 0} {0 0} {1 0} {0 0} {1 0} {0 0} {0 1} {0 0} {0 1}}

test verilog-6.6 {a sweep across the V_READ bound warns once, on entering} -body {
    set high [typical_coefficient vread_high]
    span_warnings [list {} [list "\nop\n" "\ndc vr [expr {$high - 0.05}] [expr {$high + 0.03}] 0.01\n" \
        "print model_0\n" ""]]
} -result {{1 0}}

test verilog-6.7 {a transient that leaves the body span twice warns twice} -body {
    set high [body_bound body_high]
    set outside [expr {$high + 0.05}]
    span_warnings [list {} [list "vbody body 0 0" "vbody body 0 pwl(0 0 100n $outside 200n 0 300n $outside)" \
        "\nop\n" "\ntran 1n 300n\n" "print model_0\n" ""]]
} -result {{0 2}}

test verilog-6.8 {source stepping at the nominal point gives no warning} -body {
    span_warnings {{} {"\nop\n" "\noptions noopiter gminsteps=0\nop\n"}}
} -result {{0 0}}

# the specification's levels against those of the levels bench, checked before any run; main
# runs in a child interpreter whose runs::run fails in place of the runs
proc levels_check {levels} {
    global root
    set child [interp create]
    try {
        $child eval [list set root $root]
        $child eval {set argv0 levels_check; set argv {}}
        $child eval {
            foreach library {common spec runs netlist strobe verilog} {
                source [file join $root lib pausense $library.tcl]
            }
            proc runs::run {jobs name} {
                error "[expr {[llength $jobs] / 2}] runs would start here"
            }
        }
        set status [catch {$child eval [list verilog::main $root [dict create levels $levels temperatures {27}] \
            [file join $root spec read_path.tcl]]} message]
        return [list $status $message]
    } finally {
        interp delete $child
    }
}

set bench_levels {}
for {set ohm 5000} {$ohm <= 20000} {incr ohm 1000} {
    lappend bench_levels $ohm
}
set refused "the levels bench sweeps $bench_levels ohm, not the specification's levels"

test verilog-7.1 {the bench's own levels pass to the runs} -body {
    levels_check $bench_levels
} -match glob -result {1 {* runs would start here}}

test verilog-7.2 {a level fewer than the bench's fails} -body {
    levels_check [lrange $bench_levels 0 end-1]
} -result [list 1 $refused]

test verilog-7.3 {a level more than the bench's fails} -body {
    levels_check [concat $bench_levels 21000]
} -result [list 1 $refused]

test verilog-7.4 {as many levels with one of them moved fails} -body {
    levels_check [lreplace $bench_levels 3 3 8500]
} -result [list 1 $refused]

cleanupTests
