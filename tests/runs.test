package require tcltest
namespace import ::tcltest::*

# the count of cores that pausense spreads its runs and slices over, in a tclsh of its
# own under the OpenMP variables of the Makefile and under a narrower affinity
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv

proc cores {environment {cpus ""}} {
    global root
    set script [makeFile "source [list [file join $root lib pausense common.tcl]]
        source [list [file join $root lib pausense runs.tcl]]
        if {\[catch {puts \[runs::cores\]} message\]} {puts stderr \$message; exit 1}" cores.tcl]
    set command [list env -u PAUSENSE_JOBS -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT {*}$environment]
    if {$cpus ne ""} {
        lappend command taskset -c $cpus
    }
    set status [catch {exec {*}$command [info nameofexecutable] $script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# the cores this process may use, from its affinity
proc allowed {} {
    set channel [open /proc/self/status]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)$} $text -> list]} {
        error "/proc/self/status has no Cpus_allowed_list"
    }
    set cpus {}
    foreach range [split $list ,] {
        lassign [split $range -] first last
        if {$last eq ""} {
            set last $first
        }
        for {set cpu $first} {$cpu <= $last} {incr cpu} {
            lappend cpus $cpu
        }
    }
    return $cpus
}

set cpus [allowed]

test runs-1.1 {OMP_NUM_THREADS=1 of the Makefile leaves the count of allowed cores} -body {
    cores {OMP_NUM_THREADS=1}
} -result [list 0 [llength $cpus]]

test runs-1.2 {OMP_THREAD_LIMIT=1 leaves it as well} -body {
    cores {OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1}
} -result [list 0 [llength $cpus]]

test runs-1.3 {the affinity of the process is obeyed, the OpenMP variables are not} -body {
    if {[llength $cpus] < 2} {
        error "this process may use [llength $cpus] core, and the case needs two"
    }
    list [cores {OMP_NUM_THREADS=1} [join [lrange $cpus 0 1] ,]] [cores {} [lindex $cpus 0]]
} -result {{0 2} {0 1}}

test runs-1.4 {PAUSENSE_JOBS caps the count and never raises it} -body {
    list [cores {OMP_NUM_THREADS=1 PAUSENSE_JOBS=1}] [cores [list OMP_NUM_THREADS=1 PAUSENSE_JOBS=[llength $cpus]]] \
        [cores [list PAUSENSE_JOBS=[expr {[llength $cpus] + 1}]]]
} -result [list {0 1} [list 0 [llength $cpus]] [list 0 [llength $cpus]]]

test runs-1.5 {a PAUSENSE_JOBS that is not a count fails} -body {
    list [cores {PAUSENSE_JOBS=0}] [cores {PAUSENSE_JOBS=two}]
} -result {{1 {PAUSENSE_JOBS is '0', not a count of cores}} {1 {PAUSENSE_JOBS is 'two', not a count of cores}}}

# a leading zero is decimal: 010 is ten cores, capped at two, and 08, which Tcl refuses as
# octal, is eight; a hexadecimal count is refused
test runs-1.7 {PAUSENSE_JOBS with a leading zero reads as decimal, a hexadecimal one fails} -body {
    if {[llength $cpus] < 2} {
        error "this process may use [llength $cpus] core, and the case needs two"
    }
    set two [join [lrange $cpus 0 1] ,]
    list [cores {PAUSENSE_JOBS=010} $two] [cores {PAUSENSE_JOBS=08} $two] [cores {PAUSENSE_JOBS=01} $two] \
        [cores {PAUSENSE_JOBS=0x2} $two]
} -result {{0 2} {0 2} {0 1} {1 {PAUSENSE_JOBS is '0x2', not a count of cores}}}

test runs-1.6 {without nproc the count fails} -body {
    cores [list PATH=[makeDirectory empty_path]]
} -match glob -result {1 {cannot count the cores with nproc: *}}

# the solver of every deck, as in the sign-off's decks
test runs-2.1 {a prepared deck keeps its title first and selects klu below it} -setup {
    source [file join $root lib pausense runs.tcl]
    set folder [file join $root build tests runs_prepare]
} -body {
    runs::prepare $folder "title of the deck\nr1 a 0 1k\n.end\n"
    set channel [open [file join $folder run.sp]]
    set lines [split [read $channel] \n]
    close $channel
    lrange $lines 0 2
} -cleanup {
    file delete -force $folder
} -result {{title of the deck} {.options klu} {r1 a 0 1k}}

cleanupTests
