package require tcltest
namespace import ::tcltest::*

# the acceptance of pausense size on the column: the rows and limits it reads, the judgement
# of one candidate's figures, and the choice among candidates, with the runs of the column and
# the mismatch runs replaced by stand-ins, so no ngspice run
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common spec runs device model sim sweep accept size netlist strobe} {
    source [file join $root lib pausense $library.tcl]
}
set spec [spec::load [file join $root spec read_path.tcl]]
set cases [file join $root tests cases choice]
set rows [accept::rows [file join $root signoff read_column.limits.toml]]
set limits [accept::limits $root $spec $rows]

# figures of the column as the acceptance takes them, every row held unless given
proc figures {args} {
    set result [dict create min_step {180 fast_85} step_sign {1 typical_27} read_power {37 fast_0} \
        standby_current {0.4 fast_85} read_time {35 slow_0} trim_gain {25 fast_0} body_gain {20 slow_85} \
        stage_area {285 {the layout}}]
    foreach {name value} $args {
        dict set result $name [list $value given]
    }
    return $result
}

proc judged {args} {
    global limits
    accept::judge $limits [accept::floors $limits ""] [figures {*}$args]
}

# the rows and limits of the locked limits and the specification

test choice-1.1 {the limits of the acceptance: binding rows, budget, pattern read and stretch rows} -body {
    lmap name {min_step step_sign standby_current read_power read_time trim_gain body_gain stage_area} {
        lassign [dict get $limits $name] side value
        list $side [format %g $value]
    }
} -result {{min 40} {min 1} {max 100} {max 40} {max 45} {min 20} {min 10} {max 400}}

test choice-1.2 {a row without a name fails} -body {
    accept::rows [file join $cases no_name.toml]
} -returnCodes error -match glob -result {*no_name.toml: a row has no name}

test choice-1.3 {a limit that is not a number fails} -body {
    accept::rows [file join $cases garbled_limit.toml]
} -returnCodes error -match glob -result {*garbled_limit.toml: the min of a row is '4O', not a number}

test choice-1.4 {a missing limits file fails} -body {
    accept::rows [file join $cases none.toml]
} -returnCodes error -match glob -result {cannot read the limits *none.toml}

test choice-1.5 {a pattern testbench without t_read fails} -body {
    accept::read_time [file join $cases no_read]
} -returnCodes error -match glob -result {*pattern.sp sets no t_read in ns}

test choice-1.6 {a row that the limits do not hold fails} -body {
    accept::limit $rows no_such_row
} -returnCodes error -result {the limits hold no row no_such_row}

# one candidate judged, at each limit and just past it

test choice-2.1 {every row held: accepted, and the three stretch rows met} -body {
    judged
} -result {{} {trim_gain body_gain stage_area}}

foreach {number name at past} {
    2 min_step 40 39.99
    3 step_sign 1 0
    4 read_power 40 40.01
    5 standby_current 100 100.01
    6 read_time 45 45.01
} {
    test choice-2.$number "$name at its limit holds, just past it refuses" -body {
        list [lindex [judged $name $at] 0] [lindex [lindex [judged $name $past] 0] 0 0]
    } -result [list {} $name]
}

test choice-2.7 {a body gain just under 10 % is refused, at 10 % it holds} -body {
    list [lindex [judged body_gain 9.99] 0] [lindex [judged body_gain 10] 0]
} -result {{{body_gain 9.99 at given, under its floor of 10}} {}}

test choice-2.8 {a trim gain under its target of 20 % is refused where no sizing is committed} -body {
    lindex [judged trim_gain 19.99] 0
} -result {{trim_gain 19.99 at given, under its floor of 20}}

test choice-2.9 {an area just over 400 um2 is refused} -body {
    lindex [judged stage_area 400.1] 0
} -result {{stage_area 400.1 at given, under its floor of 400}}

test choice-2.10 {a missing figure fails} -body {
    accept::judge $limits [accept::floors $limits ""] [dict remove [figures] read_time]
} -returnCodes error -result {no figure read_time to judge}

# the floors of the stretch rows: the lower of target and committed figure, each side

test choice-3.1 {a committed figure under the target lowers the floor, one over it leaves the target} -body {
    set floors [accept::floors $limits [figures trim_gain 19.45 body_gain 18.55 stage_area 284.8]]
    lmap name {trim_gain body_gain stage_area} {
        lassign [dict get $floors $name] side value
        list $side [format %g $value]
    }
} -result {{min 19.45} {min 10} {max 400}}

test choice-3.2 {an area over the target raises the floor of a row with a max} -body {
    dict get [accept::floors $limits [figures stage_area 420]] stage_area
} -result {max 420}

test choice-3.3 {under a committed trim gain of 19.45 % a candidate at 19.45 % holds and at 19.44 % is refused} -body {
    set floors [accept::floors $limits [figures trim_gain 19.45]]
    list [lindex [accept::judge $limits $floors [figures trim_gain 19.45]] 0] \
        [llength [lindex [accept::judge $limits $floors [figures trim_gain 19.44]] 0]] \
        [lindex [accept::judge $limits $floors [figures trim_gain 19.45]] 1]
} -result {{} 1 {body_gain stage_area}}

# the worst of a figure over the points, in both orders

test choice-4.1 {the least and the greatest over two points, in both orders} -body {
    set results {}
    foreach order {{a 3 b 5} {b 5 a 3}} {
        set worst [dict create]
        foreach {point value} $order {
            accept::worst worst low $value $point min
            accept::worst worst high $value $point max
        }
        lappend results [dict get $worst low] [dict get $worst high]
    }
    set results
} -result {{3 a} {5 b} {3 a} {5 b}}

test choice-4.2 {a figure that is not a number fails} -body {
    set worst [dict create]
    accept::worst worst min_step nan? slow_0 min
} -returnCodes error -result {the min_step at slow_0 is 'nan?', not a number}

# the order of the accepted candidates, in both orders

proc entry {met step} {
    dict create met $met figures [dict create min_step [list $step x]]
}

test choice-5.1 {more stretch rows met come first, whatever the step, in both orders} -body {
    set a [entry {trim_gain body_gain stage_area} 150]
    set b [entry {body_gain stage_area} 200]
    list [accept::by_rows $a $b] [accept::by_rows $b $a]
} -result {-1 1}

test choice-5.2 {with as many rows met the larger step comes first, in both orders} -body {
    set a [entry {body_gain} 150]
    set b [entry {stage_area} 200]
    list [accept::by_rows $a $b] [accept::by_rows $b $a] [accept::by_rows $a $a]
} -result {1 -1 0}

test choice-5.3 {at least as good on every stretch row, each in its own sense} -body {
    set base [figures trim_gain 19.45 body_gain 18.55 stage_area 284.8]
    list [accept::dominates $limits [figures trim_gain 26 body_gain 18.55 stage_area 284.8] $base] \
        [accept::dominates $limits [figures trim_gain 26 body_gain 18.5 stage_area 284.8] $base] \
        [accept::dominates $limits [figures trim_gain 26 body_gain 20 stage_area 285] $base] \
        [accept::dominates $limits $base [figures trim_gain 26 body_gain 20 stage_area 280]]
} -result {1 0 0 0}

# the choice: candidates with given figures on the column and given spacings in the mismatch
# runs; a candidate is named by its MN1 width, and all have the same stage figures, so that
# the pool keeps the order in which they are given

set column {}
set spacing {}

proc candidate {mn1_w label {vread 1.02}} {
    dict create sizing [dict create mp1_w 4 mp1_l 0.5 mn1_w $mn1_w mn1_l 6 mn2_w 8 mn2_l 4] vread $vread \
        label $label area 285 objective 150e-9 \
        predicted [dict create sigma_low 35e-9 sigma_high 70e-9] \
        simulated [dict create ok 1 worst 150e-9 power 37 \
            rows [dict create typical [dict create 27 [dict create min_step 200e-9]]]]
}

proc size::column_rows {root spec pool folder} {
    global column
    lmap candidate $pool {
        set name [dict get $candidate sizing mn1_w]
        if {[dict exists $column $name] && [dict get $column $name] eq "failed"} {
            dict create failed "the run candidate$name failed"
        } elseif {[dict exists $column $name]} {
            dict create figures [figures {*}[dict get $column $name]]
        } else {
            dict create figures [figures]
        }
    }
}

proc size::mismatch {root spec candidate folder} {
    global spacing
    set name [dict get $candidate sizing mn1_w]
    set high 2.8
    if {[dict exists $spacing $name]} {
        set high [dict get $spacing $name]
    }
    dict create samples 300 mean 200e-9 sigma_low [expr {200e-9 / 5.5}] sigma_high [expr {200e-9 / $high}] \
        worst_row 7 rows {7 300} core_seconds ""
}

proc choose {tried {committed ""}} {
    global root spec
    set state [dict create tried $tried mismatch {} judged {} committed_runs 0]
    size::acceptance $root {} $spec [makeDirectory choice_run] state $committed
    return $state
}

proc chosen {state} {
    dict get $state chosen sizing mn1_w
}

proc entry_of {state name} {
    foreach entry [dict get $state judged] {
        if {[dict get $entry candidate sizing mn1_w] == $name} {
            return $entry
        }
    }
    error "no candidate $name judged"
}

test choice-6.1 {the spacing-best misses the read window: the next one is chosen} -body {
    set column {8 {read_time 45.5 min_step 200} 6 {min_step 190}}
    set spacing {8 3.4 6 2.9 5 2.8}
    set state [choose [list [candidate 5 a] [candidate 6 b] [candidate 8 c]]]
    set refused [lmap entry [dict get $state judged] {
        if {[dict get $entry refused] eq ""} continue
        list [dict get $entry candidate sizing mn1_w] [lindex [dict get $entry refused] 0 0]
    }]
    list [chosen $state] $refused
} -result {6 {{8 read_time}}}

test choice-6.2 {the spacing-best within the read window is chosen} -body {
    set column {8 {min_step 200} 6 {min_step 190}}
    set spacing {8 3.4 6 2.9 5 2.8}
    chosen [choose [list [candidate 5 a] [candidate 6 b] [candidate 8 c]]]
} -result 8

test choice-6.3 {a candidate that lowers body_gain under 10 % is refused, though its step is the largest} -body {
    set column {8 {body_gain 9.9 min_step 220} 6 {min_step 190}}
    set spacing {}
    set state [choose [list [candidate 5 a] [candidate 6 b] [candidate 8 c]]]
    list [chosen $state] [dict get [entry_of $state 8] refused]
} -result {6 {{body_gain 9.9 at given, under its floor of 10}}}

test choice-6.4 {two candidates of unequal stretch counts give the same choice in both orders} -body {
    # the committed sizing misses trim_gain at 15 %, so a candidate at 18 % holds its floor but
    # meets one stretch row less than one at 25 %, however large its step
    set column {4 {trim_gain 15 body_gain 18 stage_area 300 min_step 170} \
        5 {trim_gain 25 min_step 150} 6 {trim_gain 18 min_step 220}}
    set spacing {}
    set committed [candidate 4 committed]
    set results {}
    foreach order [list [list [candidate 5 a] [candidate 6 b]] [list [candidate 6 b] [candidate 5 a]]] {
        set state [choose [concat $order [list $committed]] $committed]
        lappend results [chosen $state] [llength [dict get $state chosen_entry met]]
    }
    set results
} -result {5 3 5 3}

test choice-6.5 {no candidate reaches the spacing target: the best accepted one is chosen and its spacing named} -body {
    set column {8 {min_step 200} 6 {min_step 150}}
    set spacing {5 2.5 6 3.0 8 2.9}
    set state [choose [list [candidate 5 a] [candidate 6 b] [candidate 8 c]]]
    list [chosen $state] [format %.3f [dict get $state chosen_entry spacing]] \
        [expr {"mc_spacing" in [dict get $state chosen_entry met]}] [llength [dict get $state mismatch]]
} -result {8 2.900 0 2}

test choice-6.6 {a candidate at the spacing floor counts one stretch row more and is chosen over a larger step} -body {
    set column {8 {min_step 200}}
    set spacing [dict create 8 2.9 6 [expr {[size::spacing_floor $spec] * (1 + 1e-9)}]]
    set state [choose [list [candidate 6 b] [candidate 8 c]]]
    list [chosen $state] [dict get $state chosen_entry met]
} -result {6 {trim_gain body_gain stage_area mc_spacing}}

test choice-6.7 {the committed sizing stays against a larger step that lowers its body gain (finding E5)} -body {
    set column {4 {body_gain 18.55 min_step 180} 8 {body_gain 12 min_step 230}}
    set spacing {}
    set committed [candidate 4 committed]
    set state [choose [list [candidate 8 c] $committed] $committed]
    list [chosen $state] [dict get [entry_of $state 8] refused] [dict get $state eligible]
} -result {4 {} 1}

test choice-6.8 {the committed sizing gives way to a candidate at least as good on every stretch row} -body {
    set column {4 {trim_gain 19.45 body_gain 18.55 min_step 181} 6 {trim_gain 26.8 body_gain 20.5 min_step 173}}
    set spacing {4 2.84 6 2.84}
    set committed [candidate 4 committed]
    set state [choose [list $committed [candidate 6 b]] $committed]
    list [chosen $state] [llength [dict get $state mismatch]]
} -result {6 2}

test choice-6.9 {a committed sizing out of the runs is judged and gets a mismatch run beside the first of the ranking} -body {
    set column {4 {min_step 170} 5 {min_step 200} 6 {min_step 190}}
    set spacing {4 3.3}
    set committed [candidate 4 committed]
    set state [choose [list [candidate 5 a] [candidate 6 b] $committed] $committed]
    list [chosen $state] [lmap run [dict get $state mismatch] {dict get $run candidate sizing mn1_w}]
} -result {4 {5 4}}

test choice-6.10 {a failed run of the column refuses its candidate} -body {
    set column {8 failed}
    set spacing {}
    set state [choose [list [candidate 6 b] [candidate 8 c]]]
    list [chosen $state] [dict get [entry_of $state 8] refused]
} -result {6 {{the run candidate8 failed}}}

test choice-6.11 {no candidate holds every row: the message names the row that refused the most} -body {
    set column {6 {read_time 50} 8 {read_time 50 body_gain 5}}
    set spacing {}
    choose [list [candidate 6 b] [candidate 8 c]]
} -returnCodes error -match glob -result {no candidate held every row of the column: read_time refused 2 of 2 candidates; *}

cleanupTests
