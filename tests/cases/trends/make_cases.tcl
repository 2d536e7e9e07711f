#!/usr/bin/env tclsh
# writes the inputs of tests/trends.test into this folder; tclsh make_cases.tcl

namespace eval cases {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname [file dirname $here]]]
    variable first_line "# written by tests/cases/trends/make_cases.tcl; do not edit"
}

source [file join $cases::root lib pausense trends.tcl]

# written as text, so that 150.0 here and 150e-9 in a variant are the same double
proc cases::nano {value} {
    list [format %.1fe-9 $value] 1
}

# every trend and the MN1 growth hold at every V_READ, and the final first stage
# peaks at 150 nA at 0.70 V, 5 nA lower for every 10 mV away
proc cases::base {} {
    set table [dict create]
    foreach vread [trends::vreads] {
        set away [expr {round(abs($vread - 0.70) * 100)}]
        set peak [expr {150.0 - 5.0 * $away}]
        foreach name [trends::first_sweep] {
            lassign $name mp1 mn1
            set p [lindex [split $mp1 /] 0]
            set n [lindex [split $mn1 /] 0]
            dict set table $vread $name [nano [expr {30.0 * $n + $p}]]
        }
        foreach name [trends::second_sweep] {
            dict set table $vread $name [nano 50.0]
        }
        dict set table $vread {1/0.5 4/0.5 0.5/0.5} [nano $peak]
        dict set table $vread {1/0.5 4/0.5 4/4} [nano [expr {$peak - 10.0}]]
        dict set table $vread {1/0.5 4/0.5 4/0.5} [nano 40.0]
        dict set table $vread {1/0.5 4/0.5 0.5/4} [nano 10.0]
    }
    return $table
}

proc cases::write {name text} {
    variable here
    variable first_line
    set channel [open [file join $here $name.tcl] w]
    puts $channel $first_line
    puts $channel "set table [list $text]"
    close $channel
}

# one change or more to the base table, each {vread sizing cell}
proc cases::variant {name changes} {
    set table [base]
    foreach {vread sizing cell} $changes {
        dict set table $vread $sizing $cell
    }
    write $name $table
}

# an ngspice log of two stages over three levels, with bitline currents of each stage
proc cases::log {name currents {drop ""} {replace ""}} {
    variable here
    variable first_line
    set folder [file join $here $name]
    file mkdir $folder
    set lines [list "* made-up ngspice log, [string range $first_line 2 end]" "" \
        "Circuit: read stages at tt, 1.2 v, 27 c" ""]
    foreach level {0 1 2} {
        lappend lines "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "No. of Data Rows : 1"
        foreach stage {0 1} {
            set ibl [lindex $currents $stage $level]
            set values [dict create i1 4.0e-06 vb 9.0e-01 vds2 [expr {0.3 - 1e4 * $ibl}] ibl $ibl \
                vdsat2 3.0e-01 vdsat1 1.5e-01]
            dict for {figure value} $values {
                set key s${stage}_l${level}_$figure
                if {$key eq $drop} {
                    continue
                }
                if {$key eq [lindex $replace 0]} {
                    set value [lindex $replace 1]
                }
                lappend lines "$key = $value"
            }
        }
    }
    set channel [open [file join $folder run.log] w]
    puts $channel [join $lines \n]
    close $channel
}

cases::write base [cases::base]

# first trend: 150 nA against the base sizing at 0.70 V
cases::variant first_loses {0.70 {0.5/0.5 1/0.5 0.5/0.5} {160e-9 1}}
cases::variant first_equal {0.70 {0.5/0.5 1/0.5 0.5/0.5} {150e-9 1}}
cases::variant first_just_holds {0.70 {0.5/0.5 1/0.5 0.5/0.5} {149.9e-9 1}}
cases::variant first_base_sign {0.70 {0.5/0.5 1/0.5 0.5/0.5} {10e-9 0}}
cases::variant first_negative_base {0.70 {0.5/0.5 1/0.5 0.5/0.5} {-160e-9 1}}

# second trend: MN2 4/4 at 140 nA at 0.70 V
cases::variant second_loses_width {0.70 {1/0.5 4/0.5 4/0.5} {141e-9 1}}
cases::variant second_loses_length {0.70 {1/0.5 4/0.5 0.5/4} {141e-9 1}}
cases::variant second_equal {0.70 {1/0.5 4/0.5 4/0.5} {140e-9 1}}
cases::variant second_just_holds {0.70 {1/0.5 4/0.5 0.5/4} {139.9e-9 1}}
cases::variant second_best_sign {0.70 {1/0.5 4/0.5 4/4} {140e-9 0}}

# choice of V_READ: 150 nA at 0.70 V against its neighbours
cases::variant choice_lower {0.65 {1/0.5 4/0.5 0.5/0.5} {151e-9 1}}
cases::variant choice_higher {0.75 {1/0.5 4/0.5 0.5/0.5} {151e-9 1}}
cases::variant tie_lower {0.65 {1/0.5 4/0.5 0.5/0.5} {150e-9 1}}
cases::variant tie_higher {0.75 {1/0.5 4/0.5 0.5/0.5} {150e-9 1}}
cases::variant choice_sign {0.71 {1/0.5 4/0.5 0.5/0.5} {200e-9 0}}
cases::variant choice_off {0.71 off}

# no step where MN1 is off, at 0.60 V for every MN1 4/0.5, and everywhere for the final first stage
set changes {}
foreach name [trends::sizings] {
    if {[lindex $name 1] eq "4/0.5"} {
        lappend changes 0.60 $name off
    }
}
cases::variant off_low $changes
set changes {}
foreach vread [trends::vreads] {
    lappend changes $vread {1/0.5 4/0.5 0.5/0.5} off
}
cases::variant final_off $changes
set changes {}
foreach vread [trends::vreads] {
    lappend changes $vread {1/0.5 4/0.5 0.5/0.5} {100e-9 0}
}
cases::variant final_sign $changes

# MN1 growth, with the review's figures at MP1 0.5/0.5 and the last MP1 width
cases::variant growth_fails {0.70 {0.5/0.5 1/0.5 0.5/0.5} {55.9e-9 1} 0.70 {0.5/0.5 2/0.5 0.5/0.5} {114.1e-9 1}
    0.70 {0.5/0.5 4/0.5 0.5/0.5} {88.0e-9 1}}
cases::variant growth_equal_last {0.70 {4/0.5 4/0.5 0.5/0.5} {64e-9 1}}
cases::variant growth_sign {0.70 {2/0.5 2/0.5 0.5/0.5} {62e-9 0}}

# missing and garbled tables
set table [cases::base]
dict unset table 0.68
cases::write missing_vread $table
set table [cases::base]
dict unset table 0.66 {1/0.5 4/0.5 0.5/4}
cases::write missing_rival $table
set table [cases::base]
dict unset table 0.70 {0.5/0.5 1/0.5 0.5/0.5}
cases::write missing_base $table
set table [cases::base]
dict unset table 0.63 {2/0.5 1/0.5 0.5/0.5}
cases::write missing_growth $table
cases::variant garbled_step {0.70 {1/0.5 4/0.5 0.5/0.5} {abc 1}}
cases::variant garbled_short {0.70 {1/0.5 4/0.5 4/4} {140e-9}}
cases::variant garbled_flag {0.70 {0.5/0.5 1/0.5 0.5/0.5} {30e-9 2}}
cases::variant garbled_nan {0.72 {1/0.5 4/0.5 0.5/0.5} {nan 1}}
cases::variant garbled_brace {0.72 {1/0.5 4/0.5 4/4} "\{140e-9 1"}
cases::write not_a_dict {0.60 {a b c} 0.61}
cases::write garbled_row {0.60 {a b c}}

# stage 0 with the termination falls by 100 nA a level, stage 1 with the clamp by 200 nA,
# then by 150 nA
cases::log log_good {{10.0e-06 9.9e-06 9.8e-06} {20.0e-06 19.8e-06 19.65e-06}}
cases::log log_missing {{10.0e-06 9.9e-06 9.8e-06} {20.0e-06 19.8e-06 19.65e-06}} s1_l2_ibl
cases::log log_nan {{10.0e-06 9.9e-06 9.8e-06} {20.0e-06 19.8e-06 19.65e-06}} "" {s0_l1_ibl nan}
