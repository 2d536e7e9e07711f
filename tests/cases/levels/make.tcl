#!/usr/bin/env tclsh
# writes the made-up cases of tests/levels.test into this folder

set here [file dirname [file normalize [info script]]]
set columns {res-sweep row v_supply i_supply i_bitline}

# row r starts at (10 + 0.01 r) uA and falls by (100 + k + 0.1 r) nA at step k
proc row_data {number args} {
    set steps {}
    for {set k 0} {$k < 15} {incr k} {
        lappend steps [expr {(100 + $k + 0.1 * $number) * 1e-9}]
    }
    set row [dict create number $number supply 1.2 current 4.5e-6 start [expr {(10 + 0.01 * $number) * 1e-6}] steps $steps levels 16]
    foreach {key value} $args {
        if {$key eq "step"} {
            lassign $value k amount
            dict set row steps [lreplace [dict get $row steps] $k $k $amount]
        } else {
            dict set row $key $value
        }
    }
    return $row
}

# i_supply rises by 1 nA a level, so that any level but the first gives another power
proc block {row} {
    global columns
    set text ""
    foreach name $columns {
        append text [format " %-17s" $name]
    }
    append text "\n"
    set bitline [dict get $row start]
    for {set k 0} {$k < [dict get $row levels]} {incr k} {
        set ohm [expr {5000 + 1000 * $k}]
        set current [expr {[dict get $row current] + $k * 1e-9}]
        foreach value [list $ohm [dict get $row number] [dict get $row supply] $current $bitline] {
            append text [format " %.10e " $value]
        }
        append text "\n"
        set step [lindex [dict get $row steps] $k]
        if {$step eq ""} {
            # a 17th level only
            set step 100e-9
        }
        set bitline [expr {$bitline - $step}]
    }
    return $text
}

proc column {{changes {}}} {
    set rows {}
    for {set number 0} {$number < 8} {incr number} {
        lappend rows [row_data $number {*}[expr {[dict exists $changes $number] ? [dict get $changes $number] : {}}]]
    }
    return $rows
}

proc write {name rows {edit {}}} {
    global here
    set text "* case $name, written by tests/cases/levels/make.tcl\n"
    foreach row $rows {
        append text [block $row]
    }
    if {$edit ne ""} {
        set text [apply [list text $edit] $text]
    }
    set channel [open [file join $here $name.dat] w]
    puts -nonewline $channel $text
    close $channel
}

# figures
write base [column]
write rows_reversed [lreverse [column]]
write min_last_row [column {0 {step {3 40.01e-9}} 7 {step {7 39.99e-9}}}]
write min_first_row [column {0 {step {3 39.99e-9}} 7 {step {7 40.01e-9}}}]

set high {supply 1.26 current 12.5e-6 start 19.25e-6}
set low {supply 1.26 current 12.5e-6 start 19.2e-6}
set others {supply 1.26}
write power_first_row [column [list 0 $high 1 $others 2 $others 3 $others 4 $others 5 $others 6 $others 7 $low]]
write power_last_row [column [list 0 $low 1 $others 2 $others 3 $others 4 $others 5 $others 6 $others 7 $high]]

write sign_reversed [column {4 {step {9 -60e-9}}}]
write sign_zero [column {2 {step {14 0}}}]
set rising {}
for {set number 0} {$number < 8} {incr number} {
    set steps {}
    for {set k 0} {$k < 15} {incr k} {
        lappend steps [expr {-(100 + $k + 0.1 * $number) * 1e-9}]
    }
    lappend rising $number [list steps $steps]
}
write all_rising [column $rising]

# inputs that must fail
set channel [open [file join $here empty.dat] w]
close $channel
write cut_in_line [column] {string range $text 0 end-9}
write seven_rows [lrange [column] 0 6]
write nine_rows [concat [column] [list [row_data 8]]]
write fifteen_levels [column {3 {levels 15}}]
write seventeen_levels [column {5 {levels 17}}]
write repeated_row [lreplace [column] 3 3 [row_data 2]]
write wrong_level [column] {regsub { 6\.0000000000e\+03 ( 1\.0)} $text { 6.5000000000e+03 \1}}
write dropped_column [column] {regsub {\n( 9\.0000000000e\+03  6\.0+e\+00  1\.20+e\+00 ) \S+ } $text "\n\\1"}
write not_a_number [column] {regsub {( 1\.20+e\+00  \S+ ) \S+ \n} $text "\\1 nan \n"}
write overflow [column] {regsub {( 1\.20+e\+00  \S+ ) \S+ \n} $text "\\1 1.0e+999 \n"}
write negative_overflow [column] {regsub {( 1\.20+e\+00  \S+ ) \S+ \n} $text "\\1 -1.0e+999 \n"}
write zero_supply [column {6 {supply 0}}]
write no_header [column] {regsub -all -line {^ res-sweep.*\n} $text {}}
