package require tcltest
namespace import ::tcltest::*

# progress of pausense: the lines themselves, the sweep's slices and the sweep's counts;
# no ngspice run
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common spec runs device model size sweep} {
    source [file join $root lib pausense $library.tcl]
}
set scratch [makeDirectory progress_cases]

# a script in its own tclsh with the libraries, stderr and stdout together
proc child {script {environment {}}} {
    global root
    set text ""
    foreach library {common spec runs device model size sweep} {
        append text "source [list [file join $root lib pausense $library.tcl]]\n"
    }
    append text "if {\[catch {$script} message\]} {puts stderr \$message; exit 1}\n"
    set path [makeFile $text child.tcl]
    set log [makeFile "" child.log]
    set status [catch {exec env {*}$environment [info nameofexecutable] $path >& $log}]
    set channel [open $log]
    fconfigure $channel -translation binary
    set output [string trimright [read $channel] \n]
    close $channel
    list $status $output
}

# lines on a log and on a terminal
test progress-1.1 {on a log every line is whole} -body {
    child {
        set pausense::terminal 0
        set pausense::interval 0
        pausense::progress "runs: 1 of 3 runs done"
        pausense::progress "runs: 2 of 3 runs done"
        pausense::progress "runs: 3 of 3 runs done" 1
        pausense::progress_end
    }
} -result [list 0 "runs: 1 of 3 runs done\nruns: 2 of 3 runs done\nruns: 3 of 3 runs done"]

test progress-1.2 {a line held back by the interval is printed at the end} -body {
    child {
        set pausense::terminal 0
        set pausense::interval 100000
        pausense::progress "walk: 0 of 20000"
        pausense::progress "walk: 10 of 20000"
        pausense::progress "walk: 20 of 20000"
        pausense::progress_end
    }
} -result [list 0 "walk: 0 of 20000\nwalk: 20 of 20000"]

test progress-1.3 {a line held back is printed by the timer while the event loop waits} -body {
    child {
        set pausense::terminal 0
        set pausense::interval 300
        pausense::progress "sweep: 1 of 4 points done"
        pausense::progress "sweep: 2 of 4 points done"
        after 1000 {set ::over 1}
        vwait ::over
        puts stderr waited
        pausense::progress_end
    }
} -result [list 0 "sweep: 1 of 4 points done\nsweep: 2 of 4 points done\nwaited"]

test progress-1.4 {on a terminal the line is rewritten and closed at the end} -body {
    child {
        set pausense::terminal 1
        pausense::progress "runs: 1 of 2 runs done"
        pausense::progress "runs: 2 of 2 runs done" 1
        pausense::progress_end
        puts -nonewline stderr closed
    }
} -result [list 0 "\rruns: 1 of 2 runs done\rruns: 2 of 2 runs done\nclosed"]

test progress-1.5 {stderr of a test is not a terminal} -body {
    set pausense::terminal
} -result 0

# the sweep's parent with stand-in slices in a project of its own
proc stand_in {name body} {
    global scratch
    set project [file join $scratch $name]
    file delete -force $project
    file mkdir [file join $project lib pausense]
    set channel [open [file join $project lib pausense sweep.tcl] w]
    puts $channel "lassign \$argv root spec_path slice slices out\nset half [expr {[sweep::planned] / 2}]"
    puts $channel $body
    close $channel
    return $project
}

set counting {
    foreach done [list 0 [expr {$half / 3}] [expr {2 * $half / 3}] $half] {
        puts "progress $done $half"
        flush stdout
        after 400
    }
    set channel [open $out w]
    puts $channel "4 6 6 8 4 1.0$slice 1e-7 1e-7 30 0.5 0.1 0.3 1.5e-7 300"
    puts $channel "left_out 2 $slice"
    close $channel
}

test progress-2.1 {the sweep prints whole lines of points done while its slices run} -body {
    set project [stand_in counting $counting]
    lassign [child "set pausense::interval 0
        lassign \[size::sweep [list $project] spec.tcl [list [file join $scratch counting_run]]\] points left
        puts \$points
        puts \$left" {PAUSENSE_JOBS=2}] status output
    set lines [split $output \n]
    set counts [lrange $lines 0 end-2]
    list $status [string first \r $output] [expr {[llength $counts] >= 3}] \
        [llength [lsearch -all -not -regexp $counts {^sweep: \d+ of 776160 points done$}]] \
        [lindex $counts end] [lindex $lines end-1] [lindex $lines end]
} -result {0 -1 1 0 {sweep: 776160 of 776160 points done} {{4 6 6 8 4 1.00 1e-7 1e-7 30 0.5 0.1 0.3 1.5e-7 300} {4 6 6 8 4 1.01 1e-7 1e-7 30 0.5 0.1 0.3 1.5e-7 300}} {undrawable 4 unsolved 1}}

test progress-2.2 {a slice that fails ends the sweep with its message} -body {
    set project [stand_in failing "if {\$slice == 1} {puts stderr {sweep slice 1: the model is garbled}; exit 1}\n$counting"]
    child "size::sweep [list $project] spec.tcl [list [file join $scratch failing_run]]" {PAUSENSE_JOBS=2}
} -match glob -result {1 {*sweep slice failed: sweep slice 1: the model is garbled}}

test progress-2.4 {a slice killed by SIGINT names the signal} -body {
    set project [stand_in interrupted "if {\$slice == 1} {exec kill -INT \[pid\]; after 5000}\n$counting"]
    child "size::sweep [list $project] spec.tcl [list [file join $scratch interrupted_run]]" {PAUSENSE_JOBS=2}
} -match glob -result {1 {*sweep slice failed: slice 1 was killed by SIGINT (interrupt) and printed nothing}}

test progress-2.5 {a slice that exits with a status and prints nothing names the status} -body {
    set project [stand_in silent "if {\$slice == 0} {exit 3}\n$counting"]
    child "size::sweep [list $project] spec.tcl [list [file join $scratch silent_run]]" {PAUSENSE_JOBS=2}
} -match glob -result {1 {*sweep slice failed: slice 0 exited with status 3 and printed nothing}}

test progress-2.3 {a slice that writes no count of the points left out fails} -body {
    set project [stand_in uncounted {
        puts "progress $half $half"
        set channel [open $out w]
        puts $channel "4 6 6 8 4 1.00 1e-7 1e-7 30 0.5 0.1 0.3 1.5e-7 300"
        close $channel
    }]
    child "size::sweep [list $project] spec.tcl [list [file join $scratch uncounted_run]]" {PAUSENSE_JOBS=2}
} -match glob -result {1 {*has no count of the points left out}}

# the slices' counts on a narrowed grid, against the points of the sweep before the counts
set spec [spec::load [file join $root spec read_path.tcl]]
set devices [device::load [file join $root model params.tcl]]

proc narrowed {script} {
    set saved {}
    foreach name {mp1_widths mn1_widths mn1_lengths vread_low vread_high} {
        lappend saved $name [set sweep::$name]
    }
    set sweep::mp1_widths {4}
    set sweep::mn1_widths {6 8}
    set sweep::mn1_lengths {6}
    set sweep::vread_low 0.95
    set sweep::vread_high 1.00
    set failed [catch {uplevel 1 $script} result options]
    foreach {name value} $saved {
        set sweep::$name $value
    }
    return -options $options $result
}

proc record {slice done planned} {
    lappend ::reports($slice) [list $done $planned]
}

test progress-3.1 {the slices count every point of the sweep once and keep its points} -body {
    array unset ::reports
    narrowed {
        set lines {}
        foreach slice {0 1} {
            foreach line [sweep::slice $root $devices $spec $slice 2 [list record $slice]] {
                lappend lines "$slice $line"
            }
        }
        set planned [sweep::planned]
    }
    set channel [open [file join $root tests cases sweep narrow.txt]]
    set reference [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set ends {}
    set rising 1
    foreach slice {0 1} {
        lappend ends [lindex $::reports($slice) end]
        set previous -1
        foreach report $::reports($slice) {
            set rising [expr {$rising && [lindex $report 0] >= $previous}]
            set previous [lindex $report 0]
        }
    }
    list $planned $ends $rising [expr {$lines eq $reference}]
} -result {588 {{294 294} {294 294}} 1 1}

test progress-3.2 {the whole sweep plans the points that doc/sizing.md counts} -body {
    sweep::planned
} -result 776160

cleanupTests
