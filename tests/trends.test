package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trends]
foreach library {common spec runs device model sim size trends} {
    source [file join $root lib pausense $library.tcl]
}

proc table {name} {
    global cases
    source [file join $cases $name.tcl]
    return $table
}

proc near {value expected {tolerance 1e-9}} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc verdict {table trend vread} {
    set verdict [trends::$trend [table $table] $vread]
    list [dict get $verdict holds] [dict get $verdict why]
}

proc growth {table vread} {
    set growth [trends::growth [table $table] $vread]
    list [dict get $growth grows] [dict get $growth why]
}

# base table
test trends-1.1 {every trend and the growth hold on the base table, chosen at its peak} -body {
    set judged [trends::judge [table base] [trends::vreads]]
    set held 0
    dict for {vread row} [dict get $judged rows] {
        incr held [expr {[dict get $row first_stage holds] && [dict get $row second_stage holds] \
            && [dict get $row growth grows]}]
    }
    list [dict get $judged chosen] $held [dict get $judged at first_stage why] [dict get $judged at second_stage why]
} -result {0.70 16 {150.0 nA against 30.5 nA} {140.0 nA against 40.0 and 10.0 nA}}

test trends-1.2 {sixteen V_READ points from 0.60 to 0.75 V and 21 sizings} -body {
    set vreads [trends::vreads]
    list [llength $vreads] [lindex $vreads 0] [lindex $vreads 1] [lindex $vreads end] \
        [llength [trends::first_sweep]] [llength [trends::second_sweep]] [llength [trends::sizings]]
} -result {16 0.60 0.61 0.75 12 10 21}

test trends-1.3 {the second sweep holds the document's MN2 sizes} -body {
    set result {}
    foreach name [trends::second_sweep] {
        lappend result [lindex $name 2]
    }
    list $result [lsort -unique [lmap name [trends::second_sweep] {lrange $name 0 1}]]
} -result {{0.5/0.5 1/0.5 2/0.5 4/0.5 0.5/1 0.5/2 0.5/4 1/1 2/2 4/4} {{1/0.5 4/0.5}}}

# first trend
test trends-2.1 {first trend does not hold against a larger base step} -body {
    verdict first_loses first_stage 0.70
} -result {0 {150.0 nA against 160.0 nA}}

test trends-2.2 {first trend does not hold on an equal step} -body {
    verdict first_equal first_stage 0.70
} -result {0 {150.0 nA against 150.0 nA}}

test trends-2.3 {first trend holds 0.1 nA above the base step} -body {
    verdict first_just_holds first_stage 0.70
} -result {1 {150.0 nA against 149.9 nA}}

test trends-2.4 {first trend does not hold where the base steps are not all of one sign} -body {
    verdict first_base_sign first_stage 0.70
} -result {0 {the steps of MP1 0.5/0.5, MN1 1/0.5, MN2 0.5/0.5 are not all of one sign}}

test trends-2.5 {a rising base step is smaller than a falling one, as a signed value} -body {
    verdict first_negative_base first_stage 0.70
} -result {1 {150.0 nA against -160.0 nA}}

test trends-2.6 {first trend is judged at its own V_READ} -body {
    list [verdict first_loses first_stage 0.69] [verdict first_loses first_stage 0.71]
} -result {{1 {145.0 nA against 30.5 nA}} {1 {145.0 nA against 30.5 nA}}}

# second trend
test trends-3.1 {second trend does not hold against a larger MN2 4/0.5} -body {
    verdict second_loses_width second_stage 0.70
} -result {0 {140.0 nA against 141.0 and 10.0 nA}}

test trends-3.2 {second trend does not hold against a larger MN2 0.5/4} -body {
    verdict second_loses_length second_stage 0.70
} -result {0 {140.0 nA against 40.0 and 141.0 nA}}

test trends-3.3 {second trend does not hold on an equal step} -body {
    verdict second_equal second_stage 0.70
} -result {0 {140.0 nA against 140.0 and 10.0 nA}}

test trends-3.4 {second trend holds 0.1 nA above MN2 0.5/4} -body {
    verdict second_just_holds second_stage 0.70
} -result {1 {140.0 nA against 40.0 and 139.9 nA}}

test trends-3.5 {second trend does not hold where the steps of MN2 4/4 are not all of one sign} -body {
    verdict second_best_sign second_stage 0.70
} -result {0 {the steps of MP1 1/0.5, MN1 4/0.5, MN2 4/4 are not all of one sign}}

test trends-3.6 {first trend is untouched by the second sweep} -body {
    verdict second_loses_width first_stage 0.70
} -result {1 {150.0 nA against 30.5 nA}}

# choice of V_READ; of two equal steps the lower V_READ is taken
test trends-4.1 {151 nA at 0.65 V against 150 nA at 0.70 V} -body {
    trends::choose [table choice_lower] [trends::vreads]
} -result 0.65

test trends-4.2 {151 nA at 0.75 V against 150 nA at 0.70 V} -body {
    trends::choose [table choice_higher] [trends::vreads]
} -result 0.75

test trends-4.3 {equal steps at 0.65 and 0.70 V give 0.65 V} -body {
    trends::choose [table tie_lower] [trends::vreads]
} -result 0.65

test trends-4.4 {equal steps at 0.70 and 0.75 V give 0.70 V} -body {
    trends::choose [table tie_higher] [trends::vreads]
} -result 0.70

test trends-4.5 {the choice does not depend on the order of the V_READ list} -body {
    list [trends::choose [table tie_lower] [lreverse [trends::vreads]]] \
        [trends::choose [table choice_higher] [lreverse [trends::vreads]]]
} -result {0.65 0.75}

test trends-4.6 {a larger step of both signs is not chosen, and its trend does not hold} -body {
    set judged [trends::judge [table choice_sign] [trends::vreads]]
    list [dict get $judged chosen] [dict get $judged rows 0.71 first_stage holds] \
        [dict get $judged rows 0.71 first_stage why]
} -result {0.70 0 {the steps of MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5 are not all of one sign}}

test trends-4.7 {a V_READ without a step is not chosen} -body {
    trends::choose [table choice_off] [trends::vreads]
} -result 0.70

test trends-4.8 {no V_READ with a step is an error} -body {
    trends::choose [table final_off] [trends::vreads]
} -returnCodes error -result {MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5 has no step of one sign at any V_READ}

test trends-4.9 {steps of both signs at every V_READ are an error} -body {
    trends::judge [table final_sign] [trends::vreads]
} -returnCodes error -result {MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5 has no step of one sign at any V_READ}

# no step where MN1 is off
test trends-5.1 {MN1 off holds no trend and no growth, and is never a zero} -body {
    set judged [trends::judge [table off_low] [trends::vreads]]
    set row [dict get $judged rows 0.60]
    list [dict get $judged chosen] [dict get $row first_stage holds] [dict get $row first_stage why] \
        [dict get $row second_stage holds] [dict get $row growth grows] [dict get $judged rows 0.61 growth grows]
} -result {0.70 0 {MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5 has no step, MN1 is off} 0 0 1}

test trends-5.2 {MN1 off and a sign change are shown in the step tables} -body {
    list [trends::step_text off] [trends::step_text {-12.34e-9 0}] [trends::step_text {0.0 1}]
} -result {{no step} {-12.3 (not one sign)} 0.0}

# MN1 growth
test trends-6.1 {the review's figures at MP1 0.5/0.5 fail the growth but hold the first trend} -body {
    list [growth growth_fails 0.70] [lindex [verdict growth_fails first_stage 0.70] 0]
} -result {{0 {at MP1 0.5/0.5, MN1 2/0.5 gives 114.1 nA and 4/0.5 gives 88.0 nA}} 1}

test trends-6.2 {an equal step at the last MP1 width is no growth} -body {
    growth growth_equal_last 0.70
} -result {0 {at MP1 4/0.5, MN1 2/0.5 gives 64.0 nA and 4/0.5 gives 64.0 nA}}

test trends-6.3 {steps of both signs are no growth} -body {
    growth growth_sign 0.70
} -result {0 {the steps of MP1 2/0.5, MN1 2/0.5, MN2 0.5/0.5 are not all of one sign}}

test trends-6.4 {growth holds at the neighbouring V_READ} -body {
    list [growth growth_fails 0.69] [growth growth_equal_last 0.71]
} -result {{1 {}} {1 {}}}

# missing and garbled tables must fail
foreach {number name proc message} {
    1 missing_vread judge "the step table has no V_READ of 0.68 V"
    2 missing_rival judge "the step table has no MP1 1/0.5, MN1 4/0.5, MN2 0.5/4 at 0.66 V"
    3 missing_base judge "the step table has no MP1 0.5/0.5, MN1 1/0.5, MN2 0.5/0.5 at 0.70 V"
    4 missing_growth judge "the step table has no MP1 2/0.5, MN1 1/0.5, MN2 0.5/0.5 at 0.63 V"
    5 garbled_step judge "the step table holds 'abc 1' for MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5 at 0.70 V, not a step and a sign flag"
    6 garbled_short judge "the step table holds '140e-9' for MP1 1/0.5, MN1 4/0.5, MN2 4/4 at 0.70 V, not a step and a sign flag"
    7 garbled_flag judge "the step table holds '30e-9 2' for MP1 0.5/0.5, MN1 1/0.5, MN2 0.5/0.5 at 0.70 V, not a step and a sign flag"
    8 garbled_nan judge "the step table holds 'nan 1' for MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5 at 0.72 V, not a step and a sign flag"
    9 not_a_dict judge "the step table is not a dict"
    10 garbled_row judge "the step table has no MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5 at 0.60 V"
    11 garbled_brace judge "the step table holds '\{140e-9 1' for MP1 1/0.5, MN1 4/0.5, MN2 4/4 at 0.72 V, not a step and a sign flag"
} {
    test trends-7.$number "$name fails" -body {
        trends::$proc [table $name] [trends::vreads]
    } -returnCodes error -result $message
}

test trends-7.12 {a missing rival fails the second trend alone, also where the first holds} -body {
    list [verdict missing_rival first_stage 0.66] [catch {trends::second_stage [table missing_rival] 0.66}]
} -result {{1 {130.0 nA against 30.5 nA}} 1}

test trends-7.13 {a missing MN1 width fails the growth check} -body {
    trends::growth [table missing_growth] 0.63
} -returnCodes error -result {the step table has no MP1 2/0.5, MN1 1/0.5, MN2 0.5/0.5 at 0.63 V}

test trends-7.14 {a cell lookup in a table that is not a dict fails} -body {
    trends::cell {0.60 {a b} 0.61} 0.60 {1/0.5 4/0.5 0.5/0.5}
} -returnCodes error -result {the step table is not a dict}

# ngspice logs into tables, two stages over three levels
proc plan {folder} {
    global cases
    set final {1/0.5 4/0.5 0.5/0.5}
    list [dict create vread 0.70 folder [file join $cases $folder] names [list [list $final 0] [list $final 1]] vdd 1.2]
}

test trends-8.1 {termination and clamp tables from a log} -body {
    set tables [trends::collect [plan log_good] {5000 6000 7000}]
    set termination [dict get $tables termination 0.70 {1/0.5 4/0.5 0.5/0.5}]
    set clamp [dict get $tables clamp 0.70 {1/0.5 4/0.5 0.5/0.5}]
    list [near [lindex $termination 0] 100e-9 1e-6] [lindex $termination 1] \
        [near [lindex $clamp 0] 150e-9 1e-6] [lindex $clamp 1]
} -result {1 1 1 1}

test trends-8.2 {a log without one current fails} -body {
    trends::collect [plan log_missing] {5000 6000 7000}
} -returnCodes error -match glob -result {*log_missing did not print s1_l2_ibl once}

test trends-8.3 {a log with a value that is not a number fails} -body {
    trends::collect [plan log_nan] {5000 6000 7000}
} -returnCodes error -match glob -result {*log_nan printed s0_l1_ibl = nan, which is not a number}

test trends-8.4 {a missing log fails} -body {
    trends::collect [plan no_such_log] {5000 6000 7000}
} -returnCodes error -match glob -result {no log in *no_such_log}

# equations at one point against an independent solution of the same devices: node A by
# bisection on MP1's current against MN1's, then the bitline by bisection on MN2's V_DS
set devices [device::load [file join $root model params.tcl]]
set spec [spec::load [file join $root spec read_path.tcl]]
set corner [size::reference_corner $spec]
set temp [size::reference_temp $spec]

proc solve {function low high} {
    for {set count 0} {$count < 200} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

proc first_stage_balance {mp1 mn1 vdd vread resistance va} {
    set current [device::current $mp1 $vdd [expr {$vdd - $va}] 0.0]
    set vb [expr {$va - $current * $resistance}]
    if {$vb < 0} {
        return -1.0
    }
    expr {$current - [device::current $mn1 $vread $vb 0.0]}
}

proc bitline_balance {mn2 vb vbl rbl vds} {
    expr {($vbl - $vds) / $rbl - [device::current $mn2 $vb $vds 0.0]}
}

proc independent {devices spec corner temp name vread clamp} {
    set vdd [dict get [spec::corner $spec $corner] vdd]
    set vbl [dict get $spec vbl]
    set rbl [dict get $spec rbl]
    set sizing [trends::sizing $name]
    foreach {device kind} {mp1 pmos mn1 nmos mn2 nmos} {
        set $device [device::at $devices $kind $corner $temp [dict get $sizing ${device}_w] [dict get $sizing ${device}_l]]
    }
    set currents {}
    foreach resistance [dict get $spec levels] {
        set va [solve [list first_stage_balance $mp1 $mn1 $vdd $vread $resistance] 0.0 $vdd]
        set vb [expr {$va - [device::current $mp1 $vdd [expr {$vdd - $va}] 0.0] * $resistance}]
        if {$clamp} {
            lappend currents [device::current $mn2 $vb $vbl 0.0]
        } else {
            set vds [solve [list bitline_balance $mn2 $vb $vbl $rbl] 0.0 $vbl]
            lappend currents [expr {($vbl - $vds) / $rbl}]
        }
    }
    set smallest ""
    foreach high [lrange $currents 0 end-1] low [lrange $currents 1 end] {
        set step [expr {$high - $low}]
        if {$smallest eq "" || abs($step) < abs($smallest)} {
            set smallest $step
        }
    }
    return $smallest
}

test trends-9.1 {equations at 0.70 V with the termination against an independent solution} -body {
    set name {1/0.5 4/0.5 0.5/0.5}
    set cell [trends::model_cell $devices $spec $name $corner $temp 0.70 0]
    set expected [independent $devices $spec $corner $temp $name 0.70 0]
    list [near [lindex $cell 0] $expected 0.001] [lindex $cell 1] [expr {$expected > 50e-9}]
} -result {1 1 1}

test trends-9.2 {equations at 0.70 V with the clamp against an independent solution} -body {
    set name {1/0.5 4/0.5 4/0.5}
    set cell [trends::model_cell $devices $spec $name $corner $temp 0.70 1]
    set expected [independent $devices $spec $corner $temp $name 0.70 1]
    list [near [lindex $cell 0] $expected 0.001] [lindex $cell 1] [expr {$expected > 50e-9}]
} -result {1 1 1}

test trends-9.3 {MN1 5 mV below its threshold has no step, 5 mV above it has one} -body {
    set name {1/0.5 4/0.5 0.5/0.5}
    set vt [dict get [device::at $devices nmos $corner $temp 4 0.5] vt]
    set below [trends::model_cell $devices $spec $name $corner $temp [expr {$vt - 0.005}] 0]
    set above [trends::model_cell $devices $spec $name $corner $temp [expr {$vt + 0.005}] 0]
    list $below [llength $above] [string is double -strict [lindex $above 0]]
} -result {off 2 1}

test trends-9.4 {other errors of the equations are not turned into no step} -body {
    set low [dict replace $spec supply 0.5]
    trends::model_cell $devices $low {1/0.5 4/0.5 0.5/0.5} $corner $temp 0.70 0
} -returnCodes error -match glob -result {equations at MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5, V_READ 0.70 V: MP1 is off*}

# the report from tables, into a scratch folder
set scratch [file join $root build pausense trends test_report]

proc publish {tables} {
    global root spec scratch
    file mkdir $scratch
    set path [file join $scratch trends.md]
    file delete $path
    set status [catch {trends::publish $root $spec [file join $root spec read_path.tcl] typical 27.0 45 $tables $path} summary]
    set text ""
    if {[file exists $path]} {
        set channel [open $path]
        set text [read $channel]
        close $channel
    }
    list $status $summary $text
}

proc four {equations_termination equations_clamp ngspice_termination ngspice_clamp} {
    dict create equations [dict create termination [table $equations_termination] clamp [table $equations_clamp]] \
        ngspice [dict create termination [table $ngspice_termination] clamp [table $ngspice_clamp]]
}

test trends-10.1 {summary and report of four tables} -body {
    lassign [publish [four base second_loses_width first_loses base]] status summary text
    list $status [lindex [split $text \n] 0] \
        [regexp -line {^trend first_stage ngspice termination: does not hold at 0.70 V \(150.0 nA against 160.0 nA\)$} $summary] \
        [regexp -line {^trend second_stage equations clamp: does not hold at 0.70 V \(140.0 nA against 141.0 and 10.0 nA\)$} $summary] \
        [regexp -line {^trend first_stage equations termination: holds at 0.70 V \(150.0 nA against 30.5 nA\)$} $summary] \
        [regexp -line {^MN1 growth ngspice clamp: yes at 0.70 V, holds at 16 of 16 V_READ points$} $summary] \
        [regexp -line {^\| ngspice \| termination \(0.3 V, 10 kOhm\) \| 0.70 \| 150.0 \| not reproduced \(150.0 nA against 160.0 nA\) \| reproduced } $text]
} -result {0 {<!-- written by pausense trends from spec/read_path.tcl; do not edit -->} 1 1 1 1 1}

test trends-10.2 {the report holds four verdict tables and eight step tables of 16 rows} -body {
    lassign [publish [four base base base base]] status summary text
    set headings [regexp -all -line {^### } $text]
    set rows [regexp -all -line {^\| 0\.[67]\d( \(chosen\))? \| } $text]
    list $status $headings $rows [regexp {## Runs} $text] [regexp {ngspice 45 decks} $text]
} -result {0 12 192 1 1}

test trends-10.3 {a table without a V_READ writes nothing} -body {
    lassign [publish [four base base missing_vread base]] status summary text
    list $status $summary $text
} -result {1 {the step table has no V_READ of 0.68 V} {}}

test trends-10.4 {a missing method writes nothing} -body {
    set tables [four base base base base]
    dict unset tables ngspice
    lassign [publish $tables] status summary text
    list $status $text
} -result {1 {}}

cleanupTests
