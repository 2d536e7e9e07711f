package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {common spec runs device model sim sweep size netlist} {
    source [file join $root lib pausense $library.tcl]
}
set spec [spec::load [file join $root spec read_path.tcl]]
set devices [size::devices $root]
set levels [dict get $spec levels]
set probe {mp1_w 2 mp1_l 0.5 mn1_w 2 mn1_l 2 mn2_w 2 mn2_l 2}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# bisection
test model-1.1 {bisection finds the root of x^2 - 2} -body {
    near [model::bisect {apply {x {expr {$x * $x - 2.0}}}} 0.0 2.0] [expr {sqrt(2.0)}] 1e-9
} -result 1

test model-1.2 {a falling function works as well} -body {
    near [model::bisect {apply {x {expr {2.0 - $x * $x}}}} 0.0 2.0] [expr {sqrt(2.0)}] 1e-9
} -result 1

test model-1.3 {a bracket without a sign change is an error, not an edge} -body {
    model::bisect {apply {x {expr {$x * $x + 1.0}}}} 0.0 2.0
} -returnCodes error -match glob -result {bisection on *0.0, 2.0* has no sign change*}

test model-1.4 {MN1 off at V_READ is an error} -body {
    model::level [model::context $devices $spec $probe typical 27 0.2] 5000
} -returnCodes error -match glob -result {MN1 is off at V_READ 0.2 V}

# one level by hand: MN1's current and MP1's drop must add up to the level resistor
test model-2.1 {first stage of the probe sizing balances at 10 kOhm} -body {
    set context [model::context $devices $spec $probe typical 27 0.9]
    set result [model::level $context 10000]
    set vb [dict get $result vb]
    set current [dict get $result i1]
    set drawn [device::current [dict get $context mn1] 0.9 $vb 0.0]
    set drop [model::mp1_drop $context $current]
    set mp1 [device::current [dict get $context mp1] 1.2 $drop 0.0]
    list [near $drawn $current 1e-6] [near $mp1 $current 1e-6] \
        [near [expr {1.2 - $drop - $current * 10000}] $vb 1e-9]
} -result {1 1 1}

# bitline by hand: MN2's current equals the current through the termination
test model-2.2 {MN2 and the termination carry one current} -body {
    set context [model::context $devices $spec $probe typical 27 0.9]
    lassign [model::bitline $context 1.0] current vds saturated
    list [near $current [expr {(0.3 - $vds) / 10000.0}] 1e-9] \
        [near [device::current [dict get $context mn2] 1.0 $vds 0.0] $current 1e-6] $saturated
} -result {1 1 0}

test model-2.3 {the clamp holds the bitline at vbl} -body {
    set context [model::context $devices $spec $probe typical 27 0.9]
    dict set context clamp 1
    lassign [model::bitline $context 1.0] current vds
    list $vds [near $current [device::current [dict get $context mn2] 1.0 0.3 0.0] 1e-12]
} -result {0.3 1}

# smallest step picks the least of unequal steps in either order, and keeps its sign
test model-3.1 {smallest step of falling currents} -body {
    set results [list {ibl 10.0 i1 1 power 1 mn1_spare 1 mn2_spare 1 vb_over_vt2 1} \
        {ibl 9.0 i1 1 power 1 mn1_spare 0.2 mn2_spare 1 vb_over_vt2 1} \
        {ibl 8.5 i1 1 power 1 mn1_spare 1 mn2_spare 0.1 vb_over_vt2 1}]
    set figures [model::figures $results]
    list [dict get $figures min_step] [dict get $figures same_sign] [dict get $figures mn1_spare] [dict get $figures mn2_spare]
} -result {0.5 1 0.2 0.1}

test model-3.2 {the same steps in the other order} -body {
    set results [list {ibl 10.0 i1 1 power 1 mn1_spare 0.1 mn2_spare 1 vb_over_vt2 1} \
        {ibl 9.5 i1 1 power 1 mn1_spare 1 mn2_spare 0.2 vb_over_vt2 1} \
        {ibl 8.5 i1 1 power 1 mn1_spare 1 mn2_spare 1 vb_over_vt2 1}]
    set figures [model::figures $results]
    list [dict get $figures min_step] [dict get $figures mn1_spare] [dict get $figures mn2_spare]
} -result {0.5 0.1 0.2}

test model-3.3 {rising currents give a negative smallest step} -body {
    set results [list {ibl 8.0 i1 1 power 1 mn1_spare 1 mn2_spare 1 vb_over_vt2 1} \
        {ibl 9.0 i1 1 power 1 mn1_spare 1 mn2_spare 1 vb_over_vt2 1} \
        {ibl 9.75 i1 1 power 1 mn1_spare 1 mn2_spare 1 vb_over_vt2 1}]
    set figures [model::figures $results]
    list [dict get $figures min_step] [dict get $figures same_sign]
} -result {-0.75 1}

test model-3.4 {a step of the other sign breaks the sign} -body {
    set results [list {ibl 10.0 i1 1 power 1 mn1_spare 1 mn2_spare 1 vb_over_vt2 1} \
        {ibl 9.0 i1 1 power 1 mn1_spare 1 mn2_spare 1 vb_over_vt2 1} \
        {ibl 9.1 i1 1 power 1 mn1_spare 1 mn2_spare 1 vb_over_vt2 1}]
    set figures [model::figures $results]
    list [near [dict get $figures min_step] -0.1 1e-9] [dict get $figures same_sign]
} -result {1 0}

# the model's smallest step against ngspice at the chosen sizing, and two planted bugs
proc agreement {folder} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root tests model_agreement.tcl] $folder 2>@1} output]
    return [list $status $output]
}

proc patched {name} {
    global root
    set copy [makeDirectory patched_$name]
    file delete -force $copy
    file mkdir $copy
    foreach folder {lib spec model design layout} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    exec patch -p1 -d $copy -i [file join $root tests faults $name.patch]
    return $copy
}

test model-4.1 {model and ngspice agree at every corner of the chosen sizing} -body {
    lassign [agreement $root] status output
    list $status [regexp -all -line {ratio [0-9.]+, holds$} $output]
} -result {0 9}

test model-4.2 {a model that doubles its step fails the agreement} -body {
    lassign [agreement [patched model_double_step]] status output
    list $status [regexp -all -line {misses} $output]
} -result {1 9}

test model-4.3 {a model that swaps its sign fails the agreement} -body {
    lassign [agreement [patched model_swapped_sign]] status output
    list $status [regexp -all -line {ratio -[0-9.]+, misses} $output]
} -result {1 9}

# MN2's body term, which no other test drives away from 0 V, against ngspice at every corner and
# temperature; one run serves the cases of every point
source [file join $root tests model_body.tcl]

# the exit code of the comparison, which tells a miss (1) from a comparison that cannot run (2)
proc body_effect {folder args} {
    global root
    if {![catch {exec [info nameofexecutable] [file join $root tests model_body.tcl] $folder {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list -1 $output]
    }
    return [list [lindex $code 2] $output]
}

proc body_lines {kind corner temp} {
    global body_run root
    if {![info exists body_run]} {
        set body_run [body_effect $root]
    }
    lassign $body_run status output
    if {$status ni {0 1}} {
        return [list "the comparison did not run: $output"]
    }
    set pattern [expr {$kind eq "body" ? "body" : "step at body"}]
    regexp -all -inline -line "^$corner $temp C $pattern \[-+\]0\\.\[0-9\]+ V: .*\$" $output
}

# the model's MN2 current, its change and its threshold change from 0 V, against one device in ngspice
set index 0
foreach {corner temp} {typical 0 typical 27 typical 85 slow 0 slow 27 slow 85 fast 0 fast 27 fast 85} {
    incr index
    test model-4.4.$index "MN2's current and threshold under body bias agree with ngspice at $corner and $temp C" -body {
        set lines [body_lines body $corner $temp]
        list [llength $lines] [regexp -all {threshold ratio [0-9.]+} $lines] [regexp -all {misses} $lines]
    } -result {3 2 0}
}

test model-4.5 {a model that subtracts the body term fails the comparison} -body {
    lassign [body_effect [patched model_body_sign] typical 27] status output
    list $status [regexp -all -line {^typical 27 C body -0.30 V: .*current ratio [0-9.]+ misses.*threshold ratio -[0-9.]+ misses} $output] \
        [regexp -all -line {^typical 27 C body \+0.30 V: .*current ratio [0-9.]+ misses.*threshold ratio -[0-9.]+ misses} $output]
} -result {1 1 1}

test model-4.6 {node B's height over a threshold with phi - vsb fails the threshold comparison} -body {
    lassign [body_effect [patched threshold_phi_minus] typical 27] status output
    list $status [regexp -all -line {^typical 27 C body [-+]0.30 V: .*threshold ratio -[0-9.]+ misses} $output]
} -result {1 2}

test model-4.7 {a body term of twice its size fails the threshold comparison} -body {
    lassign [body_effect [patched threshold_double_body] typical 27] status output
    list $status [regexp -all -line {^typical 27 C body [-+]0.30 V: .*threshold ratio [0-9.]+ misses} $output]
} -result {1 2}

# the read stage's smallest end step, 5 to 6 or 19 to 20 kOhm, and its change from 0 V. the model's
# step grows faster than the kit's as MN2's overdrive falls, so a reverse body bias at the slow
# corner changes it by 1.7 to 4 times the kit's change; those points are listed misses
set index 0
foreach {corner temp constraint} {typical 0 {} typical 27 {} typical 85 {} slow 0 knownMiss slow 27 knownMiss
        slow 85 knownMiss fast 0 {} fast 27 {} fast 85 {}} {
    incr index
    test model-4.8.$index "the stage's step changes with body bias as in ngspice at $corner and $temp C" \
            -constraints $constraint -body {
        set lines [body_lines step $corner $temp]
        list [llength $lines] [regexp -all {step change ratio [0-9.]+} $lines] [regexp -all {misses} $lines]
    } -result {3 2 0}
}

# R5: MN2 at 20 kOhm at ss, 0 C and 1.14 V, the probe sizing, with the bitline at 0.4 V and at 0.3 V;
# the kit's V_DSAT gave 0.331 V of V_DS against 0.303 V at 0.4 V and 68 mV to spare at 0.3 V
proc r5 {vbl} {
    global devices spec probe root
    dict set spec vbl $vbl
    set result [model::level [model::context $devices $spec $probe slow 0 0.9] 20000]
    set folder [file join $root build tests r5_$vbl]
    runs::run [list $folder [sim::deck [list [dict merge $probe {vread 0.9}]] ss 1.14 0 $vbl 10000 {20000}]] r5
    set kit [lindex [sim::read $folder 1 {20000}] 0 0]
    return [list $result [expr {[dict get $kit vdsat2] - [dict get $kit vds2]}] [dict get $kit vds2]]
}

test model-5.1 {MN2 saturated at 0.4 V in the model and in the kit} -body {
    lassign [r5 0.4] result kit_spare kit_vds
    list [dict get $result mn2_saturated] [expr {$kit_spare < 0}] [near [dict get $result vds2] $kit_vds 0.02]
} -result {1 1 1}

# the fitted V_DSAT lies below the kit's, so the model's spare is the smaller
test model-5.2 {MN2 linear at 0.3 V, with less spare in the model than in the kit} -body {
    lassign [r5 0.3] result kit_spare kit_vds
    set spare [dict get $result mn2_spare]
    list [dict get $result mn2_saturated] [expr {$spare > 0 && $spare < $kit_spare && $kit_spare - $spare < 0.08}] \
        [near [dict get $result vds2] $kit_vds 0.02]
} -result {0 1 1}

# R7: the worst step of the probe sizing falls sharply above V_READ 1.05 V, where node B at
# 20 kOhm nears MN2's threshold and then MN1 leaves saturation
proc margins {vread} {
    global devices spec probe
    set vt2 1
    set saturated 1
    foreach point [sweep::points $spec] {
        lassign $point corner temp
        set context [model::context $devices $spec $probe $corner $temp $vread]
        set first [sweep::first_stage $context [dict get $spec levels]]
        if {$first eq "" || ![lindex $first 1]} {
            set saturated 0
        }
        if {$first eq "" || [lindex $first 0 end 1] - [dict get $context mn2 vt] < $sweep::vt2_margin} {
            set vt2 0
        }
    }
    return [list $vt2 $saturated]
}

test model-6.1 {node B's margin over MN2's threshold and MN1's saturation below and beyond the edge} -body {
    list [margins 1.05] [margins 1.12] [margins 1.18]
} -result {{1 1} {0 1} {0 0}}

test model-6.2 {the objective takes the upper neighbour where the step falls beyond V_READ} -body {
    set worst [size::worst_at $devices $spec $probe 1.10]
    set above [size::worst_at $devices $spec $probe 1.15]
    set objective [size::objective $devices $spec $probe 1.10 $worst]
    list [expr {$above < $worst}] [near $objective $above 1e-9]
} -result {1 1}

test model-6.3 {the objective takes the lower neighbour where the step rises with V_READ} -body {
    set worst [size::worst_at $devices $spec $probe 0.95]
    set below [size::worst_at $devices $spec $probe 0.90]
    set objective [size::objective $devices $spec $probe 0.95 $worst]
    list [expr {$below < $worst}] [near $objective $below 1e-9]
} -result {1 1}

test model-6.4 {no step where node B collapses} -body {
    size::worst_at $devices $spec $probe 1.20
} -result 0.0

# the parts of the body-effect comparison
test model-7.1 {a body ratio just inside each limit holds, and just outside misses} -body {
    list [ratio_text change 0.701 1.0 0.7 1.4] [ratio_text change 0.699 1.0 0.7 1.4] \
        [ratio_text change 1.399 1.0 0.7 1.4] [ratio_text change 1.401 1.0 0.7 1.4]
} -result {{, change ratio 0.701} {, change ratio 0.699 misses (outside 0.7 to 1.4)} {, change ratio 1.399} {, change ratio 1.401 misses (outside 0.7 to 1.4)}}

test model-7.2 {the smallest end step is taken at either end} -body {
    list [end_step {10.0 9.0 2.0 1.5}] [end_step {10.0 9.5 2.0 1.0}] [end_step {1.0 2.0 9.0 9.5}]
} -result {0.5 0.5 0.5}

test model-7.3 {a value printed twice or not at all fails} -body {
    list [catch {printed {current0 {1e-6 2e-6}} current0} message] $message \
        [catch {printed {current0 1e-6} threshold0} message] $message
} -result {1 {the run did not print current0 once} 1 {the run did not print threshold0 once}}

test model-7.4 {a point without its temperature stops the comparison} -body {
    lassign [body_effect $root typical] status output
    list $status [string match {*points come as corner and temperature pairs*} $output]
} -result {2 1}

cleanupTests
