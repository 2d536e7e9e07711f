package require tcltest
namespace import ::tcltest::*

# the model scan of benches/review/mn2_base.tcl on sweeps of a few points
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases mn2_base]

proc scan_sweep {folder} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches review mn2_base.tcl] $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

test mn2_base-1.1 {a point that beats the signed one on every figure is counted, and its base-size step named} -body {
    lassign [scan_sweep [file join $cases sweep]] status output
    list $status [regexp {attempt 1: 2 of 5 points} $output] \
        [regexp {least step with MN2 at 0.5/0.5: [0-9.]+ nA at 4 0.5 6 6 8 4, V_READ 1.0[01]0 V \(over 40 nA\)} $output]
} -result {0 1 1}

test mn2_base-1.2 {the largest MN2 W/L within the area is 8/0.5 and falls under the limit with the signed first stage} -body {
    lassign [scan_sweep [file join $cases sweep]] status output
    regexp -inline {attempt 2: MN2 8/0.5 \(W/L 16, [^)]*\) gives ([0-9.]+) nA} $output
} -match glob -result {{attempt 2: MN2 8/0.5 (W/L 16, *) gives 34.1 nA} 34.1}

test mn2_base-1.3 {the first stage of 0.89 V falls under the limit at the base size and is the best of those} -body {
    lassign [scan_sweep [file join $cases sweep]] status output
    list [regexp {the best of those, 2 0.5 1 2 2 1 at 0.890 V, gives a worst step of 40.9 nA} $output]
} -result 1

test mn2_base-1.4 {a sweep without the signed point fails} -body {
    lassign [scan_sweep [file join $cases unsigned]] status output
    list $status $output
} -result {1 {mn2_base: the sweep holds no point of the signed sizing at 1.010 V}}

test mn2_base-1.5 {a folder without slices fails} -body {
    lassign [scan_sweep [file join $cases none]] status output
    list $status [string match "mn2_base: no sweep slices in *none; make size writes them" $output]
} -result {1 1}

cleanupTests
