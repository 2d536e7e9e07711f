package require tcltest
namespace import ::tcltest::*

# the sweep's numbers, the filter, corrections and search of pausense size; ngspice, the
# mismatch run and the model's predictions are replaced by stand-ins, so no ngspice run
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common spec runs device model sim sweep accept size netlist strobe} {
    source [file join $root lib pausense $library.tcl]
}
set spec [spec::load [file join $root spec read_path.tcl]]
set devices [size::devices $root]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# sweep numbers against the model
test search-1.1 {the sweep's second stage gives the model's step, power and spares} -body {
    set sizing {mp1_w 4 mp1_l 0.5 mn1_w 8 mn1_l 6 mn2_w 8 mn2_l 6}
    set context [model::context $devices $spec $sizing slow 85 0.9]
    lassign [sweep::first_numbers $context [dict get $spec levels]] entries mn1_spare
    lassign [sweep::second_numbers [dict get $context mn2] [dict get $context vdd] 0.3 10000 $entries] \
        step power mn2_spare height
    set figures [lindex [model::levels $context [dict get $spec levels]] 1]
    list [near $step [dict get $figures min_step] 1e-12] [near $power [expr {1e6 * [dict get $figures power]}] 1e-6] \
        [near $mn1_spare [dict get $figures mn1_spare] 1e-9] [near $mn2_spare [dict get $figures mn2_spare] 1e-9] \
        [near $height [dict get $figures vb_over_vt2] 1e-9]
} -result {1 1 1 1 1}

test search-1.2 {no first stage where MN1 is off} -body {
    set context [model::context $devices $spec {mp1_w 4 mp1_l 0.5 mn1_w 8 mn1_l 6 mn2_w 8 mn2_l 6} slow 0 0.3]
    sweep::first_numbers $context [dict get $spec levels]
} -result {}

# over corners: least step and spares, greatest power, whichever order the corners come in
test search-2.1 {the corners combine to the least step, greatest power and least spares} -body {
    list [sweep::combine {{1e-7 30 0.5 0.1 0.2} {2e-7 35 0.4 0.2 0.1}}] \
        [sweep::combine {{2e-7 35 0.4 0.2 0.1} {1e-7 30 0.5 0.1 0.2}}]
} -result {{1e-7 35 0.4 0.1 0.1} {1e-7 35 0.4 0.1 0.1}}

# the kit's spare of MN2 over the levels of one ngspice run, in both orders
proc level {ibl vds2 vdsat2} {
    dict create i1 1e-5 vb 1.0 vds2 $vds2 ibl $ibl vdsat2 $vdsat2 vdsat1 0.2
}

test search-2.2 {MN2's spare over the levels of a run is the least, in both orders} -body {
    set first [sim::figures [list [level 2e-6 0.20 0.30] [level 1e-6 0.20 0.25]] 1.2]
    set second [sim::figures [list [level 2e-6 0.20 0.25] [level 1e-6 0.20 0.30]] 1.2]
    list [format %.3f [dict get $first mn2_spare]] [format %.3f [dict get $second mn2_spare]]
} -result {0.050 0.050}

test search-2.3 {MN1's spare over the levels of a run is the least, in both orders} -body {
    set low [dict create i1 1e-5 vb 0.5 vds2 0.2 ibl 2e-6 vdsat2 0.3 vdsat1 0.2]
    set high [dict create i1 1e-5 vb 0.9 vds2 0.2 ibl 1e-6 vdsat2 0.3 vdsat1 0.2]
    list [format %.3f [dict get [sim::figures [list $low $high] 1.2] mn1_spare]] \
        [format %.3f [dict get [sim::figures [list $high $low] 1.2] mn1_spare]]
} -result {0.300 0.300}

# reference point of the mismatch prediction
test search-3.1 {the temperature nearest 27 C, in both orders} -body {
    list [size::reference_temp {temperatures {0 27 85}}] [size::reference_temp {temperatures {85 30 0}}] \
        [size::reference_temp {temperatures {20 30}}] [size::reference_temp {temperatures {30 20}}]
} -result {27 30 30 30}

# a point of the sweep
proc line {args} {
    set defaults {mp1_w 4 mn1_w 8 mn1_l 6 mn2_w 8 mn2_l 6 vread 0.900 objective 1e-7 worst 1.2e-7 power 30
        mn1_spare 0.5 mn2_spare 0.1 height 0.3 reference 1.5e-7 area 300}
    set values [dict merge $defaults $args]
    join [lmap name {mp1_w mn1_w mn1_l mn2_w mn2_l vread objective worst power mn1_spare mn2_spare height
        reference area} {dict get $values $name}]
}

proc failures {corrections args} {
    global spec
    size::failures [size::point [line {*}$args]] $spec [dict merge [size::uncorrected] $corrections]
}

test search-4.1 {a point that meets every constraint} -body {
    failures {}
} -result {}

test search-4.2 {the power at the budget holds, just past it fails} -body {
    list [failures {} power 40] [failures {} power 40.001]
} -result {{} power}

test search-4.3 {the power ratio moves a point past the budget} -body {
    list [failures {power_ratio 1.0} power 39] [failures {power_ratio 1.03} power 39]
} -result {{} power}

test search-4.4 {MN2's spare at its margin holds, just under it fails} -body {
    list [failures {} mn2_spare 0.05] [failures {} mn2_spare 0.0499]
} -result {{} mn2}

test search-4.5 {a positive MN2 offset brings a point back} -body {
    list [failures {mn2_offset 0.04} mn2_spare 0.02] [failures {mn2_offset 0.04} mn2_spare 0.0099]
} -result {{} mn2}

test search-4.6 {a negative MN2 offset removes a point that held} -body {
    list [failures {mn2_offset -0.02} mn2_spare 0.07] [failures {mn2_offset -0.02} mn2_spare 0.069]
} -result {{} mn2}

test search-4.7 {a negative MN1 offset removes a point that held} -body {
    list [failures {mn1_offset -0.03} mn1_spare 0.08] [failures {mn1_offset -0.03} mn1_spare 0.0799]
} -result {{} mn1}

test search-4.8 {node B at its margin over MN2's threshold holds, just under it fails} -body {
    list [failures {} height 0.1] [failures {} height 0.0999]
} -result {{} height}

test search-4.9 {a step of the other sign at some corner fails} -body {
    list [failures {} worst 1e-12] [failures {} worst -1e-12] [failures {} worst 0]
} -result {{} sign sign}

test search-4.10 {a garbled point fails} -body {
    size::point "4 8 6 8 6 0.9 abc 1e-7 30 0.5 0.1 0.3 1.5e-7 300"
} -returnCodes error -match glob -result {cannot read the sweep point*}

test search-4.11 {a short point fails} -body {
    size::point "4 8 6 8 6 0.9 1e-7 1e-7 30 0.5 0.1 0.3 1.5e-7"
} -returnCodes error -match glob -result {cannot read the sweep point*}

test search-4.12 {a point with a number too many fails} -body {
    size::point "4 8 6 8 6 0.9 1e-7 1e-7 30 0.5 0.1 0.3 1.5e-7 300 7"
} -returnCodes error -match glob -result {cannot read the sweep point*}

test search-5.1 {the ranking takes the larger objective first and the smaller area on a tie, in both orders} -body {
    set points [list [line objective 1e-7 area 300] [line objective 2e-7 area 350] [line objective 2e-7 area 250]]
    set ranked [lindex [size::filter $points $spec [size::uncorrected]] 0]
    set reversed [lindex [size::filter [lreverse $points] $spec [size::uncorrected]] 0]
    list [lmap entry $ranked {lindex $entry 2}] [lmap entry $reversed {lindex $entry 2}]
} -result {{2 1 0} {0 1 2}}

test search-5.2 {the filter counts the points that each constraint removes} -body {
    set points [list [line] [line power 41] [line power 41 mn2_spare 0.01] [line mn2_spare 0.01]]
    set removed [lindex [size::filter $points $spec [size::uncorrected]] 1]
    lmap name {sign power mn1 mn2 height} {dict get $removed $name}
} -result {0 2 0 2 0}

test search-5.3 {the spacing floor is the target plus two standard errors of a 300-sample sigma} -body {
    format %.3f [size::spacing_floor $spec]
} -result 3.245

# corrections from a batch: least offsets, greatest power ratio, least step ratio, in both orders
proc candidate {model simulated} {
    global spec
    set rows [dict create [size::reference_corner $spec] [dict create [format %g [size::reference_temp $spec]] \
        [dict create min_step [dict get $simulated reference]]]]
    dict create predicted $model simulated [dict merge $simulated [dict create rows $rows]]
}

test search-6.1 {the corrections take the side that keeps each constraint safe, in both orders} -body {
    set a [candidate {mn1_spare 0.5 mn2_spare 0.02 power 30e-6 mean_step 1e-7} \
        {mn1_spare 0.46 mn2_spare 0.06 power 30.3 reference 1.2e-7}]
    set b [candidate {mn1_spare 0.6 mn2_spare 0.03 power 20e-6 mean_step 2e-7} \
        {mn1_spare 0.58 mn2_spare 0.08 power 20.8 reference 2.2e-7}]
    set results {}
    foreach order [list [list $a $b] [list $b $a]] {
        set corrections [size::fit $spec $order [size::uncorrected]]
        lappend results [lmap key {mn1_offset mn2_offset power_ratio step_ratio} {format %.3f [dict get $corrections $key]}]
    }
    set results
} -result {{-0.040 0.040 1.040 1.100} {-0.040 0.040 1.040 1.100}}

test search-6.2 {no candidate gives no corrections} -body {
    size::fit $spec {} [size::uncorrected]
} -returnCodes error -result {no candidate to fit the corrections from}

# the mismatch acceptance, at the floor and just under it at either end
proc measured {mean low high} {
    global spec
    set candidate [dict create predicted [dict create sigma_low 20e-9 sigma_high 40e-9] \
        simulated [dict create rows [dict create typical [dict create 27 [dict create min_step 160e-9]]]]]
    size::accept $spec $candidate [dict create samples 300 mean $mean sigma_low $low sigma_high $high]
}

set at_floor [expr {150e-9 / [size::spacing_floor $spec]}]

test search-7.1 {both ends at the floor are met} -body {
    dict get [measured 150e-9 $at_floor $at_floor] met
} -result 1

test search-7.2 {just under the floor at the highest level fails} -body {
    dict get [measured 150e-9 30e-9 [expr {$at_floor * 1.0001}]] met
} -result 0

test search-7.3 {just under the floor at the lowest level fails} -body {
    dict get [measured 150e-9 [expr {$at_floor * 1.0001}] 30e-9] met
} -result 0

# a stage step of 160 nA over 20 and 40 nA predicts 8 and 4 sigma; the column's 150 nA over
# 30 and 40 nA gives 5 and 3.75, so the corrections are 0.625 and 0.9375, and swapped sigmas swap them
test search-7.4 {the spacing correction of each end follows its own end, in both orders} -body {
    set first [measured 150e-9 30e-9 40e-9]
    set second [measured 150e-9 40e-9 30e-9]
    list [format %.5f [dict get $first spacing_ratio_low]] [format %.5f [dict get $first spacing_ratio_high]] \
        [format %.5f [dict get $second spacing_ratio_low]] [format %.5f [dict get $second spacing_ratio_high]]
} -result {0.62500 0.93750 0.46875 1.25000}

test search-7.5 {statistics of a single sample fail} -body {
    size::deviation {1e-6}
} -returnCodes error -result {no statistics from 1 sample}

# the search with stand-ins: every sizing of a small grid is a point, and the stand-ins
# play ngspice as the model's figures shifted by the offsets of the globals below
set truth [dict create mn2_offset 0.04 mn1_offset -0.03 power_ratio 1.0 step_ratio 1.1 objective_ratio 1.15 \
    sigma_ratio 1.0 improve 0.0 fail_mismatch 0 column {}]

proc synthetic_points {} {
    set points {}
    set objective 200e-9
    set index 0
    foreach mn1 {{8 6} {6 6} {10 6} {4 6} {12 6} {3 6}} {
        foreach mn2 {{8 6} {8 4} {6 6} {6 4}} {
            foreach vread {0.900 0.950 1.000} {
                lassign $mn1 mn1_w mn1_l
                lassign $mn2 mn2_w mn2_l
                set power [expr {30 + 3 * ($vread - 0.9) / 0.05}]
                set mn2_spare [expr {0.06 + 0.04 * ($vread - 0.9) / 0.05}]
                lappend points [line mn1_w $mn1_w mn1_l $mn1_l mn2_w $mn2_w mn2_l $mn2_l vread $vread \
                    objective $objective worst [expr {1.2 * $objective}] power $power mn2_spare $mn2_spare \
                    reference [expr {(1.5 + 0.3 * $index) * $objective}] area 300]
                set objective [expr {$objective - 1e-9}]
            }
        }
        incr index
    }
    return $points
}

proc figures_of {sizing vread} {
    global points
    foreach line $points {
        set point [size::point $line]
        if {[size::key [dict get $point sizing]] eq [size::key $sizing] \
                && abs([dict get $point vread] - $vread) < 1e-6} {
            return $point
        }
    }
    # a refinement away from the grid: the nearest V_READ of the same sizing
    set point [size::point [lindex $points 0]]
    return [dict replace $point sizing $sizing vread $vread]
}

proc size::sigmas {devices spec sizing vread} {
    list 25e-9 45e-9
}

proc size::run_batch {root devices spec picks folder label} {
    global truth
    variable stage_runs
    set result {}
    foreach pick $picks {
        set point [figures_of [dict get $pick sizing] [dict get $pick vread]]
        set predicted [dict create worst [dict get $point worst] power [expr {1e-6 * [dict get $point power]}] \
            mn1_spare [dict get $point mn1_spare] mn2_spare [dict get $point mn2_spare] \
            mean_step [dict get $point reference] sigma_low 25e-9 sigma_high 45e-9 rows {}]
        set objective [expr {[dict get $point objective] * [dict get $truth objective_ratio]}]
        set objective [expr {$objective * (1.0 + [dict get $truth improve] * [llength [glob -nocomplain -directory [file dirname $folder] *]])}]
        set power [expr {[dict get $point power] * [dict get $truth power_ratio]}]
        set mn1 [expr {[dict get $point mn1_spare] + [dict get $truth mn1_offset]}]
        set mn2 [expr {[dict get $point mn2_spare] + [dict get $truth mn2_offset]}]
        set ok [expr {$power <= 40 && $mn1 >= 0.05 && $mn2 >= 0.05}]
        set rows [dict create typical [dict create 27 [dict create min_step \
            [expr {[dict get $point reference] * [dict get $truth step_ratio]}]]]]
        lappend result [dict create sizing [dict get $pick sizing] vread [dict get $pick vread] area 300 label $label \
            predicted $predicted objective [dict get $point objective] \
            simulated [dict create worst $objective nominal $objective power $power mn1_spare $mn1 \
                mn2_spare $mn2 same_sign 1 ok $ok rows $rows]]
        incr stage_runs 27
    }
    file mkdir $folder
    return $result
}

proc size::mismatch {root spec candidate folder} {
    global truth
    set ratio [dict get $truth sigma_ratio]
    set mean [dict get $candidate simulated rows typical 27 min_step]
    set common [dict create samples 300 mean $mean worst_row 7 rows {7 300} core_seconds ""]
    if {[dict get $truth fail_mismatch]} {
        return [dict merge $common [dict create sigma_low [expr {$mean / 10.0}] sigma_high [expr {$mean / 2.9}]]]
    }
    dict merge $common [dict create sigma_low [expr {25e-9 * $ratio}] sigma_high [expr {45e-9 * $ratio}]]
}

# the acceptance on the column: every candidate's figures from its stage run, a smallest step
# of its worst step and a read power of its power, and the other rows held; overrides sets
# figures of single candidates, keyed by their sizing and V_READ, and the truth's column those
# of every candidate
set overrides {}

proc column_key {candidate} {
    list [size::key [dict get $candidate sizing]] [format %.3f [dict get $candidate vread]]
}

proc size::column_rows {root spec pool folder} {
    global overrides truth
    lmap candidate $pool {
        set figures [dict create min_step [list [expr {1e9 * [dict get $candidate simulated worst]}] typical_27] \
            step_sign {1 typical_27} read_power [list [dict get $candidate simulated power] fast_0] \
            standby_current {0.4 fast_85} read_time {30 slow_0} trim_gain {25 fast_0} body_gain {20 slow_85} \
            stage_area {300 {the layout}}]
        dict for {name value} [dict get $truth column] {
            dict set figures $name [list $value stand-in]
        }
        set key [column_key $candidate]
        if {[dict exists $overrides $key]} {
            dict for {name value} [dict get $overrides $key] {
                dict set figures $name [list $value stand-in]
            }
        }
        dict create figures $figures
    }
}

proc search {args} {
    global truth points spec devices root
    set truth [dict merge $truth $args]
    set points [synthetic_points]
    set folder [makeDirectory search_run]
    file delete -force $folder
    size::explore $root $devices $spec $points {undrawable 0 unsolved 0} $folder
}

set saved $truth

test search-8.1 {the search fits the corrections from its first batch and keeps a candidate} -body {
    set result [search]
    set truth $saved
    list [format %.3f [dict get $result corrections mn2_offset]] [format %.3f [dict get $result corrections mn1_offset]] \
        [expr {[dict get $result stage_runs] <= 856}] [llength [dict get $result mismatch]] \
        [dict get $result chosen simulated ok]
} -result {0.040 -0.030 1 2 1}

test search-8.2 {a batch holds one candidate of each MN1 and MN2 geometry} -body {
    set result [search]
    set truth $saved
    set first [lmap candidate [dict get $result tried] {
        if {[dict get $candidate label] ne "batch 1"} continue
        size::geometry [dict get $candidate sizing]
    }]
    list [llength $first] [llength [lsort -unique $first]]
} -result {5 5}

test search-8.3 {a negative offset tightens the filter of the later batches} -body {
    set result [search mn2_offset -0.02]
    set truth $saved
    set later {}
    foreach candidate [dict get $result tried] {
        if {[string match "batch *" [dict get $candidate label]] && [dict get $candidate label] ne "batch 1"} {
            lappend later [expr {[dict get $candidate predicted mn2_spare] >= 0.07 - 1e-9}]
        }
    }
    list [format %.3f [dict get $result corrections mn2_offset]] [lsort -unique $later]
} -result {-0.020 1}

test search-8.4 {no candidate of the first batch holds, and a later one does} -body {
    set result [search mn2_offset -0.06]
    set truth $saved
    set first {}
    foreach candidate [dict get $result tried] {
        if {[dict get $candidate label] eq "batch 1"} {
            lappend first [dict get $candidate simulated ok]
        }
    }
    list [lsort -unique $first] [dict get $result chosen simulated ok]
} -result {0 1}

test search-8.5 {no candidate ever holds: the message names the constraint and the run counts} -body {
    set failed [catch {search power_ratio 1.5} message]
    set truth $saved
    list $failed $message
} -match glob -result {1 {no candidate held in ngspice: the read power within 40 uW failed in * of *; * candidates in * of 856 stage runs}}

test search-8.6 {no candidate reaches the spacing target: one is still chosen and written, and the spacing is named} -body {
    set result [search fail_mismatch 1]
    set truth $saved
    set folder [makeDirectory search_written]
    file mkdir [file join $folder design]
    set spec_path [file join $root spec read_path.tcl]
    set entry [dict get $result chosen_entry]
    pausense::write_files [list [size::sizing_file $folder $spec_path [size::complete [dict get $result chosen sizing] \
        [dict get $result chosen vread]]]]
    set report [size::acceptance_section $root $spec $result]
    list [llength [dict get $result mismatch]] [expr {"mc_spacing" in [dict get $entry met]}] \
        [format %.3f [dict get $entry spacing]] [file exists [file join $folder design sizing.tcl]] \
        [string match "*The chosen sizing reached 2.900 at the worse end.*" $report]
} -result {2 0 2.900 1 1}

test search-8.7 {no candidate holds every row of the column: the message names the row that refused the most} -body {
    set failed [catch {search column {read_time 46}} message]
    set truth $saved
    list $failed $message
} -match glob -result {1 {no candidate held every row of the column: read_time refused * of * candidates; * candidates in * of 856 stage runs}}

test search-8.8 {the count is spent while the batches still improve} -body {
    set size::stage_budget 540
    set result [search improve 0.2]
    set size::stage_budget 856
    set truth $saved
    set objectives [lmap batch [dict get $result batches] {dict get $batch best}]
    list [expr {[dict get $result stage_runs] <= 540}] [dict get $result stopped] [llength $objectives] \
        [expr {[lindex $objectives 1] > 1.01 * [lindex $objectives 0]}]
} -result {1 {the count of stage runs allows no further batch} 2 1}

test search-8.9 {no point survives the filter: the message names the constraint that removed the most} -body {
    global points
    set points [lmap line [synthetic_points] {
        set point [size::point $line]
        line mn1_w [dict get $point sizing mn1_w] mn2_spare 0.0 vread [dict get $point vread]
    }]
    set failed [catch {size::explore $root $devices $spec $points {undrawable 3 unsolved 1} [makeDirectory search_empty]} message]
    list $failed $message
} -match glob -result {1 {no candidate to simulate: of 76 points, the constraint that removed the most was MN2 linear with 50 mV to spare (72); all: *; 0 candidates in 0 of 856 stage runs}}

cleanupTests
