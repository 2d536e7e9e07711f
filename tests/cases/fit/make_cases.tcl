#!/usr/bin/env tclsh
# writes the inputs of tests/fit.test and tests/device.test into this folder; tclsh make_cases.tcl

namespace eval cases {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname [file dirname $here]]]

    # a short sweep, so that the made-up logs stay small
    variable sweep {
        gate {0.5 1.3 0.1}
        drains {0.02 0.1 0.3 0.6 1.3}
        bodies {0 0.3 0.6 -0.3}
    }

    variable params {vt 0.55 kp 1.2e-4 n 1.45 lambda 0.08 gamma 0.6 phi 0.9 w 4.0 l 2.0}
}

source [file join $cases::root lib pausense device.tcl]

# an ngspice log of one device in the order and signs of a fit deck
proc cases::log {kind} {
    variable sweep
    variable params
    set sign [expr {$kind eq "nmos" ? 1 : -1}]
    lassign [dict get $sweep gate] first last step
    set lines [list "* made-up ngspice log of one $kind, written by tests/cases/fit/make_cases.tcl" \
        "Circuit: * single sg13_hv_$kind devices at mos_tt and 27 C, written by pausense fit" ""]
    foreach body [dict get $sweep bodies] {
        foreach drain [dict get $sweep drains] {
            lappend lines "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" \
                "No. of Data Rows : [expr {round(($last - $first) / $step) + 1}]"
            for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
                set vgs [expr {$first + $index * $step}]
                set current [device::current $params $vgs $drain $body]
                if {$current <= 0} {
                    set current 1e-13
                }
                lappend lines [format "vg = %.10e" [expr {$sign * $vgs}]] \
                    [format "vd = %.10e" [expr {$sign * $drain}]] \
                    [format "vb = %.10e" [expr {-$sign * $body + 0.0}]] \
                    [format "i_1 = %.10e" [expr {$sign * $current}]]
            }
        }
    }
    return $lines
}

# a table of two widths and two lengths, values chosen unequal in every direction
proc cases::model {} {
    return {
set model {
    nmos {
        widths {1 4}
        lengths {1 4}
        columns {vt kp n lambda gamma phi}
        pelgrom {avt 0.007 abeta 0.005}
        tables {
            typical {
                27 {
                    {1 1 0.50 1.0e-4 1.40 0.20 0.50 0.80}
                    {1 4 0.54 0.9e-4 1.30 0.05 0.60 0.90}
                    {4 1 0.52 1.1e-4 1.50 0.18 0.55 0.85}
                    {4 4 0.56 1.2e-4 1.35 0.04 0.65 0.95}
                }
            }
        }
    }
    pmos {
        widths {1 4}
        lengths {1 4}
        columns {vt kp n lambda gamma phi}
        pelgrom {avt 0.0045 abeta 0.004}
        tables {
            typical {
                27 {
                    {1 1 0.60 4.0e-5 1.60 0.15 0.90 0.90}
                    {1 4 0.64 3.6e-5 1.50 0.04 1.00 1.00}
                    {4 1 0.62 4.4e-5 1.70 0.12 0.95 0.95}
                    {4 4 0.66 4.8e-5 1.55 0.03 1.05 1.05}
                }
            }
        }
    }
}
}
}

proc cases::write {name text} {
    variable here
    set path [file join $here $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc cases::main {} {
    set nmos [log nmos]
    write good/run.log [join $nmos \n]\n
    write pmos_good/run.log [join [log pmos] \n]\n
    write empty/run.log ""

    # the last value of i_1 is gone
    write cut_short/run.log [join [lrange $nmos 0 end-1] \n]\n
    # the last print of all four names is gone
    write cut_at_print/run.log [join [lrange $nmos 0 end-4] \n]\n
    set index [lindex [lsearch -all $nmos "i_1 = *"] 4]
    write not_a_number/run.log [join [lreplace $nmos $index $index "i_1 = nan"] \n]\n
    set index [lindex [lsearch -all $nmos "vg = *"] 5]
    write overflow/run.log [join [lreplace $nmos $index $index "vg = 1.0e+999"] \n]\n
    write no_current/run.log [join [lsearch -all -inline -not $nmos "i_1 = *"] \n]\n
    set index [lsearch $nmos "i_1 = *"]
    write wrong_sign/run.log [join [lreplace $nmos $index $index "i_1 = -1.0000000000e-06"] \n]\n
    write extra_name/run.log [join [linsert $nmos 2 "i_2 = 1.0000000000e-06"] \n]\n

    set model [string trimleft [model] \n]
    set first_row "{1 4 0.54 0.9e-4 1.30 0.05 0.60 0.90}"
    set second_row "{4 1 0.52 1.1e-4 1.50 0.18 0.55 0.85}"
    write model_small.tcl "# written by tests/cases/fit/make_cases.tcl\n$model"
    write model_empty.tcl ""
    write model_short_row.tcl "# written by tests/cases/fit/make_cases.tcl\n[string map {{{4 1 0.52 1.1e-4 1.50 0.18 0.55 0.85}} {{4 1 0.52 1.1e-4 1.50 0.18 0.55}}} $model]"
    write model_not_a_number.tcl "# written by tests/cases/fit/make_cases.tcl\n[string map {{0.54 0.9e-4} {0.54 nan}} $model]"
    write model_swapped_rows.tcl "# written by tests/cases/fit/make_cases.tcl\n[string map [list $first_row $second_row $second_row $first_row] $model]"
    write model_no_pelgrom.tcl "# written by tests/cases/fit/make_cases.tcl\n[string map {{pelgrom {avt 0.0045 abeta 0.004}} {}} $model]"
    write model_garbled.tcl "# written by tests/cases/fit/make_cases.tcl\n[string range $model 0 200]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cases::main
}
