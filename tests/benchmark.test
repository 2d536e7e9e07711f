package require tcltest
namespace import ::tcltest::*

# the judge, objective and ranking of the brute-force grid of benches/sizing/benchmark.tcl,
# on tables typed out here; no ngspice run
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
source [file join $root benches sizing benchmark.tcl]
set scratch [makeDirectory benchmark_cases]

set spec [dict create budget_uw 40.0 trim 0.05]
set points {{typical 27} {slow 85}}

proc figures {step {power 30e-6} {mn1 0.2} {mn2 0.2} {sign 1}} {
    dict create min_step $step same_sign $sign power $power mn1_spare $mn1 mn2_spare $mn2
}

# a table with the same figures at V_READ 0.85, 0.9 and 0.95, then the named entries replaced
proc table {args} {
    global points
    set table [dict create]
    foreach point $points {
        foreach vread {0.85 0.9 0.95} {
            dict set table {*}[bench::place $point] [bench::volts $vread] [figures 100e-9]
        }
    }
    foreach {corner temp vread value} $args {
        dict set table $corner $temp [bench::volts $vread] $value
    }
    return $table
}

proc judged {args} {
    global spec points
    set judged [bench::judge $spec [table {*}$args] $points 0.9]
    list [dict get $judged ok] [format %.0f [expr {[dict get $judged nominal] * 1e9}]]
}

test benchmark-1.1 {V_READ runs from end to end in steps of the trim span} -body {
    bench::vreads 0.60 0.70 0.05
} -result {0.600 0.650 0.700}

test benchmark-1.2 {a trim span of zero gives no grid} -body {
    bench::vreads 0.60 0.70 0
} -returnCodes error -result {the trim span is 0 V, so V_READ has no grid step}

test benchmark-2.1 {a stage at the area limit is drawable} -body {
    bench::drawable 400.0 400
} -result 1

test benchmark-2.2 {a stage just past the area limit is not} -body {
    bench::drawable 400.001 400
} -result 0

test benchmark-2.3 {a stage that cannot be drawn at all is not} -body {
    bench::drawable "" 400
} -result 0

test benchmark-3.1 {every constraint met} -body {
    judged
} -result {1 100}

test benchmark-3.2 {the read power at the budget holds} -body {
    judged slow 85 0.9 [figures 100e-9 40e-6]
} -result {1 100}

test benchmark-3.3 {the read power just past the budget fails} -body {
    judged slow 85 0.9 [figures 100e-9 40.001e-6]
} -result {0 100}

test benchmark-3.4 {MN1 at its margin holds, just under it fails} -body {
    list [judged typical 27 0.9 [figures 100e-9 30e-6 0.05]] \
        [judged typical 27 0.9 [figures 100e-9 30e-6 0.0499]]
} -result {{1 100} {0 100}}

test benchmark-3.5 {MN2 at its margin holds, just under it fails} -body {
    list [judged slow 85 0.9 [figures 100e-9 30e-6 0.2 0.05]] \
        [judged slow 85 0.9 [figures 100e-9 30e-6 0.2 0.0499]]
} -result {{1 100} {0 100}}

test benchmark-3.6 {steps of mixed sign fail} -body {
    judged typical 27 0.9 [figures 100e-9 30e-6 0.2 0.2 0]
} -result {0 100}

test benchmark-3.7 {a negative smallest step fails} -body {
    judged typical 27 0.9 [figures -100e-9]
} -result {0 -100}

test benchmark-3.8 {the nominal step is the least of unequal steps, in both orders} -body {
    list [judged typical 27 0.9 [figures 80e-9] slow 85 0.9 [figures 90e-9]] \
        [judged typical 27 0.9 [figures 90e-9] slow 85 0.9 [figures 80e-9]]
} -result {{1 80} {1 80}}

test benchmark-3.9 {the neighbours of V_READ do not enter the constraints} -body {
    judged slow 85 0.85 [figures 100e-9 50e-6 0.0 0.0 0]
} -result {1 100}

proc objective {args} {
    global spec points
    format %.0f [expr {[bench::objective $spec [table {*}$args] $points 0.9] * 1e9}]
}

test benchmark-4.1 {the objective takes the least step below V_READ} -body {
    objective slow 85 0.85 [figures 60e-9] typical 27 0.95 [figures 70e-9]
} -result 60

test benchmark-4.2 {and above V_READ, the other order} -body {
    objective slow 85 0.85 [figures 70e-9] typical 27 0.95 [figures 60e-9]
} -result 60

test benchmark-4.3 {and at V_READ itself} -body {
    objective typical 27 0.9 [figures 50e-9] slow 85 0.95 [figures 60e-9]
} -result 50

test benchmark-4.4 {a missing neighbour fails} -body {
    global spec points
    set table [table]
    dict unset table slow 85 0.850
    bench::objective $spec $table $points 0.9
} -returnCodes error -result {no ngspice figures at slow, 85 C and V_READ 0.850 V}

test benchmark-4.5 {a garbled figure fails} -body {
    global spec points
    bench::objective $spec [table typical 27 0.95 [figures 12,5e-9]] $points 0.9
} -returnCodes error -result {the figures at typical, 27, 0.950 have no number for min_step}

test benchmark-4.6 {a figure left out fails} -body {
    global spec points
    bench::judge $spec [table slow 85 0.9 [dict remove [figures 1e-7] mn2_spare]] $points 0.9
} -returnCodes error -result {the figures at slow, 85, 0.900 have no number for mn2_spare}

proc candidate {objective area} {
    dict create objective $objective area $area
}

test benchmark-5.1 {the larger objective wins, in both orders} -body {
    list [dict get [bench::best [list [candidate 1e-7 300] [candidate 2e-7 350]]] objective] \
        [dict get [bench::best [list [candidate 2e-7 350] [candidate 1e-7 300]]] objective]
} -result {2e-7 2e-7}

test benchmark-5.2 {at equal objectives the smaller area wins, in both orders} -body {
    list [dict get [bench::best [list [candidate 1e-7 300] [candidate 1e-7 250]]] area] \
        [dict get [bench::best [list [candidate 1e-7 250] [candidate 1e-7 300]]] area]
} -result {250 250}

test benchmark-5.3 {no candidate gives none} -body {
    bench::best {}
} -result {}

test benchmark-5.4 {the two ends of the V_READ grid are only neighbours} -body {
    global spec points
    set result [bench::candidates $spec [table] $points {0.85 0.9 0.95} {} 300]
    list [llength $result] [dict get [lindex $result 0] vread]
} -result {1 0.9}

test benchmark-6.1 {a deck whose log is missing fails} -body {
    global scratch
    file mkdir [file join $scratch empty]
    bench::read_deck [file join $scratch empty] 1 {5000 6000} 1.2
} -returnCodes error -match glob -result {ngspice failed in *empty}

test benchmark-6.2 {a deck that printed too little fails} -body {
    global scratch
    set folder [file join $scratch short]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "s0_l0_i1 = 1e-6"
    close $channel
    bench::read_deck $folder 1 {5000 6000} 1.2
} -returnCodes error -match glob -result {*did not print s0_l0_vb once}

test benchmark-7.1 {the section replaces an older one at the end of the report} -body {
    global scratch
    set path [file join $scratch replace.md]
    set channel [open $path w]
    puts -nonewline $channel "# Sizing\n\ntext\n\n## Benchmark\n\nold\n"
    close $channel
    bench::write_section $path "## Benchmark\n\nnew\n"
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -result "# Sizing\n\ntext\n\n## Benchmark\n\nnew\n"

test benchmark-7.2 {or is appended to a report without one} -body {
    global scratch
    set path [file join $scratch append.md]
    set channel [open $path w]
    puts -nonewline $channel "# Sizing\n\ntext\n"
    close $channel
    bench::write_section $path "## Benchmark\n\nnew\n"
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -result "# Sizing\n\ntext\n\n## Benchmark\n\nnew\n"

test benchmark-7.3 {a missing report fails} -body {
    global scratch
    bench::write_section [file join $scratch none.md] "## Benchmark\n"
} -returnCodes error -match glob -result {none.md is missing at *, so run pausense size first}

test benchmark-8.1 {the bound is a three-hundredth of the grid, rounded down} -body {
    list [bench::bound 256932] [bench::bound 300] [bench::bound 299]
} -result {856 1 0}

test benchmark-8.2 {an equal objective at the bound reaches the grid} -body {
    bench::reaches 141.8e-9 141.8e-9 856 256932
} -result 1

test benchmark-8.3 {one stage run past the bound does not} -body {
    bench::reaches 152.9e-9 141.8e-9 857 256932
} -result 0

test benchmark-8.4 {an objective just under the grid's does not, in both orders of the two} -body {
    list [bench::reaches 141.7e-9 141.8e-9 810 256932] [bench::reaches 141.8e-9 141.7e-9 810 256932]
} -result {0 1}

test benchmark-8.5 {a garbled figure fails} -body {
    bench::reaches 152.9e-9 abc 810 256932
} -returnCodes error -result {benchmark figure "abc" is not a number}

proc benchmark_result {objective runs} {
    dict create best [dict create sizing {mp1_w 4 mp1_l 0.5 mn1_w 8 mn1_l 6 mn2_w 4 mn2_l 2} \
            vread 0.95 area 248.4 objective $objective] \
        stage_runs $runs processes 9 budget 856 tried 23 feasible 100 batches 3 refinements 2 mismatch 1 \
        sizings 2196 vreads {0.6 0.65 1.2}
}

test benchmark-8.6 {the section states the bound and the verdict} -body {
    set spec {trim 0.05 area_um2 400 budget_uw 40}
    set text [bench::section $spec [benchmark_result 152.9e-9 810] [benchmark_result 141.8e-9 256932] 4.0 20.0 command]
    list [regexp {reaches the grid's best objective within a three-hundredth of its stage runs \(856\)\.} $text] \
        [regexp {1\.078 times that of the grid} $text]
} -result {1 1}

test benchmark-8.7 {and says when pausense size falls short} -body {
    set spec {trim 0.05 area_um2 400 budget_uw 40}
    set text [bench::section $spec [benchmark_result 118.9e-9 810] [benchmark_result 141.8e-9 256932] 4.0 20.0 command]
    regexp {does not reach the grid's best objective within a three-hundredth of its stage runs \(856\), and the benchmark stays listed as unmet} $text
} -result 1

cleanupTests
