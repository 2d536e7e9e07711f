package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches levels.tcl]
set cases [file join $root tests cases levels]

# returns the exit status and the output of benches/levels.tcl on one case
proc levels {name} {
    global script cases
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name] 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "no $name"
    }
    return $value
}

proc near {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) <= 1e-6 * max(abs($expected), 1.0)}
}

proc smallest_at {output} {
    regexp -line {^smallest step in (row \d+, \d+ to \d+ kOhm)} $output -> where
    return $where
}

proc power_row {output} {
    regexp -line {largest power in row (\d+)$} $output -> row
    return $row
}

# figures
test levels-1.1 {figures of the made-up column} -body {
    lassign [levels base.dat] status output
    list $status [near [figure $output min_step_na] 100] [figure $output same_sign] \
        [near [figure $output read_power_uw] 17.484] [near [figure $output i_read_5k_na] 10000] \
        [smallest_at $output] [power_row $output]
} -result {0 1 1 1 1 {row 0, 5 to 6 kOhm} 7}

# row 0 falls from 10 uA by 100 to 114 nA, 1605 nA in all, to 8395 nA at 20 kOhm
test levels-1.3 {20 kOhm current of row 0} -body {
    lassign [levels base.dat] status output
    list $status [near [figure $output i_read_20k_na] 8395]
} -result {0 1}

test levels-1.4 {20 kOhm current of row 0 when row 0 is written last} -body {
    lassign [levels rows_reversed.dat] status output
    list $status [near [figure $output i_read_20k_na] 8395]
} -result {0 1}

test levels-1.2 {rows written from 7 down to 0 give the same figures} -body {
    lassign [levels rows_reversed.dat] status output
    list $status [near [figure $output min_step_na] 100] [figure $output same_sign] \
        [near [figure $output read_power_uw] 17.484] [near [figure $output i_read_5k_na] 10000] \
        [smallest_at $output]
} -result {0 1 1 1 1 {row 0, 5 to 6 kOhm}}

# least step, 39.99 nA against 40.01 nA in the other row
test levels-2.1 {smallest step in the last row} -body {
    lassign [levels min_last_row.dat] status output
    list $status [figure $output min_step_na] [smallest_at $output]
} -result {0 39.99 {row 7, 12 to 13 kOhm}}

test levels-2.2 {smallest step in the first row} -body {
    lassign [levels min_first_row.dat] status output
    list $status [figure $output min_step_na] [smallest_at $output]
} -result {0 39.99 {row 0, 8 to 9 kOhm}}

# power, 1.26 V * (12.5 uA + 19.25 uA) = 40.005 uW against 1.26 V * (12.5 uA + 19.2 uA) = 39.942 uW
test levels-3.1 {largest power in row 0} -body {
    lassign [levels power_first_row.dat] status output
    list $status [near [figure $output read_power_uw] 40.005] [power_row $output] [near [figure $output i_read_5k_na] 19250]
} -result {0 1 0 1}

test levels-3.2 {largest power in row 7} -body {
    lassign [levels power_last_row.dat] status output
    list $status [near [figure $output read_power_uw] 40.005] [power_row $output] [near [figure $output i_read_5k_na] 19200]
} -result {0 1 7 1}

# sign
test levels-4.1 {one reversed step of 60 nA} -body {
    lassign [levels sign_reversed.dat] status output
    list $status [figure $output same_sign] [near [figure $output min_step_na] 60] [smallest_at $output]
} -result {0 0 1 {row 4, 14 to 15 kOhm}}

test levels-4.2 {a zero step has no sign} -body {
    lassign [levels sign_zero.dat] status output
    list $status [figure $output same_sign] [figure $output min_step_na] [smallest_at $output]
} -result {0 0 0 {row 2, 19 to 20 kOhm}}

test levels-4.3 {every step rising is one sign} -body {
    lassign [levels all_rising.dat] status output
    list $status [figure $output same_sign] [near [figure $output min_step_na] 100]
} -result {0 1 1}

# inputs that must fail
test levels-5.1 {missing file} -body {
    lassign [levels no_such_file.dat] status output
    list $status [string match "*cannot read*" $output] [regexp -line {^\w+ = } $output]
} -result {1 1 0}

foreach {number name message} {
    2 empty.dat "is empty"
    3 cut_in_line.dat "cut short"
    4 seven_rows.dat "holds 7 rows, not 8"
    5 nine_rows.dat "names row 8*outside 0 to 7"
    6 fifteen_levels.dat "row 3 * holds 15 levels, not 16"
    7 seventeen_levels.dat "level 17 of row 5"
    8 repeated_row.dat "starts row 2 a second time"
    9 wrong_level.dat "6000 ohm belongs"
    10 dropped_column.dat "not a header or a data line"
    11 not_a_number.dat "'nan', which is not a number"
    12 overflow.dat "'1.0e+999', which is not a number"
    13 no_header.dat "before the first header"
    14 negative_overflow.dat "'-1.0e+999', which is not a number"
    15 zero_supply.dat "gives a supply of 0.0000000000e+00 V"
} {
    test levels-5.$number "$name fails" -body {
        lassign [levels $name] status output
        list $status [string match "*$message*" $output] [regexp -line {^\w+ = } $output]
    } -result {1 1 0}
}

# one schematic run, benches/levels.sp at typical (tt, 1.2 V), 27 C, copied from its run folder
# every row printed the same bitline currents, and the steps grow with the level, so the
# smallest is the first of row 0: 10.206322035 uA - 10.105583850 uA = 100.738185 nA
test levels-6.1 {smallest step of a typical run against its printed currents} -body {
    lassign [levels typical_27.dat] status output
    list $status [near [figure $output min_step_na] 100.738185] [smallest_at $output]
} -result {0 1 {row 0, 5 to 6 kOhm}}

# 1.2 V * (4.5087628548 uA + 10.206322035 uA) = 17.658101867 uW
test levels-6.2 {read power of a typical run against its printed currents} -body {
    lassign [levels typical_27.dat] status output
    list [near [figure $output read_power_uw] 17.658101867] [near [figure $output i_read_5k_na] 10206.322035] \
        [figure $output same_sign]
} -result {1 1 1}

# the last i_bitline of row 0 in the same run
test levels-6.3 {20 kOhm current of a typical run against its printed current} -body {
    lassign [levels typical_27.dat] status output
    near [figure $output i_read_20k_na] [expr {[exec grep -m1 -A16 res-sweep [file join $cases typical_27.dat] | tail -1 | awk {{print $5}}] * 1e9}]
} -result 1

cleanupTests
