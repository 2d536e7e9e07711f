#!/usr/bin/env tclsh
# supply_na of the standby bench from the standby.dat of one run

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

set columns {v-sweep i_supply i_bitline}

proc read_standby {path} {
    global columns
    set blocks [wrdata::read $path $columns]
    if {[llength $blocks] != 1} {
        error "$path holds [llength $blocks] tables, not 1"
    }
    set points {}
    foreach entry [lindex $blocks 0] {
        lappend points [lrange $entry 1 end]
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
