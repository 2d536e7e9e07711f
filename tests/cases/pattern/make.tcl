#!/usr/bin/env tclsh
# writes the made-up runs of tests/pattern.test into folders beside this script

set here [file dirname [file normalize [info script]]]
set stored {5000 20000 6000 19000 12000 13000 7000 18000}
set supply 1.2
set digits 10

# row r starts at 16 uA at 5 kOhm and falls by (200 + 4 k + r) nA at step k
proc ladder {row} {
    set currents {}
    set current 16e-6
    for {set k 0} {$k < 16} {incr k} {
        lappend currents $current
        set current [expr {$current - (200 + 4 * $k + $row) * 1e-9}]
    }
    return $currents
}

proc level_current {row ohm} {
    lindex [ladder $row] [expr {($ohm - 5000) / 1000}]
}

# the step of row r from level ohm towards the larger current, or towards the smaller one
proc step {row ohm side} {
    set index [expr {($ohm - 5000) / 1000}]
    set ladder [ladder $row]
    if {$side eq "up"} {
        return [expr {[lindex $ladder $index-1] - [lindex $ladder $index]}]
    }
    return [expr {[lindex $ladder $index] - [lindex $ladder $index+1]}]
}

proc header {columns} {
    set text ""
    foreach name $columns {
        append text [format " %-17s" $name]
    }
    return "$text\n"
}

proc line {values} {
    global digits
    set text ""
    foreach value $values {
        append text [format " %.${digits}e " $value]
    }
    return "$text\n"
}

# moved gives the 20 kOhm current of some rows in place of the ladder's
proc levels_text {{rows {0 1 2 3 4 5 6 7}} {moved {}}} {
    set text "* level currents, made up by tests/cases/pattern/make.tcl\n"
    foreach row $rows {
        append text [header {res-sweep row i_bitline}]
        set ohm 5000
        set currents [ladder $row]
        if {[dict exists $moved $row]} {
            lset currents end [dict get $moved $row]
        }
        foreach current $currents {
            append text [line [list $ohm $row $current]]
            incr ohm 1000
        }
    }
    return $text
}

# a signal as corners {time value ...}, linear in between and flat beyond its ends
proc value_at {corners time} {
    set previous ""
    foreach {t v} $corners {
        if {$time <= $t} {
            if {$previous eq ""} {
                return $v
            }
            lassign $previous t0 v0
            return [expr {$t == $t0 ? $v : $v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    return [lindex $previous 1]
}

# reads as a list of dicts: start, end (s), delay (s to the strobe, or "" for none), current (A)
# held from 1 ns after assertion; the bitline idles at 0 between reads. idle gives extra
# strobe corners {time volts ...} outside the reads.
proc transient {reads {idle {}} {stop ""}} {
    global supply
    set enable [list 0 $supply]
    set strobe [list 0 0]
    set current [list 0 0]
    foreach read $reads {
        set start [dict get $read start]
        set end [dict get $read end]
        lappend enable [expr {$start - 50e-12}] $supply [expr {$start + 50e-12}] 0 \
            [expr {$end - 50e-12}] 0 [expr {$end + 50e-12}] $supply
        if {[dict get $read delay] ne ""} {
            set rise [expr {$start + [dict get $read delay]}]
            set fall [expr {max($end, $rise + 100e-12)}]
            lappend strobe [expr {$rise - 50e-12}] 0 [expr {$rise + 50e-12}] $supply \
                [expr {$fall + 50e-12}] $supply [expr {$fall + 150e-12}] 0
        }
        lappend current $start 0 [expr {$start + 1e-9}] [dict get $read current] \
            $end [dict get $read current] [expr {$end + 1e-9}] 0
    }
    foreach {t v} $idle {
        lappend strobe [expr {$t - 1e-9}] 0 $t $v [expr {$t + 1e-9}] 0
    }
    set strobe [lsort -real -stride 2 -index 0 $strobe]
    if {$stop eq ""} {
        set stop [expr {[dict get [lindex $reads end] end] + 2e-9}]
    }

    set times [list $stop]
    foreach corners [list $enable $strobe $current] {
        foreach {t v} $corners {
            if {$t >= 0 && $t <= $stop} {
                lappend times $t
            }
        }
    }
    set points {}
    foreach time [lsort -real -unique $times] {
        lappend points [list $time $supply [value_at $enable $time] [value_at $strobe $time] [value_at $current $time]]
    }
    return $points
}

proc points_text {points {gap ""}} {
    set text ""
    foreach point $points {
        if {$gap ne ""} {
            set point [linsert $point 1 $gap]
        }
        append text [line $point]
    }
    return $text
}

# the pattern: read k of row k at t = 300 + 75 k ns for 45 ns, strobe after 27 ns, each current
# given in steps from its level (positive towards the larger current)
proc pattern_reads {errors args} {
    global stored
    set reads {}
    foreach row {0 1 2 3 4 5 6 7} error $errors {
        set ohm [lindex $stored $row]
        set own [level_current $row $ohm]
        if {$error >= 0} {
            set side [expr {$ohm == 5000 ? "down" : "up"}]
        } else {
            set side [expr {$ohm == 20000 ? "up" : "down"}]
        }
        set start [expr {300e-9 + 75e-9 * $row}]
        lappend reads [dict create start $start end [expr {$start + 45e-9}] delay 27e-9 \
            current [expr {$own + $error * [step $row $ohm $side]}]]
    }
    foreach {index key value} $args {
        set read [lindex $reads $index]
        dict set read $key $value
        lset reads $index $read
    }
    return $reads
}

proc reads_text {reads {idle {}}} {
    return "* read pattern, made up by tests/cases/pattern/make.tcl\n[header {time supply_v enable strobe i_bitline}][points_text [transient $reads $idle]]"
}

# recovery: the read from rest of row 7 at 20 kOhm, and runs with a read of row 0 first; runs
# maps a gap in ns to the strobe delay (s) and current (A) of its second read
proc recovery_text {rest runs} {
    set columns {time gap supply_v enable strobe i_bitline}
    set text "* recovery, made up by tests/cases/pattern/make.tcl\n"
    if {$rest ne ""} {
        lassign $rest delay current
        append text [header $columns]
        append text [points_text [transient [list [dict create start 2e-9 end 47e-9 delay $delay current $current]]] 0]
    }
    foreach {gap run} $runs {
        lassign $run delay current
        set second [expr {2e-9 + 45e-9 + $gap * 1e-9}]
        set reads [list [dict create start 2e-9 end 47e-9 delay 26e-9 current 16e-6] \
            [dict create start $second end [expr {$second + 45e-9}] delay $delay current $current]]
        append text [header $columns]
        append text [points_text [transient $reads] $gap]
    }
    return $text
}

# read from rest of row 7: 27 ns and 12.9 uA; the 19 to 20 kOhm step of row 7 is 267 nA
set rest_delay 27e-9
set rest_current 12.9e-6
set tenth [expr {0.1 * [step 7 20000 up]}]
proc runs {args} {
    global rest_delay rest_current
    set runs {}
    foreach gap {10 15 20 25 30 40} {
        lappend runs $gap [list $rest_delay $rest_current]
    }
    foreach {gap delay current} $args {
        set index [expr {[lsearch -exact $runs $gap] + 1}]
        lset runs $index [list $delay $current]
    }
    return $runs
}

proc write {name files} {
    global here
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} $files {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# a case holds only the files that differ from base, and a file drop that names those left out
proc case {name args} {
    global rest_delay rest_current
    if {$name eq "base"} {
        write base [dict create \
            pattern_levels.dat [levels_text] \
            pattern_reads.dat [reads_text [pattern_reads {0.1 -0.2 0.05 -0.1 0.25 -0.05 0.1 -0.15}] {100e-9 0.002}] \
            pattern_recovery.dat [recovery_text [list $rest_delay $rest_current] [runs 10 21e-9 11e-6 15 26e-9 12.85e-6]]]
        return
    }
    set files [dict create]
    foreach {file text} $args {
        if {$text eq "missing"} {
            if {![dict exists $files drop]} {
                dict set files drop "# files left out of this case, written by tests/cases/pattern/make.tcl\n"
            }
            dict append files drop "$file\n"
        } else {
            dict set files $file $text
        }
    }
    write $name $files
}

# a clean run: no error, worst 0.25 steps in row 4, idle strobe 2 mV, recovered from 20 ns
case base

# a read exactly half a step up, and just past it
case midpoint pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 0.5 0 0 0}]]
case past_midpoint pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 0.5001 0 0 0}]]
case midpoint_down pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 -0.5 0 0 0}]]
case past_midpoint_down pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 -0.5001 0 0 0}]]

# the end levels: 20 kOhm (row 1) below its level and 5 kOhm (row 0) above it
case end_low pattern_reads.dat [reads_text [pattern_reads {0 -0.5 0 0 0 0 0 0}]]
case past_end_low pattern_reads.dat [reads_text [pattern_reads {0 -0.5001 0 0 0 0 0 0}]]
case end_high pattern_reads.dat [reads_text [pattern_reads {0.5 0 0 0 0 0 0 0}]]
case past_end_high pattern_reads.dat [reads_text [pattern_reads {0.5001 0 0 0 0 0 0 0}]]

# a 20 kOhm read at 0 A, as from a cleared node B sampled at assertion
case cleared pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 0 0 0 0} 1 current 0.0]]

# the worst error in either order
case worst_first pattern_reads.dat [reads_text [pattern_reads {0 0.3 0 -0.4 0 0 0 0}]]
case worst_last pattern_reads.dat [reads_text [pattern_reads {0 -0.4 0 0.3 0 0 0 0}]]

# a read without a strobe, and one whose strobe rises only after deassertion
case no_strobe pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 0 0 0 0} 2 delay ""]]
case late_strobe pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 0 0 0 0} 2 delay 46e-9]]

# the idle strobe: the larger of two bumps before the first read, in both orders, and a bump
# after the first read that does not count
case idle_first pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 0 0 0 0}] {50e-9 0.012 150e-9 0.011}]
case idle_last pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 0 0 0 0}] {50e-9 0.011 150e-9 0.012}]
case idle_after pattern_reads.dat [reads_text [pattern_reads {0 0 0 0 0 0 0 0}] {50e-9 0.011 350e-9 0.5}]

# the strobe at half the supply between two points, 0.5 V at 327.0 ns and 0.7 V at 327.1 ns, so at
# 327.05 ns, and the current 12.0 uA and 12.2 uA there, so sampled at 12.1 uA
set reads [pattern_reads {0 0 0 0 0 0 0 0}]
set points [transient $reads]
set hand {}
foreach point $points {
    lassign $point time
    if {$time < 326.9e-9 || $time > 327.2e-9} {
        lappend hand $point
    }
}
lappend hand {326.9e-9 1.2 0 0 12.0e-6} {327.0e-9 1.2 0 0.5 12.0e-6} {327.1e-9 1.2 0 0.7 12.2e-6} \
    {327.2e-9 1.2 0 1.2 12.2e-6}
set hand [lsort -real -index 0 $hand]
case interpolated pattern_reads.dat \
    "* read pattern, made up by tests/cases/pattern/make.tcl\n[header {time supply_v enable strobe i_bitline}][points_text $hand]"

# recovery: the strobe delay 2 % early and just past it, the current a tenth of a step high and
# just past it, at 20 ns after a failed 15 ns
set early [expr {$rest_delay * 0.98}]
set too_early [expr {$rest_delay * 0.9799}]
set high [expr {$rest_current + $tenth}]
set too_high [expr {$rest_current + 1.001 * $tenth}]
case delay_at_limit pattern_recovery.dat [recovery_text [list $rest_delay $rest_current] [runs 10 21e-9 11e-6 15 26e-9 11e-6 20 $early $rest_current]]
case delay_past_limit pattern_recovery.dat [recovery_text [list $rest_delay $rest_current] [runs 10 21e-9 11e-6 15 26e-9 11e-6 20 $too_early $rest_current]]
case current_at_limit pattern_recovery.dat [recovery_text [list $rest_delay $rest_current] [runs 10 21e-9 11e-6 15 26e-9 11e-6 20 $rest_delay $high]]
case current_past_limit pattern_recovery.dat [recovery_text [list $rest_delay $rest_current] [runs 10 21e-9 11e-6 15 26e-9 11e-6 20 $rest_delay $too_high]]

# the current change exactly on its limit, (current - rest) / step equal to 0.1 (1 + 1e-6) in
# doubles as the bench works it, and the next double of the current past it. currents near 13 uA
# are whole multiples of 2^-69 A, so the change is D / S rounded, with D and S the change and the
# step in that unit. the 20 kOhm current of row 7 is moved down until the limit, M / 2^56, lies
# within half its last place of some D / S, worked in integers, and both files carry 17 digits.
# the delay change, a double near 1 less 1, is a multiple of 2^-53 and cannot equal
# 0.02 (1 + 1e-6), whose lowest set bit is 2^-57, so the delay has no case on its limit.
set limit [expr {0.1 * (1 + 1e-6)}]
set scale [expr {2 ** 69}]
set whole [expr {2 ** 56}]
set numerator [expr {entier($limit * $whole)}]
set lower [expr {entier([lindex [ladder 7] end-1] * $scale)}]
set first [expr {$lower - entier([lindex [ladder 7] end] * $scale)}]
set rest [expr {entier($rest_current * $scale)}]
set advance [expr {10 * $numerator - $whole}]
set best ""
for {set offset 0} {$offset < 10} {incr offset} {
    set step [expr {$first + $offset}]
    set remainder [expr {($numerator * $step) % $whole}]
    set window [expr {$whole - $step / 2 + 1}]
    set tens [expr {$remainder >= $window ? 0 : ($window - $remainder + $advance - 1) / $advance}]
    set step [expr {$step + 10 * $tens}]
    if {$best eq "" || $step < $best} {
        set best $step
    }
}
set change [expr {($numerator * $best + $whole / 2) / $whole}]
set level [expr {double($lower - $best) / $scale}]
set on_limit [expr {double($rest + $change) / $scale}]
set past_limit [expr {double($rest + $change + 1) / $scale}]
set step [expr {[lindex [ladder 7] end-1] - $level}]
if {($on_limit - $rest_current) / $step != $limit || ($past_limit - $rest_current) / $step <= $limit} {
    error "the currents of row 7 put no current change exactly on its limit"
}
set digits 17
set levels [levels_text {0 1 2 3 4 5 6 7} [dict create 7 $level]]
case current_on_limit pattern_levels.dat $levels pattern_recovery.dat \
    [recovery_text [list $rest_delay $rest_current] [runs 10 21e-9 11e-6 15 26e-9 11e-6 20 $rest_delay $on_limit]]
case current_just_past_limit pattern_levels.dat $levels pattern_recovery.dat \
    [recovery_text [list $rest_delay $rest_current] [runs 10 21e-9 11e-6 15 26e-9 11e-6 20 $rest_delay $past_limit]]
set digits 10

# a gap that holds below one that does not: the recovery starts above the failed one
case recovery_gap_fails pattern_recovery.dat [recovery_text [list $rest_delay $rest_current] [runs 10 21e-9 11e-6 25 20e-9 11e-6]]

# the gaps written longest first give the same recovery
set runs [runs 10 21e-9 11e-6 15 26e-9 12.85e-6]
set reversed {}
foreach {gap run} $runs {
    set reversed [linsert $reversed 0 $gap $run]
}
case recovery_reversed pattern_recovery.dat [recovery_text [list $rest_delay $rest_current] $reversed]

# no gap recovers; the longest one has no strobe
case never_recovers pattern_recovery.dat [recovery_text [list $rest_delay $rest_current] [runs 40 "" 0]]

# broken files
case no_levels pattern_levels.dat missing
case no_reads pattern_reads.dat missing
case no_recovery pattern_recovery.dat missing
case empty_reads pattern_reads.dat ""
set text [reads_text [pattern_reads {0 0 0 0 0 0 0 0}]]
case cut_reads pattern_reads.dat [string range $text 0 end-20]
case garbled_reads pattern_reads.dat [regsub {1\.2000000000e\+00} $text {1,2000000000e+00}]
set lines [split $text \n]
set fields [regexp -all -inline {\S+} [lindex $lines 5]]
case nan_reads pattern_reads.dat [join [lreplace $lines 5 5 " [join [lreplace $fields end end nan] "  "] "] \n]
case seven_levels pattern_levels.dat [levels_text {0 1 2 3 4 5 6}]
case seven_reads pattern_reads.dat [reads_text [lrange [pattern_reads {0 0 0 0 0 0 0 0}] 0 6]]
case ends_in_read pattern_reads.dat "* cut in a read\n[header {time supply_v enable strobe i_bitline}][points_text [transient [pattern_reads {0 0 0 0 0 0 0 0}] {} 860e-9]]"
case back_in_time pattern_reads.dat [join [lreplace $lines 10 11 [lindex $lines 11] [lindex $lines 10]] \n]
case two_patterns pattern_reads.dat "$text[header {time supply_v enable strobe i_bitline}][points_text [transient [pattern_reads {0 0 0 0 0 0 0 0}]]]"
case rest_without_strobe pattern_recovery.dat [recovery_text [list "" $rest_current] [runs]]
case recovery_without_rest pattern_recovery.dat [recovery_text "" [runs]]
