# ngspice runs spread over the cores, one folder and one thread a run

namespace eval runs {
    variable running 0
    variable done 0
    variable planned 0
    variable failures {}
    variable label ""
}

# the cores this process may use; nproc obeys OMP_NUM_THREADS and OMP_THREAD_LIMIT, which
# the Makefile sets to 1 for ngspice, so both are removed from its environment
proc runs::cores {} {
    global env
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] \
            || ![string is integer -strict $count] || $count < 1} {
        error "cannot count the cores with nproc: $count"
    }
    if {[info exists env(PAUSENSE_JOBS)]} {
        if {[catch {pausense::decimal $env(PAUSENSE_JOBS) integer} jobs] || $jobs < 1} {
            error "PAUSENSE_JOBS is '$env(PAUSENSE_JOBS)', not a count of cores"
        }
        set count [expr {min($jobs, $count)}]
    }
    return $count
}

# folder for one run, holding the deck and the kit's start-up file
proc runs::prepare {folder deck} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "no ngspice start-up file at $spiceinit"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]

    # ngspice 45 starts two OpenMP threads whatever OMP_NUM_THREADS says
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    # klu as in the sign-off's decks, which halves the runs of the extracted column
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 ".options klu"] \n]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# runs every {folder deck} pair, at most the machine's cores at once; returns
# nothing, and fails with the first runs that failed
proc runs::run {jobs {label runs}} {
    variable running
    variable done
    variable planned
    variable failures
    variable queue
    global env

    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set queue {}
    foreach {folder deck} $jobs {
        prepare $folder $deck
        lappend queue $folder
    }
    set running 0
    set done 0
    set planned [llength $queue]
    set failures {}
    set runs::label $label
    if {$planned == 0} {
        return
    }
    set limit [cores]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            start $folder
        }
        vwait runs::running
    }
    pausense::progress_end
    if {[llength $failures] > 0} {
        error "[llength $failures] of $planned ngspice runs failed, first in [lindex $failures 0]"
    }
}

proc runs::start {folder} {
    variable running
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b run.sp 2>@1" r]
    cd $here
    set log [open [file join $folder run.log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list runs::finish $channel $log $folder]
    incr running
}

proc runs::finish {channel log folder} {
    variable running
    variable done
    variable planned
    variable failures
    variable label
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    if {!$failed} {
        set failed [failed_log [file join $folder run.log]]
    }
    if {$failed} {
        lappend failures $folder
    }
    incr done
    pausense::progress "$label: $done of [pausense::count $planned run] done" [expr {$done == $planned}]
    incr running -1
}

# ngspice can end with status 0 after an error in a deck
proc runs::failed_log {path} {
    if {![file readable $path]} {
        return 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach pattern {
        {(?n)^Error}
        {(?n)error: }
        {(?n)^\s*Simulation interrupted}
        {(?n)Timestep too small}
        {(?n)doAnalyses: }
        {(?n)could not find a valid modelname}
        {(?n)no such vector}
        {(?n)measure .* failed}
    } {
        if {[regexp -nocase $pattern $text]} {
            return 1
        }
    }
    return 0
}

# values printed by a deck as "name = number", in the order printed
proc runs::values {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "no log in $folder"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value] || abs($value) > 1.7976931348623157e308} {
            error "$folder printed $name = $value, which is not a number"
        }
        dict lappend result $name $value
    }
    return $result
}
