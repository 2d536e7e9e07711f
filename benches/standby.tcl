#!/usr/bin/env tclsh
# supply_na of the standby bench from the standby.dat of one run

set columns {v-sweep i_supply i_bitline}
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc read_standby {path} {
    global columns number
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {$text eq ""} {
        error "$path is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "$path ends inside a line, so it was cut short"
    }

    set points {}
    set header 0
    set count 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr count
        set where "$path line $count"
        if {[string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq $columns && !$header} {
            set header 1
            continue
        }
        if {!$header || [llength $fields] != [llength $columns]} {
            error "$where is not the header or a data line: '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field] || abs($field) > 1.7976931348623157e308} {
                error "$where holds '$field', which is not a number"
            }
        }
        lappend points $fields
    }

    if {[llength $points] != 2} {
        error "$path holds [llength $points] operating points, not 2"
    }
    set low [lindex $points 0 0]
    set high [lindex $points 1 0]
    if {$low != 0 || $high <= 0} {
        error "$path has v_read at $low V and $high V, not at 0 V and then at its bias"
    }
    return $points
}

proc supply_current {points} {
    set largest ""
    foreach point $points {
        lassign $point volts current bitline
        set drawn [expr {abs($current) + abs($bitline)}]
        if {$largest eq "" || $drawn > $largest} {
            set largest $drawn
            set where $volts
        }
    }
    return [list [expr {$largest * 1e9}] $where]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/standby.tcl standby.dat"
        exit 2
    }
    if {[catch {supply_current [read_standby [lindex $argv 0]]} result]} {
        puts stderr "standby: $result"
        exit 1
    }
    lassign $result current volts
    puts "largest standby current with v_read at [format %g $volts] V"
    puts [format "supply_na = %.8g" $current]
}
