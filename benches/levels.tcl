#!/usr/bin/env tclsh
# figures of the levels bench from the levels.dat of one run

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

set rows 8
set levels {}
for {set ohm 5000} {$ohm <= 20000} {incr ohm 1000} {
    lappend levels $ohm
}
set columns {res-sweep row v_supply i_supply i_bitline}

proc read_levels {path} {
    global rows levels columns
    set table [wrdata::rows $path $columns $levels $rows]
    dict for {row entries} $table {
        set kept {}
        foreach entry $entries {
            lassign $entry where supply current bitline
            if {$supply <= 0} {
                error "$where gives a supply of $supply V"
            }
            lappend kept [list $supply $current $bitline]
        }
        dict set table $row $kept
    }
    return $table
}

proc figures {table} {
    global levels
    set smallest ""
    set rising 0
    set falling 0
    set power ""
    dict for {row entries} $table {
        for {set k 0} {$k < [llength $entries] - 1} {incr k} {
            set step [expr {[lindex $entries $k 2] - [lindex $entries $k+1 2]}]
            if {$step > 0} {
                incr falling
            } elseif {$step < 0} {
                incr rising
            }
            if {$smallest eq "" || abs($step) < $smallest} {
                set smallest [expr {abs($step)}]
                set where "row $row, [expr {[lindex $levels $k] / 1000}] to [expr {[lindex $levels $k+1] / 1000}] kOhm"
            }
        }

        lassign [lindex $entries 0] supply current bitline
        set drawn [expr {$supply * ($current + $bitline)}]
        if {$power eq "" || $drawn > $power} {
            set power $drawn
            set busiest $row
        }
    }

    set total [expr {[dict size $table] * ([llength $levels] - 1)}]
    return [dict create \
        min_step_na [expr {$smallest * 1e9}] \
        same_sign [expr {$falling == $total || $rising == $total}] \
        read_power_uw [expr {$power * 1e6}] \
        i_read_5k_na [expr {[lindex [dict get $table 0] 0 2] * 1e9}] \
        i_read_20k_na [expr {[lindex [dict get $table 0] end 2] * 1e9}] \
        smallest_at $where \
        power_row $busiest]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/levels.tcl levels.dat"
        exit 2
    }
    if {[catch {figures [read_levels [lindex $argv 0]]} result]} {
        puts stderr "levels: $result"
        exit 1
    }
    puts "smallest step in [dict get $result smallest_at], largest power in row [dict get $result power_row]"
    foreach name {min_step_na read_power_uw i_read_5k_na i_read_20k_na} {
        puts [format "%s = %.8g" $name [dict get $result $name]]
    }
    puts [format "same_sign = %d" [dict get $result same_sign]]
}
