package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common runs accept strobe} {
    source [file join $root lib pausense $library.tcl]
}
testConstraint pdk [info exists env(PDK_ROOT)]
set levels {5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}

# benches/dac_early.sp on the schematic cells at the typical corner of the DAC's limits
proc early_deck {} {
    global root
    set corner [dict get [strobe::corners [file join $root signoff vread_dac.limits.toml]] typical]
    set point [dict create process [dict get $corner process] res [dict get $corner res] \
        vdd [dict get $corner vdd] temp [dict get $corner temp] params [dict get $corner params]]
    accept::deck $root [file join $root cells] dac_early $point
}

proc printed {values name} {
    if {![dict exists $values $name] || [llength [dict get $values $name]] != 1} {
        error "the early run did not print $name once"
    }
    dict get $values $name
}

# early current, v_read at the strobe and settled current of each level, uA and V
proc misread {values} {
    global levels
    set result [dict create]
    foreach level $levels {
        dict set result $level [list [printed $values early_${level}k_ua] [printed $values v_read_early_${level}k_v] \
            [printed $values settled_${level}k_ua]]
    }
    return $result
}

# one run
if {[testConstraint pdk]} {
    set folder [file join $root build tests dac_early]
    set start [clock seconds]
    set status [catch {
        runs::run [list $folder [early_deck]] dac_early
        misread [runs::values $folder]
    } table]
    set seconds [expr {[clock seconds] - $start}]
    if {$status} {
        puts "dac_early: $table"
    } else {
        puts "row 0 read 2 ns after the DAC's enable, typical corner, in $seconds s"
        puts [format "%6s %10s %10s %11s" level early_ua v_read_v settled_ua]
        dict for {level row} $table {
            lassign $row early vread settled
            puts [format "%5sk %10.4f %10.4f %11.4f" $level $early $vread $settled]
        }
    }
}

test dac_early-1.1 {the deck holds the lv MOS and the MIM capacitor models of the corner} -constraints pdk -body {
    set lines [split [early_deck] \n]
    lmap pattern {
        {^\.lib \S+/cornerMOShv\.lib mos_tt$}
        {^\.lib \S+/cornerMOSlv\.lib mos_tt$}
        {^\.lib \S+/cornerRES\.lib res_typ$}
        {^\.lib \S+/cornerCAP\.lib cap_typ$}
        {^\.temp 27$}
        {^\.param vdd=1\.2$}
    } {
        expr {[lsearch -regexp $lines $pattern] >= 0}
    }
} -result {1 1 1 1 1 1}

test dac_early-1.2 {the run prints every level once} -constraints pdk -body {
    list $status [dict keys $table]
} -result [list 0 $levels]

# with v_read low the read stage runs as hard for every level
test dac_early-1.3 {every early current lies within 2 % of the largest} -constraints pdk -body {
    set currents [lmap {level row} $table {lindex $row 0}]
    set largest [tcl::mathfunc::max {*}$currents]
    lmap {level row} $table {
        if {[lindex $row 0] >= 0.98 * $largest} {
            continue
        }
        list $level [lindex $row 0]
    }
} -result {}

test dac_early-1.4 {every early current lies above the settled current of 5 kOhm} -constraints pdk -body {
    set highest [lindex [dict get $table 5] 2]
    lmap {level row} $table {
        if {[lindex $row 0] > $highest} {
            continue
        }
        list $level [lindex $row 0]
    }
} -result {}

test dac_early-1.5 {the settled currents fall level by level} -constraints pdk -body {
    set rises {}
    set previous ""
    dict for {level row} $table {
        set settled [lindex $row 2]
        if {$previous ne "" && $settled >= $previous} {
            lappend rises $level
        }
        set previous $settled
    }
    set rises
} -result {}

cleanupTests
