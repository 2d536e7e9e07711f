package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
set script [file join $root benches pattern.tcl]
set cases [file join $root tests cases pattern]
set runs [makeDirectory pattern_runs]

# returns the exit status and the output of benches/pattern.tcl on one made-up run, whose
# folder is the base run with the case's own files over it and those named in its drop removed
proc pattern {name} {
    global script cases runs
    set run [file join $runs $name]
    file delete -force $run
    file mkdir $run
    foreach path [glob -directory [file join $cases base] *.dat] {
        file copy $path $run
    }
    foreach path [glob -nocomplain -directory [file join $cases $name] *] {
        file copy -force $path $run
    }
    if {[file exists [file join $run drop]]} {
        set channel [open [file join $run drop]]
        foreach file [split [string trim [read $channel]] \n] {
            if {![string match #* $file]} {
                file delete [file join $run $file]
            }
        }
        close $channel
    }
    set status [catch {exec [info nameofexecutable] $script $run 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "no $name"
    }
    return $value
}

proc worst_row {output} {
    regexp -line {^worst error in row (\d+)$} $output -> row
    return $row
}

proc read_line {output row} {
    regexp -line "^read of row $row at \[^\n\]*$" $output line
    return $line
}

# the made-up runs come from tests/cases/pattern/make.tcl: row r falls from 16 uA by
# (200 + 4 k + r) nA at step k, the reads sit at given fractions of a step from their levels
test pattern-1.1 {figures of a clean run} -body {
    lassign [pattern base] status output
    list $status [figure $output decode_errors] [figure $output worst_error_steps] [worst_row $output] \
        [figure $output strobe_idle_v] [figure $output recovery_ns] [figure $output pattern_gap_ns]
} -result {0 0 0.2500 4 0.002 20 30.000}

# window edges: the step towards the larger current is taken upwards, the other downwards,
# and they differ by 4 nA in row 4 (12 kOhm), so a swapped side moves the edge
test pattern-2.1 {a read half a step above its level is not nearer another level} -body {
    lassign [pattern midpoint] status output
    list $status [figure $output decode_errors] [figure $output worst_error_steps] [worst_row $output]
} -result {0 0 0.5000 4}

test pattern-2.2 {a read just past half a step above its level is an error} -body {
    lassign [pattern past_midpoint] status output
    list $status [figure $output decode_errors] [figure $output worst_error_steps]
} -result {0 1 0.5001}

test pattern-2.3 {a read half a step below its level is not an error} -body {
    lassign [pattern midpoint_down] status output
    list $status [figure $output decode_errors] [figure $output worst_error_steps]
} -result {0 0 0.5000}

test pattern-2.4 {a read just past half a step below its level is an error} -body {
    lassign [pattern past_midpoint_down] status output
    list $status [figure $output decode_errors] [figure $output worst_error_steps]
} -result {0 1 0.5001}

# end levels use their one step on the open side too
test pattern-2.5 {a 20 kOhm read half its step below its level passes} -body {
    lassign [pattern end_low] status output
    list $status [figure $output decode_errors] [worst_row $output]
} -result {0 0 1}

test pattern-2.6 {a 20 kOhm read just past half its step below its level is an error} -body {
    lassign [pattern past_end_low] status output
    list $status [figure $output decode_errors] [worst_row $output]
} -result {0 1 1}

test pattern-2.7 {a 5 kOhm read half its step above its level passes} -body {
    lassign [pattern end_high] status output
    list $status [figure $output decode_errors] [worst_row $output]
} -result {0 0 0}

test pattern-2.8 {a 5 kOhm read just past half its step above its level is an error} -body {
    lassign [pattern past_end_high] status output
    list $status [figure $output decode_errors] [worst_row $output]
} -result {0 1 0}

# 12.565 uA at 20 kOhm over a step of 257 nA (row 1, 19 to 20 kOhm) is 48.89 steps, where a
# nearest-level rule would decode 0 A as 20 kOhm
test pattern-2.9 {a 20 kOhm read of a cleared node B is an error} -body {
    lassign [pattern cleared] status output
    list $status [figure $output decode_errors] [figure $output worst_error_steps] [worst_row $output]
} -result {0 1 48.8911 1}

# worst error
test pattern-3.1 {the worst error is found with the larger one last} -body {
    lassign [pattern worst_first] status output
    list $status [figure $output worst_error_steps] [worst_row $output]
} -result {0 0.4000 3}

test pattern-3.2 {the worst error is found with the larger one first} -body {
    lassign [pattern worst_last] status output
    list $status [figure $output worst_error_steps] [worst_row $output]
} -result {0 0.4000 1}

# strobes
test pattern-4.1 {a read without a strobe counts as an error} -body {
    lassign [pattern no_strobe] status output
    list $status [figure $output decode_errors] [read_line $output 2]
} -result {0 1 {read of row 2 at 6 kOhm: no strobe while asserted}}

test pattern-4.2 {a strobe after deassertion does not count} -body {
    lassign [pattern late_strobe] status output
    list $status [figure $output decode_errors] [read_line $output 2]
} -result {0 1 {read of row 2 at 6 kOhm: no strobe while asserted}}

# the strobe crosses half the supply midway between 0.5 V at 327.0 ns and 0.7 V at 327.1 ns,
# 27.05 ns after the assertion at 300 ns, where the current between 12.0 and 12.2 uA is 12.1 uA
test pattern-4.3 {strobe time and current are interpolated at the rising strobe} -body {
    lassign [pattern interpolated] status output
    list $status [read_line $output 0]
} -result {0 {read of row 0 at 5 kOhm: 12.1 uA at the strobe, 27.05 ns after assertion, -19.500 steps (levels 5 kOhm 16 uA, 6 kOhm 15.8 uA)}}

# idle strobe
test pattern-5.1 {the highest idle strobe, the larger bump first} -body {
    lassign [pattern idle_first] status output
    list $status [figure $output strobe_idle_v]
} -result {0 0.012}

test pattern-5.2 {the highest idle strobe, the larger bump last} -body {
    lassign [pattern idle_last] status output
    list $status [figure $output strobe_idle_v]
} -result {0 0.012}

test pattern-5.3 {a strobe after the first read is not idle} -body {
    lassign [pattern idle_after] status output
    list $status [figure $output strobe_idle_v]
} -result {0 0.011}

# recovery: 15 ns fails in every case below, so recovery_ns is 20 where 20 ns holds and 25 where not
test pattern-6.1 {a strobe 2 % early holds} -body {
    lassign [pattern delay_at_limit] status output
    list $status [figure $output recovery_ns]
} -result {0 20}

test pattern-6.2 {a strobe just over 2 % early does not} -body {
    lassign [pattern delay_past_limit] status output
    list $status [figure $output recovery_ns]
} -result {0 25}

test pattern-6.3 {a current a tenth of a step off holds} -body {
    lassign [pattern current_at_limit] status output
    list $status [figure $output recovery_ns]
} -result {0 20}

test pattern-6.4 {a current just over a tenth of a step off does not} -body {
    lassign [pattern current_past_limit] status output
    list $status [figure $output recovery_ns]
} -result {0 25}

test pattern-6.5 {a longer gap that fails puts the recovery above it} -body {
    lassign [pattern recovery_gap_fails] status output
    list $status [figure $output recovery_ns]
} -result {0 30}

test pattern-6.6 {gaps written longest first give the same recovery} -body {
    lassign [pattern recovery_reversed] status output
    list $status [figure $output recovery_ns]
} -result {0 20}

test pattern-6.7 {no recovery within the longest gap is said, and no figure printed} -body {
    lassign [pattern never_recovers] status output
    list $status [figure $output recovery_ns] [regexp -line {^no gap of the list recovers$} $output] \
        [regexp -line {^after a gap of 40 ns: no strobe, not recovered$} $output]
} -result {0 {no recovery_ns} 1 1}

# the current change of the 20 ns run of a case and its limit, both as the bench works them,
# from the case's files in a child interpreter that sources the bench
proc current_change {name} {
    global script cases
    set child [interp create]
    try {
        $child eval [list set argv0 current_change]
        $child eval [list source $script]
        $child eval [list set folder [file join $cases $name]]
        $child eval {
            set ladder [dict get [pattern::level_currents [file join $folder pattern_levels.dat]] 7]
            set step [expr {abs([lindex $ladder end] - [lindex $ladder end-1])}]
            set runs [pattern::transients [file join $folder pattern_recovery.dat] $pattern::recovery_columns]
            set rest [dict get [lindex [pattern::reads [lindex $runs 0 1]] 0] current]
            foreach run $runs {
                if {[lindex $run 0] == 20} {
                    set after [dict get [lindex [pattern::reads [lindex $run 1]] 1] current]
                }
            }
            list [expr {($after - $rest) / $step}] [expr {$pattern::current_tolerance * (1 + $pattern::rounding)}]
        }
    } finally {
        interp delete $child
    }
}

# a current change equal to its limit in doubles, and the next double of the current past it;
# a delay change cannot equal its limit in doubles (see tests/cases/pattern/make.tcl)
test pattern-6.8 {a current change exactly on its limit holds} -body {
    lassign [current_change current_on_limit] change limit
    lassign [pattern current_on_limit] status output
    list [expr {$change == $limit}] $status [figure $output recovery_ns]
} -result {1 0 20}

test pattern-6.9 {a current change one double past its limit does not} -body {
    lassign [current_change current_just_past_limit] change limit
    lassign [pattern current_just_past_limit] status output
    list [expr {$change > $limit && $change < $limit * (1 + 1e-12)}] $status [figure $output recovery_ns]
} -result {1 0 25}

# broken runs
foreach {number name message} {
    7.1 no_levels {cannot read *no_levels/pattern_levels.dat}
    7.2 no_reads {cannot read *no_reads/pattern_reads.dat}
    7.3 no_recovery {cannot read *no_recovery/pattern_recovery.dat}
    7.4 empty_reads {*pattern_reads.dat is empty}
    7.5 cut_reads {*pattern_reads.dat ends inside a line, so it was cut short}
    7.6 garbled_reads {*pattern_reads.dat line 3 holds '1,2000000000e+00', which is not a number}
    7.7 nan_reads {*pattern_reads.dat line 6 holds 'nan', which is not a number}
    7.8 seven_levels {*pattern_levels.dat holds 7 rows, not 8}
    7.9 seven_reads {the pattern holds 7 reads, not 8}
    7.10 ends_in_read {the transient ends inside a read}
    7.11 back_in_time {*pattern_reads.dat line 12 goes back in time to *}
    7.12 two_patterns {*pattern_reads.dat holds 2 transients, not 1}
    7.13 rest_without_strobe {the read from rest gave no strobe}
    7.14 recovery_without_rest {the recovery does not start with the read from rest (gap 0), but with a gap of 10 ns}
} {
    test pattern-$number "a broken run fails: $name" -body {
        lassign [pattern $name] status output
        list $status [string match "pattern: $message\nchild process exited abnormally" $output]
    } -result {1 1}
}

test pattern-7.15 {a missing folder fails} -body {
    set status [catch {exec [info nameofexecutable] $script [file join $cases none] 2>@1} output]
    list $status [string match "pattern: cannot read *none/pattern_levels.dat\nchild process exited abnormally" $output]
} -result {1 1}

test pattern-7.16 {a call without a folder is a usage error} -body {
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    list $status $output
} -result {1 {usage: tclsh benches/pattern.tcl RUN_FOLDER
child process exited abnormally}}

cleanupTests
