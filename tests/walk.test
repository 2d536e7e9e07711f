package require tcltest
namespace import ::tcltest::*

# the walk of pausense size with the model's own sigmas, on points of real geometries;
# no ngspice run, since a walk that finds nothing ends the search before its first batch
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common spec runs device model sim sweep accept size} {
    source [file join $root lib pausense $library.tcl]
}
set devices [size::devices $root]
set spec [spec::load [file join $root spec read_path.tcl]]
set far [spec::load [file join $root tests cases spec spacing_1000.tcl]]

# sweep points of the grid's MN1 and MN2 geometries at MP1 4/0.5 um, each meeting every
# constraint of the filter, with the objective falling down the list
proc points {count} {
    set points {}
    set objective 200e-9
    foreach mn1_w {6 8 10 12} {
        foreach mn1_l {4 6} {
            foreach mn2_w $sweep::mn2_widths {
                foreach mn2_l $sweep::mn2_lengths {
                    foreach vread {0.950 1.000} {
                        if {[llength $points] == $count} {
                            return $points
                        }
                        lappend points [format "4 %g %g %g %g %s %.6g %.6g 30 0.3 0.1 0.3 1.5e-07 300" \
                            $mn1_w $mn1_l $mn2_w $mn2_l $vread $objective $objective]
                        set objective [expr {$objective - 1e-10}]
                    }
                }
            }
        }
    }
    return $points
}

test walk-1.1 {a spacing target of 1000 ends the search before ngspice and names the constraints with their counts} -body {
    set folder [makeDirectory walk_far]
    set start [clock milliseconds]
    set failed [catch {size::explore $root $devices $far [points 60] {undrawable 30 unsolved 10} $folder} message]
    list $failed $message [expr {[clock milliseconds] - $start < 30000}] [glob -nocomplain -directory $folder *]
} -match glob -result {1 {no candidate to simulate: of 100 points, the constraint that removed the most was the mismatch spacing (the entry spacing, 1000 sigma, filtered at 1081.79) (60); all: the mismatch spacing * 60, a stage that cannot be drawn within 400 um2 30, MN1 off or node B collapsed at some corner 10, *; 60 points met every other constraint, and the walk refused the 60 that it walked (at most 20000) by the spacing; 0 candidates in 0 of 856 stage runs} 1 {}}

test walk-1.2 {the default target picks five geometries from the same points} -body {
    set ranked [lindex [size::filter [points 60] $spec [size::uncorrected]] 0]
    set cache {}
    lassign [size::walk $devices $spec [points 60] $ranked [size::uncorrected] {} 5 cache] picks walked rejected
    list [llength $picks] [llength [lsort -unique [lmap pick $picks {size::geometry [dict get $pick sizing]}]]] \
        [expr {$walked >= 5}]
} -result {5 5 1}

test walk-1.3 {the walk stops at its limit} -body {
    set saved $size::walk_limit
    set size::walk_limit 40
    set ranked [lindex [size::filter [points 60] $far [size::uncorrected]] 0]
    set cache {}
    set failed [catch {size::walk $devices $far [points 60] $ranked [size::uncorrected] {} 5 cache} result]
    set size::walk_limit $saved
    lassign $result picks walked rejected
    list $failed [llength $picks] $walked $rejected [dict size $cache]
} -result {0 0 40 40 40}

test walk-1.4 {the walk prints whole lines of points walked} -body {
    set pausense::interval 0
    set ranked [lindex [size::filter [points 6] $far [size::uncorrected]] 0]
    set cache {}
    size::walk $devices $far [points 6] $ranked [size::uncorrected] {} 5 cache "walk for batch 1"
    set pausense::interval 5000
    return
} -errorOutput "walk for batch 1: 0 of at most 6 points walked, 0 of 5 picked
walk for batch 1: 1 of at most 6 points walked, 0 of 5 picked
walk for batch 1: 2 of at most 6 points walked, 0 of 5 picked
walk for batch 1: 3 of at most 6 points walked, 0 of 5 picked
walk for batch 1: 4 of at most 6 points walked, 0 of 5 picked
walk for batch 1: 5 of at most 6 points walked, 0 of 5 picked
walk for batch 1: 6 of at most 6 points walked, 0 of 5 picked
"

cleanupTests
