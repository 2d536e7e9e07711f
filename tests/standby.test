package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches standby.tcl]
set cases [file join $root tests cases standby]

# returns the exit status and the output of benches/standby.tcl on one case
proc standby {name} {
    global script cases
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name] 2>@1} output]
    return [list $status $output]
}

proc supply {output} {
    if {![regexp -line {^supply_na = (\S+)$} $output -> value]} {
        return "no supply_na"
    }
    return $value
}

proc near {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) <= 1e-6 * max(abs($expected), 1.0)}
}

proc largest_at {output} {
    regexp -line {^largest standby current with v_read at (\S+) V$} $output -> volts
    return $volts
}

# 100.02 nA against 99.98 nA
test standby-1.1 {larger current with v_read at 0 V} -body {
    lassign [standby larger_at_zero.dat] status output
    list $status [supply $output] [largest_at $output]
} -result {0 100.02 0}

test standby-1.2 {larger current with v_read at its bias} -body {
    lassign [standby larger_at_bias.dat] status output
    list $status [supply $output] [largest_at $output]
} -result {0 100.02 0.9}

# |30 pA| + |-50 pA| = 80 pA, where the signed sum would give -20 pA
test standby-1.3 {currents of both signs add as magnitudes} -body {
    lassign [standby magnitudes.dat] status output
    list $status [near [supply $output] 0.08] [largest_at $output]
} -result {0 1 0}

# inputs that must fail
test standby-2.1 {missing file} -body {
    lassign [standby no_such_file.dat] status output
    list $status [string match "*cannot read*" $output] [regexp -line {^\w+ = } $output]
} -result {1 1 0}

foreach {number name message} {
    2 empty.dat "is empty"
    3 cut_in_line.dat "cut short"
    4 one_point.dat "holds 1 operating points, not 2"
    5 three_points.dat "holds 3 operating points, not 2"
    6 not_a_number.dat "'nan', which is not a number"
    7 dropped_column.dat "not a header or a data line"
    8 no_header.dat "comes before the first header"
    9 bias_first.dat "not at 0 V and then at its bias"
    10 two_headers.dat "holds 2 tables, not 1"
    11 ends_at_zero.dat "not at 0 V and then at its bias"
} {
    test standby-2.$number "$name fails" -body {
        lassign [standby $name] status output
        list $status [string match "*$message*" $output] [regexp -line {^\w+ = } $output]
    } -result {1 1 0}
}

# one schematic run, benches/standby.sp at typical (tt, 1.2 V), 85 C, copied from its run folder
# v_read at 0 V: 135.89671947 pA + 7.9914267749 pA = 143.888146 pA
# v_read at 0.9 V: 112.59986987 pA + 7.9914267884 pA = 120.591297 pA
test standby-3.1 {supply current of a typical run against its printed currents} -body {
    lassign [standby typical_85.dat] status output
    list $status [near [supply $output] 0.143888146] [largest_at $output]
} -result {0 1 0}

cleanupTests
