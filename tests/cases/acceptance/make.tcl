#!/usr/bin/env tclsh
# writes the made-up samples of tests/acceptance.test into this folder, each a folder
# holding the levels.dat of one run of the levels bench

set here [file dirname [file normalize [info script]]]
set columns {res-sweep row v_supply i_supply i_bitline}

# row r starts at start uA and falls by (200 + k) nA at step k, except at the steps given
proc block {number start {changes {}}} {
    global columns
    set text ""
    foreach name $columns {
        append text [format " %-17s" $name]
    }
    append text "\n"
    set bitline [expr {$start * 1e-6}]
    for {set k 0} {$k < 16} {incr k} {
        foreach value [list [expr {5000 + 1000 * $k}] $number 1.2 4.5e-6 $bitline] {
            append text [format " %.10e " $value]
        }
        append text "\n"
        set step [expr {(200 + $k) * 1e-9}]
        if {[dict exists $changes $k]} {
            set step [dict get $changes $k]
        }
        set bitline [expr {$bitline - $step}]
    }
    return $text
}

# eight rows, row 0 starting at start uA, the others 0.1 uA apart; steps is a dict of row
# to {step amount}
proc column {start steps order} {
    set blocks [dict create]
    for {set number 0} {$number < 8} {incr number} {
        set changes [expr {[dict exists $steps $number] ? [dict get $steps $number] : {}}]
        dict set blocks $number [block $number [expr {$start + 0.1 * $number}] $changes]
    }
    set text ""
    foreach number $order {
        append text [dict get $blocks $number]
    }
    return $text
}

proc write {name text} {
    global here
    file mkdir [file join $here $name]
    set channel [open [file join $here $name levels.dat] w]
    puts -nonewline $channel "* case $name, written by tests/cases/acceptance/make.tcl\n$text"
    close $channel
}

set forward {0 1 2 3 4 5 6 7}
set backward {7 6 5 4 3 2 1 0}

# the smallest step in row 2 and the next in row 5, then the other way round, in both orders
write row2_forward [column 16 {2 {4 150e-9} 5 {9 160e-9}} $forward]
write row2_backward [column 16 {2 {4 150e-9} 5 {9 160e-9}} $backward]
write row5_forward [column 16 {2 {4 160e-9} 5 {9 150e-9}} $forward]
write row5_backward [column 16 {2 {4 160e-9} 5 {9 150e-9}} $backward]

# three samples whose statistics are known: smallest steps of 150, 160 and 170 nA, row 0
# at 15.9, 16.0 and 16.1 uA at 5 kOhm and at 12.795, 12.895 and 12.895 uA at 20 kOhm
write three_0 [column 15.9 {3 {0 150e-9}} $forward]
write three_1 [column 16.0 {3 {0 160e-9}} $forward]
write three_2 [column 16.1 {0 {0 300e-9} 6 {0 170e-9}} $forward]

# output that must fail
write cut_short [string range [column 16 {} $forward] 0 end-9]
write garbled [regsub {( 1\.20+e\+00  \S+ ) \S+ \n} [column 16 {} $forward] "\\1 nan \n"]
write seven_rows [column 16 {} {0 1 2 3 4 5 6}]
