package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build rules_cases]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]

# the cases are written afresh on every run; without python every test below fails
set written 0
set writer_output "PYTHON_EXE is not set"
if {$python ne ""} {
    set written [expr {![catch {exec $python [file join $root tests cases rules write_cases.py] $cases 2>@1} \
        writer_output]}]
}

# exit status and last line of a rule script
proc run {rule gds args} {
    global python root written writer_output
    if {!$written} {
        error "no cases: $writer_output"
    }
    set code 0
    if {[catch {exec $python [file join $root rules $rule.py] $gds {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [lindex [split [string trim $output] \n] end]]
}

proc case_file {name} {
    global cases
    return [file join $cases $name.gds]
}

# exit status, violations and worst distance in um, or none
proc latchup {case} {
    lassign [run latchup_tie [case_file $case]] code line
    if {![regexp {^latchup_tie: (\d+) violations?, (.*)$} $line -> count detail]} {
        error "unparsed output: $line"
    }
    set distance none
    regexp {worst distance ([\d.]+) um} $detail -> distance
    return [list $code $count $distance]
}

# exit status, violations, and the worst rule and space in um
proc spacing {case} {
    lassign [run wide_metal_space [case_file $case]] code line
    if {![regexp {^wide_metal_space: (\d+) violations?, (.*)$} $line -> count detail]} {
        error "unparsed output: $line"
    }
    if {[regexp {worst (\S+) space ([\d.]+) um} $detail -> rule space]} {
        return [list $code $count $rule $space]
    }
    return [list $code $count]
}

# exit status, violations and the worst pocket
proc ring {case} {
    lassign [run ring_closure [case_file $case]] code line
    if {![regexp {^ring_closure: (\d+) violations?, (.*)$} $line -> count detail]} {
        error "unparsed output: $line"
    }
    return [list $code $count $detail]
}

# latch-up tie distance
foreach {side axis} {h across v up} {
    test latchup-at-$side "N+ reaching exactly 20 um $axis from the tie passes" -body {
        latchup lu_at_$side
    } -result {0 0 20.000}

    test latchup-past-$side "N+ reaching 20.01 um $axis from the tie fails" -body {
        latchup lu_past_$side
    } -result {1 1 20.010}
}

test latchup-diagonal-at {an N+ corner 12 um across and 16 um up from the tie's corner is 20 um away} -body {
    latchup lu_diagonal_at
} -result {0 0 20.000}

# the far corner (14, 17) lies 13 um across and 16 um up from the tie's corner (1, 1),
# so the distance is sqrt(13^2 + 16^2) = sqrt(425) = 20.6155 um
test latchup-hand {the worst distance against the hand calculation} -body {
    lassign [latchup lu_diagonal_past] code count distance
    list $code $count [expr {abs($distance - 20.6155) < 0.001}]
} -result {1 1 1}

# the farthest point lies midway, 20.01 um from either tie. It is found by bisection, which
# can stop up to 2 nm short of it.
test latchup-between-ties {a strip between two ties fails at its middle} -body {
    lassign [latchup lu_between_ties] code count distance
    list $code $count [expr {abs($distance - 20.010) <= 0.002}]
} -result {1 1 1}

test latchup-uncontacted {a P+ area without a contact is no tie} -body {
    latchup lu_uncontacted
} -result {1 1 none}

test latchup-tie-in-nwell {a P+ area inside NWell is no substrate tie} -body {
    latchup lu_tie_in_nwell
} -result {1 1 none}

test latchup-nplus-in-nwell {N+ inside NWell needs no substrate tie} -body {
    latchup lu_nplus_in_nwell
} -result {0 0 none}

foreach order {first second} {
    test latchup-two-larger-$order "of N+ areas 25 and 30 um away, drawn the larger $order, 30 um is the worst" -body {
        latchup lu_two_larger_$order
    } -result {1 2 30.000}
}

# wide metal space: the past cases cross one threshold each, with the expected rule and space
set past {
    m1e {width {M1.e 0.200} space {M1.e 0.215} run {M1.e 0.200}}
    m2e {width {M2.e 0.220} space {M2.e 0.235} run {M2.e 0.220}}
    m1f {width {M1.f 0.500} space {M1.f 0.595} run {M1.f 0.500}}
    m2f {width {M2.f 0.500} space {M2.f 0.595} run {M2.f 0.500}}
    tm2 {width {TM2.bR 4.000} space {TM2.bR 4.995} run {TM2.bR 4.000}}
}
dict for {group limits} $past {
    dict for {limit worst} $limits {
        foreach side {h v} {
            test spacing-$group-$limit-at-$side "$group with the $limit at its limit passes" -body {
                spacing ${group}_${limit}_at_$side
            } -result {0 0}

            test spacing-$group-$limit-past-$side "$group with the $limit past its limit fails" -body {
                spacing ${group}_${limit}_past_$side
            } -result [list 1 1 {*}$worst]
        }
    }
}

foreach number {3 4 5} {
    test spacing-m$number "Metal$number is checked as well" -body {
        spacing m${number}e_past
    } -result [list 1 1 M$number.e 0.220]
}

foreach order {first second} {
    test spacing-two-larger-$order "of spaces 0.20 and 0.18 um, drawn the larger $order, 0.18 um is the worst" -body {
        spacing m1_two_larger_$order
    } -result {1 2 M1.e 0.180}
}

# the neighbour's lower edge at y 0.655 faces the top of the 0.45 um line, 0.655 - 0.45 = 0.205 um
test spacing-hand {the worst space against the hand calculation} -body {
    lassign [spacing m2_hand] code count rule space
    list $code $count $rule [expr {abs($space - 0.205) < 0.001}]
} -result {1 1 M2.e 1}

# ring closure
test ring-closed {a closed and tapped ring passes} -body {
    ring ring_closed
} -result {0 0 {1 pocket closed and tapped}}

test ring-gap-h {a gap in the right side of the ring fails} -body {
    ring ring_gap_h
} -result {1 1 {worst open pocket (2.000, 2.000; 11.000, 10.000), 65.000 um2}}

test ring-gap-v {a gap in the top side of the ring fails} -body {
    ring ring_gap_v
} -result {1 1 {worst open pocket (2.000, 2.000; 10.000, 11.000), 65.000 um2}}

# the open pocket is the 8 um square hole plus the 1 um square of nBuLay in the gap,
# 8 * 8 + 1 * 1 = 65 um2
test ring-hand {the open pocket's area against the hand calculation} -body {
    lassign [ring ring_gap_h] code count detail
    regexp {, ([\d.]+) um2$} $detail -> area
    list $code $count [expr {abs($area - 65.0) < 0.001}]
} -result {1 1 1}

test ring-small-nbulay {a closed ring around a hole wider than its nBuLay fails} -body {
    ring ring_small_nbulay
} -result {1 1 {worst leaking pocket (3.000, 3.000; 9.000, 9.000), 36.000 um2, its ring encloses substrate off nBuLay}}

test ring-none {nBuLay without a ring fails} -body {
    ring ring_none
} -result {1 1 {worst open pocket (1.000, 1.000; 11.000, 11.000), 100.000 um2}}

test ring-untapped {a closed ring without a tap fails} -body {
    ring ring_untapped
} -result {1 1 {worst untapped ring around pocket (2.000, 2.000; 10.000, 10.000), 64.000 um2}}

test ring-uncontacted {a ring tap without a contact fails} -body {
    ring ring_uncontacted
} -result {1 1 {worst untapped ring around pocket (2.000, 2.000; 10.000, 10.000), 64.000 um2}}

test ring-spill {nBuLay past the outer edge of the ring fails} -body {
    ring ring_spill
} -result {1 1 {worst open pocket (-1.000, 1.000; 0.000, 11.000), 10.000 um2}}

foreach order {first second} {
    test ring-two-larger-$order "of two bare pockets, drawn the larger $order, the larger is the worst" -body {
        ring ring_two_larger_$order
    } -result {1 2 {worst open pocket (10.000, 0.000; 18.000, 8.000), 64.000 um2}}
}

# inputs that no rule script may pass
foreach rule {latchup_tie wide_metal_space ring_closure} {
    foreach {case why} {
        nothing {a missing GDS} no_cell {a GDS without cells} empty_cell {a cell without shapes}
        zero_bytes {an empty file} truncated {a truncated GDS} text {a text file}
    } {
        test input-$rule-$case "$rule fails on $why" -body {
            lindex [run $rule [case_file $case]] 0
        } -result 2
    }

    test input-$rule-top "$rule fails on a top cell not in the GDS" -body {
        lindex [run $rule [case_file ring_closed] other] 0
    } -result 2
}

# the built cells
foreach cell {body_tap read_stage row_driver read_column} {
    foreach rule {latchup_tie wide_metal_space ring_closure} {
        test built-$cell-$rule "the built $cell passes $rule" -body {
            run $rule [file join $root build gds $cell.gds] $cell
        } -match glob -result {0 *}
    }
}

cleanupTests
