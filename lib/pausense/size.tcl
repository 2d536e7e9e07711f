# pausense size: square-law sweep, then the best candidates in ngspice

namespace eval size {
    # candidates in one batch of ngspice runs
    variable candidates 5

    # stage runs of the whole search, fixed before its first run: a three-hundredth of
    # the 256932 of the brute-force grid of the benchmark
    variable stage_budget 856

    # batches and refinements go on while the best objective grows by more than this
    variable improvement 0.01

    # points walked down the ranking for one batch
    variable walk_limit 20000

    # V_READ moves of the refinement, V
    variable vread_moves {0.01 0.02}

    # mismatch runs: samples of the schematic column at the reference corner, one ngspice
    # run and one seed a sample, and the first seed
    variable mismatch_samples 300
    variable mismatch_seed 101

    # resistor section of cornerRES.lib at each process, for the replica's rppd
    variable resistor_sections {tt res_typ ss res_wcs ff res_bcs}

    # parameters of the levels bench that the acceptance deck sets
    variable bench_parameters {vdd vbl rbl vbody v_read_bias}

    # stages simulated at one corner and temperature over every level, counted
    variable stage_runs 0

    # compensation device at MN1's length and this fraction of its width
    variable comp_ratio 0.38
    variable clear_w 1.0
    variable clear_l 0.45

    # settings of the adapt testbench: V_READ offsets and MN2 body biases, V
    variable trim_offsets {}
    variable body_biases {}
    for {set count -10} {$count <= 10} {incr count} {
        lappend trim_offsets [expr {$count * 0.01}]
    }
    for {set count -6} {$count <= 6} {incr count} {
        lappend body_biases [expr {$count * 0.05}]
    }
}

# the sweep in slices, one tclsh a core; returns the points and the counts left out.
# Every slice prints its points done on its pipe, and the counts are summed here.
proc size::sweep {root spec_path folder} {
    variable slices
    variable running_slices
    set count [runs::cores]
    file delete -force $folder
    file mkdir $folder
    set script [file join $root lib pausense sweep.tcl]
    set planned [sweep::planned]
    set slices [dict create]
    set order {}
    for {set slice 0} {$slice < $count} {incr slice} {
        set out [file join $folder slice$slice.txt]
        set channel [open "|[list [info nameofexecutable] $script $root $spec_path $slice $count $out] 2>@1" r]
        fconfigure $channel -blocking 0
        dict set slices $channel [dict create slice $slice out $out done 0 message "" failed 0 ended ""]
        fileevent $channel readable [list size::slice_output $channel $planned]
        lappend order $channel
    }
    set running_slices $count
    while {$running_slices > 0} {
        vwait size::running_slices
    }
    pausense::progress_end

    set points {}
    set undrawable 0
    set unsolved 0
    foreach channel $order {
        set out [dict get $slices $channel out]
        if {[dict get $slices $channel failed] || ![file readable $out]} {
            set message [string trim [dict get $slices $channel message]]
            if {$message eq ""} {
                set message "slice [dict get $slices $channel slice] [dict get $slices $channel ended] and printed nothing"
            }
            error "sweep slice failed: $message"
        }
        set data [open $out]
        set counted 0
        while {[gets $data line] >= 0} {
            if {[string match "left_out *" $line]} {
                lassign $line - drawn solved
                incr undrawable $drawn
                incr unsolved $solved
                set counted 1
                continue
            }
            lappend points $line
        }
        close $data
        if {!$counted} {
            error "sweep slice $out has no count of the points left out"
        }
    }
    return [list $points [dict create undrawable $undrawable unsolved $unsolved]]
}

# lines of one slice: "progress DONE PLANNED", anything else is kept for the message
proc size::slice_output {channel planned} {
    variable slices
    variable running_slices
    while {[gets $channel line] >= 0} {
        if {[regexp {^progress (\d+) \d+$} $line -> done]} {
            dict set slices $channel done $done
        } else {
            dict set slices $channel message "[dict get $slices $channel message]$line\n"
        }
    }
    set total 0
    dict for {other entry} $slices {
        incr total [dict get $entry done]
    }
    pausense::progress "sweep: $total of [pausense::count $planned point] done" [expr {$total == $planned}]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set failed [catch {close $channel} message options]
        dict set slices $channel failed $failed
        if {$failed} {
            dict set slices $channel ended [pausense::ended $options $message]
        }
        incr running_slices -1
    }
}

proc size::key {sizing} {
    set key {}
    foreach name {mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l} {
        lappend key [dict get $sizing $name]
    }
    return $key
}

# worst step of the model over every corner and temperature at one V_READ; no step where MN1 is off
proc size::worst_at {devices spec sizing vread} {
    set worst ""
    foreach point [sweep::points $spec] {
        lassign $point corner temp
        set context [model::context $devices $spec $sizing $corner $temp $vread]
        if {[catch {model::levels $context [dict get $spec levels]} result]} {
            if {[string match "MN1 is off*" $result] || [string match "node B collapses*" $result]} {
                return 0.0
            }
            error $result
        }
        set step [dict get [lindex $result 1] min_step]
        if {$worst eq "" || $step < $worst} {
            set worst $step
        }
    }
    return $worst
}

# the objective: worst step over V_READ and V_READ plus and minus the trim span
proc size::objective {devices spec sizing vread worst} {
    set trim [dict get $spec trim]
    foreach offset [list -$trim $trim] {
        set step [worst_at $devices $spec $sizing [expr {$vread + $offset}]]
        if {$step < $worst} {
            set worst $step
        }
    }
    return $worst
}

# read-current sigma at one level from the Pelgrom coefficients, by the model's sensitivities
proc size::sigma {devices context resistance} {
    set nominal [dict get [model::level $context $resistance] ibl]
    set total 0.0
    foreach {name kind} {mp1 pmos mn1 nmos mn2 nmos} {
        set p [dict get $context $name]
        lassign [device::pelgrom $devices $kind] avt abeta
        set area [expr {[dict get $p w] * [dict get $p l]}]
        set sigma_vt [expr {$avt / sqrt($area)}]
        set sigma_beta [expr {$abeta / sqrt($area)}]

        set shifted [dict replace $context $name [dict replace $p vt [expr {[dict get $p vt] + 1e-3}]]]
        set by_vt [expr {([dict get [model::level $shifted $resistance] ibl] - $nominal) / 1e-3}]
        set scaled [dict replace $context $name [dict replace $p kp [expr {[dict get $p kp] * 1.01}]]]
        set by_beta [expr {([dict get [model::level $scaled $resistance] ibl] - $nominal) / 0.01}]
        set total [expr {$total + pow($by_vt * $sigma_vt, 2) + pow($by_beta * $sigma_beta, 2)}]
    }
    return [expr {sqrt($total)}]
}

# predicted figures of one candidate: steps at every corner, sigmas and spacing at typical
proc size::predict {devices spec sizing vread} {
    set levels [dict get $spec levels]
    set worst ""
    set power 0.0
    set mn1_spare ""
    set mn2_spare ""
    set rows {}
    foreach point [sweep::points $spec] {
        lassign $point corner temp
        set context [model::context $devices $spec $sizing $corner $temp $vread]
        lassign [model::levels $context $levels] results figures
        dict set rows $corner [format %g $temp] $figures
        set step [dict get $figures min_step]
        if {$worst eq "" || $step < $worst} {
            set worst $step
        }
        set power [expr {max($power, [dict get $figures power])}]
        foreach key {mn1_spare mn2_spare} {
            set value [dict get $figures $key]
            if {[set $key] eq "" || $value < [set $key]} {
                set $key $value
            }
        }
    }
    set corner [reference_corner $spec]
    set temp [reference_temp $spec]
    set context [model::context $devices $spec $sizing $corner $temp $vread]
    set sigma_low [sigma $devices $context [lindex $levels 0]]
    set sigma_high [sigma $devices $context [lindex $levels end]]
    set mean [dict get $rows $corner [format %g $temp] min_step]
    return [dict create worst $worst power $power mn1_spare $mn1_spare mn2_spare $mn2_spare rows $rows mean_step $mean \
        sigma_low $sigma_low sigma_high $sigma_high \
        spacing [expr {$mean / max($sigma_low, $sigma_high)}]]
}

# mismatch is predicted at the typical corner, or the first, and the temperature nearest 27 C
proc size::reference_corner {spec} {
    if {"typical" in [dict get $spec corners]} {
        return typical
    }
    return [lindex [dict get $spec corners] 0]
}

proc size::reference_temp {spec} {
    set best ""
    foreach temp [dict get $spec temperatures] {
        if {$best eq "" || abs($temp - 27) < abs($best - 27)} {
            set best $temp
        }
    }
    return $best
}

proc size::complete {sizing vread} {
    variable comp_ratio
    variable clear_w
    variable clear_l
    set comp_w [expr {max(0.3, round($comp_ratio * [dict get $sizing mn1_w] * 100) / 100.0)}]
    return [dict merge $sizing [dict create v_read $vread clear_w $clear_w clear_l $clear_l \
        comp_w $comp_w comp_l [dict get $sizing mn1_l] rows 8]]
}

# ngspice runs of every candidate at every corner and temperature, at V_READ and plus and minus the trim
proc size::simulate {root spec candidates folder} {
    set levels [dict get $spec levels]
    set trim [dict get $spec trim]
    set jobs {}
    set names {}
    foreach point [sweep::points $spec] {
        lassign $point corner temp
        set where [spec::corner $spec $corner]
        set stages {}
        foreach candidate $candidates {
            foreach offset [list 0 -$trim $trim] {
                lappend stages [dict merge [dict get $candidate sizing] \
                    [dict create vread [expr {[dict get $candidate vread] + $offset}]]]
            }
        }
        set run [file join $folder ${corner}_[format %g $temp]]
        lappend jobs $run [sim::deck $stages [dict get $where process] [dict get $where vdd] $temp \
            [dict get $spec vbl] [dict get $spec rbl] $levels]
        lappend names $point $run [llength $stages] [dict get $where vdd]
    }
    variable stage_runs
    incr stage_runs [expr {[llength $names] / 4 * [llength $candidates] * 3}]
    runs::run $jobs "ngspice, candidates"
    set results {}
    foreach {point run count vdd} $names {
        set index 0
        foreach stage [sim::read $run $count $levels] {
            dict lappend results [expr {$index / 3}] [list $point [expr {$index % 3}] [sim::figures $stage $vdd]]
            incr index
        }
    }
    return $results
}

# simulated worst step over corners and the three V_READ points, and the constraints at V_READ
proc size::judge {spec runs} {
    set budget [dict get $spec budget_uw]
    set worst ""
    set nominal ""
    set power 0.0
    set mn1_spare ""
    set mn2_spare ""
    set sign 1
    set rows {}
    foreach entry $runs {
        lassign $entry point offset figures
        lassign $point corner temp
        set step [dict get $figures min_step]
        if {$worst eq "" || $step < $worst} {
            set worst $step
        }
        if {$offset != 0} {
            continue
        }
        dict set rows $corner [format %g $temp] $figures
        if {$nominal eq "" || $step < $nominal} {
            set nominal $step
        }
        set sign [expr {$sign && [dict get $figures same_sign] && $step > 0}]
        set power [expr {max($power, 1e6 * [dict get $figures power])}]
        foreach key {mn1_spare mn2_spare} {
            set value [dict get $figures $key]
            if {[set $key] eq "" || $value < [set $key]} {
                set $key $value
            }
        }
    }
    set ok [expr {$sign && $power <= $budget && $mn1_spare >= $sweep::mn1_margin \
        && $mn2_spare >= $sweep::mn2_margin}]
    return [dict create worst $worst nominal $nominal power $power mn1_spare $mn1_spare \
        mn2_spare $mn2_spare same_sign $sign ok $ok rows $rows]
}

proc size::devices {root} {
    set params [file join $root model params.tcl]
    if {![file readable $params]} {
        error "model/params.tcl is missing, so run pausense fit first"
    }
    return [device::load $params]
}

proc size::main {root spec spec_path} {
    set devices [devices $root]
    set result [search $root $devices $spec $spec_path [file join $root build pausense size]]
    set chosen [dict get $result chosen]
    pausense::write_files [list \
        [sizing_file $root $spec_path [complete [dict get $chosen sizing] [dict get $chosen vread]]] \
        [report_file $root $spec $spec_path $result]]
    set entry [dict get $result chosen_entry]
    set sizing [dict get $chosen sizing]
    puts "chosen: MP1 [device $sizing mp1], MN1 [device $sizing mn1], MN2 [device $sizing mn2], V_READ\
        [format %g [dict get $chosen vread]] V, stretch rows met: [expr {[dict get $entry met] eq "" ? "none" : [join [dict get $entry met] {, }]}]"
    if {"mc_spacing" ni [dict get $entry met]} {
        puts "the spacing target of [format %g [dict get $spec spacing]] sigma (accepted at [format %.3f [spacing_floor $spec]])\
            was not reached: the chosen sizing's column spacing is [format %.3f [dict get $entry spacing]] sigma at the worse level end"
    }
}

# sweep, then the search over its points
proc size::search {root devices spec spec_path folder} {
    file mkdir $folder
    set committed [committed $root $spec_path]
    lassign [sweep $root $spec_path [file join $folder sweep]] points left
    return [explore $root $devices $spec $points $left $folder $committed]
}

# one point of the sweep as a dict
proc size::point {line} {
    if {[scan $line "%g %g %g %g %g %g %g %g %g %g %g %g %g %g%s" mp1_w mn1_w mn1_l mn2_w mn2_l vread \
            objective worst power mn1_spare mn2_spare height reference area extra] != 14} {
        error "cannot read the sweep point '$line'"
    }
    foreach name {mp1_w mn1_w mn1_l mn2_w mn2_l} {
        set $name [format %g [set $name]]
    }
    set vread [format %.3f $vread]
    dict create sizing [dict create mp1_w $mp1_w mp1_l $sweep::mp1_length mn1_w $mn1_w mn1_l $mn1_l \
            mn2_w $mn2_w mn2_l $mn2_l] \
        vread $vread objective $objective worst $worst power $power mn1_spare $mn1_spare \
        mn2_spare $mn2_spare height $height reference $reference area $area
}

# no correction, before the first batch
proc size::uncorrected {} {
    dict create mn1_offset 0.0 mn2_offset 0.0 power_ratio 1.0 step_ratio 1.0 spacing_ratio_low 1.0 spacing_ratio_high 1.0
}

# the predicted spacing that the sweep asks for: the target plus two standard errors
# of a sigma taken over the acceptance's samples
proc size::spacing_floor {spec} {
    variable mismatch_samples
    expr {[dict get $spec spacing] * (1.0 + 2.0 / sqrt(2.0 * ($mismatch_samples - 1)))}
}

# constraints of a point of the sweep under the corrections; returns the names of those it fails
proc size::failures {point spec corrections} {
    set failed {}
    if {[dict get $point worst] <= 0} {
        lappend failed sign
    }
    if {[dict get $point power] * [dict get $corrections power_ratio] > [dict get $spec budget_uw]} {
        lappend failed power
    }
    if {[dict get $point mn1_spare] + [dict get $corrections mn1_offset] < $sweep::mn1_margin} {
        lappend failed mn1
    }
    if {[dict get $point mn2_spare] + [dict get $corrections mn2_offset] < $sweep::mn2_margin} {
        lappend failed mn2
    }
    if {[dict get $point height] < $sweep::vt2_margin} {
        lappend failed height
    }
    return $failed
}

proc size::constraint {name spec} {
    switch -- $name {
        sign {return "every step of one sign at every corner"}
        power {return "the read power within [format %g [dict get $spec budget_uw]] uW"}
        mn1 {return "MN1 saturated with [format %g [expr {1000 * $sweep::mn1_margin}]] mV to spare"}
        mn2 {return "MN2 linear with [format %g [expr {1000 * $sweep::mn2_margin}]] mV to spare"}
        height {return "node B [format %g [expr {1000 * $sweep::vt2_margin}]] mV above MN2's threshold"}
        spacing {return "the mismatch spacing (the entry spacing, [format %g [dict get $spec spacing]] sigma, filtered at [format %.2f [spacing_floor $spec]])"}
        undrawable {return "a stage that cannot be drawn within [format %g [dict get $spec area_um2]] um2"}
        unsolved {return "MN1 off or node B collapsed at some corner"}
        default {error "no constraint $name"}
    }
}

# the points that meet every constraint, ranked by objective and then by area, as
# {objective area index}; and the count of points that fail each constraint
proc size::filter {points spec corrections {label ""}} {
    set kept {}
    set removed [dict create sign 0 power 0 mn1 0 mn2 0 height 0]
    set index 0
    foreach line $points {
        if {$label ne "" && $index % 1000 == 0} {
            pausense::progress "$label: $index of [pausense::count [llength $points] point] checked"
        }
        set point [point $line]
        set failed [failures $point $spec $corrections]
        foreach name $failed {
            dict incr removed $name
        }
        if {$failed eq ""} {
            lappend kept [list [dict get $point objective] [dict get $point area] $index]
        }
        incr index
    }
    if {$label ne ""} {
        pausense::progress "$label: $index of [pausense::count [llength $points] point] checked"
        pausense::progress_end
    }
    set ranked [lsort -real -decreasing -index 0 [lsort -real -increasing -index 1 $kept]]
    return [list $ranked $removed]
}

proc size::geometry {sizing} {
    list [dict get $sizing mn1_w] [dict get $sizing mn1_l] [dict get $sizing mn2_w] [dict get $sizing mn2_l]
}

proc size::same {a b} {
    expr {[key [dict get $a sizing]] eq [key [dict get $b sizing]] \
        && abs([dict get $a vread] - [dict get $b vread]) < 1e-6}
}

# predicted sigmas at the lowest and the highest level at the reference corner
proc size::sigmas {devices spec sizing vread} {
    set levels [dict get $spec levels]
    set context [model::context $devices $spec $sizing [reference_corner $spec] [reference_temp $spec] $vread]
    list [sigma $devices $context [lindex $levels 0]] [sigma $devices $context [lindex $levels end]]
}

# spacing from a step and the predicted sigmas under the corrections, the lesser of the two
# level ends, each end scaled by the column's measured spacing over the predicted one
proc size::corrected_spacing {step sigma_low sigma_high corrections} {
    foreach sigma [list $sigma_low $sigma_high] {
        if {$sigma <= 0} {
            error "a predicted sigma of $sigma A gives no spacing"
        }
    }
    expr {min($step / $sigma_low * [dict get $corrections spacing_ratio_low], \
        $step / $sigma_high * [dict get $corrections spacing_ratio_high])}
}

# the next batch: down the ranking, one point of each MN1 and MN2 geometry not yet taken,
# whose predicted spacing reaches the floor; walks at most walk_limit points
proc size::walk {devices spec points ranked corrections taken count cache_name {label walk}} {
    variable walk_limit
    upvar 1 $cache_name cache
    set floor [spacing_floor $spec]
    set picks {}
    set walked 0
    set rejected 0
    set bound [expr {min($walk_limit, [llength $ranked])}]
    foreach entry $ranked {
        pausense::progress "$label: $walked of at most [pausense::count $bound point] walked, [llength $picks] of $count picked"
        if {[llength $picks] >= $count || $walked >= $walk_limit} {
            break
        }
        set index [lindex $entry 2]
        set point [point [lindex $points $index]]
        set geometry [geometry [dict get $point sizing]]
        if {$geometry in $taken} {
            continue
        }
        incr walked
        if {![dict exists $cache $index]} {
            dict set cache $index [sigmas $devices $spec [dict get $point sizing] [dict get $point vread]]
        }
        lassign [dict get $cache $index] sigma_low sigma_high
        set step [expr {[dict get $point reference] * [dict get $corrections step_ratio]}]
        if {[corrected_spacing $step $sigma_low $sigma_high $corrections] < $floor} {
            incr rejected
            continue
        }
        lappend picks $point
        lappend taken $geometry
    }
    pausense::progress "$label: $walked of at most [pausense::count $bound point] walked, [llength $picks] of $count picked"
    pausense::progress_end
    return [list $picks $walked $rejected $taken]
}

# candidates in ngspice, with their prediction and their judged figures
proc size::run_batch {root devices spec picks folder label} {
    set candidates {}
    foreach point $picks {
        set sizing [dict get $point sizing]
        set vread [dict get $point vread]
        set area [model::area $root $sizing]
        lappend candidates [dict create sizing $sizing vread $vread area $area label $label \
            predicted [predict $devices $spec $sizing $vread] \
            objective [objective $devices $spec $sizing $vread [worst_at $devices $spec $sizing $vread]]]
    }
    set simulated [simulate $root $spec $candidates $folder]
    set result {}
    set index 0
    foreach candidate $candidates {
        dict set candidate simulated [judge $spec [dict get $simulated $index]]
        lappend result $candidate
        incr index
    }
    return $result
}

# the step of a simulated candidate at the reference corner and temperature
proc size::reference_step {spec candidate} {
    dict get $candidate simulated rows [reference_corner $spec] [format %g [reference_temp $spec]] min_step
}

# the corrections from the candidates of one batch: the least offsets of MN1's and MN2's
# spare (kit V_DSAT against the model's), the greatest ratio of power and the least ratio
# of the reference step (ngspice over model), each on the side that keeps its constraint safe
proc size::fit {spec candidates corrections} {
    if {$candidates eq ""} {
        error "no candidate to fit the corrections from"
    }
    set mn1 ""
    set mn2 ""
    set power ""
    set step ""
    foreach candidate $candidates {
        set predicted [dict get $candidate predicted]
        set simulated [dict get $candidate simulated]
        set offset1 [expr {[dict get $simulated mn1_spare] - [dict get $predicted mn1_spare]}]
        set offset2 [expr {[dict get $simulated mn2_spare] - [dict get $predicted mn2_spare]}]
        set ratio [expr {[dict get $simulated power] / (1e6 * [dict get $predicted power])}]
        set mn1 [expr {$mn1 eq "" ? $offset1 : min($mn1, $offset1)}]
        set mn2 [expr {$mn2 eq "" ? $offset2 : min($mn2, $offset2)}]
        set power [expr {$power eq "" ? $ratio : max($power, $ratio)}]
        set model_step [dict get $predicted mean_step]
        if {$model_step > 0} {
            set ratio [expr {[reference_step $spec $candidate] / $model_step}]
            set step [expr {$step eq "" ? $ratio : min($step, $ratio)}]
        }
    }
    if {$step eq "" || $step <= 0} {
        set step 1.0
    }
    dict replace $corrections mn1_offset $mn1 mn2_offset $mn2 power_ratio $power step_ratio $step
}

# a simulated candidate may be kept when it holds in ngspice and its spacing, from its
# ngspice step at the reference corner and the corrected predicted sigma, reaches the floor
proc size::eligible {spec candidate corrections} {
    if {![dict get $candidate simulated ok]} {
        return 0
    }
    set predicted [dict get $candidate predicted]
    set spacing [corrected_spacing [reference_step $spec $candidate] [dict get $predicted sigma_low] \
        [dict get $predicted sigma_high] $corrections]
    expr {$spacing >= [spacing_floor $spec]}
}

# the eligible candidate with the largest ngspice objective, then the smallest area
proc size::best {spec tried corrections {excluded {}}} {
    set best ""
    foreach candidate $tried {
        if {![eligible $spec $candidate $corrections]} {
            continue
        }
        set skip 0
        foreach other $excluded {
            if {[same $candidate $other]} {
                set skip 1
            }
        }
        if {$skip} {
            continue
        }
        if {$best eq "" || [by_ngspice $candidate $best] > 0} {
            set best $candidate
        }
    }
    return $best
}

# larger ngspice objective first, then the smaller area
proc size::by_ngspice {a b} {
    set difference [expr {[dict get $a simulated worst] - [dict get $b simulated worst]}]
    if {$difference != 0} {
        return [expr {$difference > 0 ? 1 : -1}]
    }
    return [expr {[dict get $a area] < [dict get $b area] ? 1 : ([dict get $a area] > [dict get $b area] ? -1 : 0)}]
}

proc size::objective_of {candidate} {
    if {$candidate eq ""} {
        return ""
    }
    dict get $candidate simulated worst
}

# true where the new best beats the old by more than the improvement
proc size::improved {before after} {
    variable improvement
    if {$after eq ""} {
        return 0
    }
    if {$before eq ""} {
        return 1
    }
    expr {$after > $before + $improvement * abs($before)}
}

# V_READ plus and minus the moves, and one step of MN2's width, length or both either way,
# inside the drawable set and the area limit
proc size::variants {root spec candidate} {
    variable vread_moves
    set sizing [dict get $candidate sizing]
    set vread [dict get $candidate vread]
    set result {}
    foreach move $vread_moves {
        foreach sign {-1 1} {
            lappend result [list $sizing [format %.3f [expr {$vread + $sign * $move}]]]
        }
    }
    set widths $sweep::mn2_widths
    set lengths $sweep::mn2_lengths
    set across [lsearch -exact -real $widths [dict get $sizing mn2_w]]
    set along [lsearch -exact -real $lengths [dict get $sizing mn2_l]]
    foreach {step_w step_l} {-1 0 1 0 0 -1 0 1 -1 -1 1 1} {
        set w [expr {$across + $step_w}]
        set l [expr {$along + $step_l}]
        if {$across < 0 || $along < 0 || $w < 0 || $l < 0 || $w >= [llength $widths] || $l >= [llength $lengths]} {
            continue
        }
        set moved [dict replace $sizing mn2_w [lindex $widths $w] mn2_l [lindex $lengths $l]]
        set area [model::area $root $moved]
        if {$area ne "" && $area <= [dict get $spec area_um2]} {
            lappend result [list $moved [format %.3f $vread]]
        }
    }
    return $result
}

# 300 fixed-seed mismatch samples of the schematic column of eight rows at the reference
# corner and temperature, each one run of the levels bench on the candidate's own cells;
# returns the mean smallest step, the sigmas of row 0 at the lowest and the highest level,
# the worst rows and the core-seconds of the runs
proc size::mismatch {root spec candidate folder} {
    variable mismatch_samples
    variable mismatch_seed
    file delete -force $folder
    set cells [column_cells $root $candidate $folder]
    set jobs {}
    set runs {}
    for {set sample 0} {$sample < $mismatch_samples} {incr sample} {
        set run [file join $folder [format sample%03d $sample]]
        lappend jobs $run [column_deck $root $spec $cells [expr {$mismatch_seed + $sample}]]
        lappend runs $run
    }
    set before [child_seconds]
    runs::run $jobs "ngspice, column mismatch"
    set after [child_seconds]
    set cost [expr {$before eq "" || $after eq "" ? "" : $after - $before}]
    dict merge [column_figures $root $spec $runs] [dict create core_seconds $cost]
}

# the candidate's cells, written by the netlist generator from a sizing file in the run
# folder with the replica of design/replica.tcl, as `pausense netlist SIZING OUTDIR` does
proc size::column_cells {root candidate folder} {
    set sizing [complete [dict get $candidate sizing] [dict get $candidate vread]]
    set path [file join $folder sizing.tcl]
    lassign [sizing_file $root $path $sizing] - - text
    pausense::write_files [list [list $path "# candidate of the mismatch run of pausense size" $text]]
    set cells [file join $folder cells]
    netlist::write [netlist::read_sizing $path [file join $root design replica.tcl]] \
        [netlist::sources $root $path] $cells
    foreach name {read_column bias} {
        if {![file readable [file join $cells $name.spice]]} {
            error "the netlist generator wrote no $name.spice into $cells"
        }
    }
    return $cells
}

# one mismatch sample of the levels bench on the cells of a folder, at the reference
# corner and temperature with the kit's mismatch sections and one seed
proc size::column_deck {root spec cells seed} {
    variable resistor_sections
    variable bench_parameters
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $root benches levels.sp]
    if {![file readable $path]} {
        error "cannot read the levels bench $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set body [join [lrange $lines 1 end] \n]
    foreach {match name} [regexp -all -inline {\{(\w+)\}} $body] {
        if {$name ni $bench_parameters} {
            error "benches/levels.sp takes the parameter $name, which the mismatch deck does not set"
        }
    }

    set where [spec::corner $spec [reference_corner $spec]]
    set process [dict get $where process]
    if {![dict exists $resistor_sections $process]} {
        error "no resistor section for the process $process"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set text "[lindex $lines 0]\n"
    append text ".lib [file join $models cornerMOShv.lib] mos_${process}_mismatch\n"
    append text ".lib [file join $models cornerRES.lib] [dict get $resistor_sections $process]\n"
    append text ".param mm_ok=1\n.options seed=$seed\n"
    append text ".temp [format %g [reference_temp $spec]]\n"
    append text ".param vdd=[format %g [dict get $where vdd]] vbl=[format %g [dict get $spec vbl]]\
        rbl=[format %g [dict get $spec rbl]] vbody=0\n"
    set included [lsort [glob -nocomplain -directory $cells *.spice]]
    if {[file join $cells read_column.spice] ni $included} {
        error "no read_column.spice in $cells"
    }
    foreach cell $included {
        append text ".include \"$cell\"\n"
    }
    return "$text$body"
}

# user and system time of the waited-for children of this process, s; empty where
# /proc does not give it
proc size::child_seconds {} {
    if {[catch {
        set channel [open /proc/self/stat]
        set line [read $channel]
        close $channel
        set ticks [exec getconf CLK_TCK]
    }]} {
        return ""
    }
    set fields [regexp -all -inline {\S+} [string range $line [string last ")" $line]+1 end]]
    lassign [lrange $fields 13 14] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system] \
            || ![string is integer -strict $ticks] || $ticks <= 0} {
        return ""
    }
    expr {($user + $system) / double($ticks)}
}

# benches/levels.tcl in an interpreter of its own, so its globals stay apart
proc size::levels_bench {root} {
    variable levels_interp
    if {![info exists levels_interp] || ![interp exists $levels_interp]} {
        set levels_interp [interp create]
        $levels_interp eval [list set argv0 ""]
        if {[catch {$levels_interp eval [list source [file join $root benches levels.tcl]]} message]} {
            interp delete $levels_interp
            unset levels_interp
            error "cannot load benches/levels.tcl: $message"
        }
    }
    return $levels_interp
}

# the levels bench's figures of one sample: the smallest step over the rows and the row
# that holds it, and row 0's currents at the lowest and the highest level, in A
proc size::column_sample {root folder} {
    set bench [levels_bench $root]
    set path [file join $folder levels.dat]
    if {[catch {$bench eval [list figures [$bench eval [list read_levels $path]]]} figures]} {
        error "mismatch sample [file tail $folder]: $figures"
    }
    if {![regexp {^row (\d+),} [dict get $figures smallest_at] -> row]} {
        error "mismatch sample [file tail $folder]: no row in '[dict get $figures smallest_at]'"
    }
    dict create step [expr {1e-9 * [dict get $figures min_step_na]}] row $row \
        low [expr {1e-9 * [dict get $figures i_read_5k_na]}] high [expr {1e-9 * [dict get $figures i_read_20k_na]}]
}

# statistics of the samples of one run, in A
proc size::column_figures {root spec runs} {
    set bench [levels_bench $root]
    set swept [$bench eval {set levels}]
    set levels [dict get $spec levels]
    if {[llength $swept] != [llength $levels]
            || [lsearch -not [lmap ours $levels theirs $swept {expr {$ours == $theirs}}] 1] >= 0} {
        error "the levels bench sweeps $swept ohm, not the specification's levels"
    }
    set steps {}
    set low {}
    set high {}
    set rows [dict create]
    foreach run $runs {
        set sample [column_sample $root $run]
        lappend steps [dict get $sample step]
        lappend low [dict get $sample low]
        lappend high [dict get $sample high]
        dict incr rows [dict get $sample row]
    }
    dict create samples [llength $steps] mean [mean $steps] sigma_low [deviation $low] \
        sigma_high [deviation $high] rows $rows worst_row [worst_row $rows]
}

# the row that holds the smallest step in the most samples, the lower on a tie
proc size::worst_row {rows} {
    set worst ""
    foreach row [lsort -integer [dict keys $rows]] {
        if {$worst eq "" || [dict get $rows $row] > [dict get $rows $worst]} {
            set worst $row
        }
    }
    return $worst
}

proc size::mean {values} {
    if {[llength $values] < 2} {
        error "no statistics from [pausense::count [llength $values] sample]"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc size::deviation {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# one mismatch run judged: the spacing at both level ends against the floor of the spacing target,
# the ratio of measured to predicted sigma at each end, and the column's spacing over the
# spacing predicted from the stage's ngspice step
proc size::accept {spec candidate measured} {
    set predicted [dict get $candidate predicted]
    set floor [spacing_floor $spec]
    set mean [dict get $measured mean]
    set spacing_low [expr {$mean / [dict get $measured sigma_low]}]
    set spacing_high [expr {$mean / [dict get $measured sigma_high]}]
    set ratio_low [expr {[dict get $measured sigma_low] / [dict get $predicted sigma_low]}]
    set ratio_high [expr {[dict get $measured sigma_high] / [dict get $predicted sigma_high]}]
    set step [reference_step $spec $candidate]
    set spacing_ratio_low [expr {$spacing_low / ($step / [dict get $predicted sigma_low])}]
    set spacing_ratio_high [expr {$spacing_high / ($step / [dict get $predicted sigma_high])}]
    dict merge $measured [dict create spacing_low $spacing_low spacing_high $spacing_high \
        ratio_low $ratio_low ratio_high $ratio_high spacing_ratio_low $spacing_ratio_low \
        spacing_ratio_high $spacing_ratio_high \
        floor $floor met [expr {$spacing_low >= $floor && $spacing_high >= $floor}]]
}

# the ngspice constraint that failed most often among the candidates, for messages
proc size::most_failed {spec tried} {
    set counts [dict create]
    foreach candidate $tried {
        set simulated [dict get $candidate simulated]
        if {![dict get $simulated same_sign]} {
            dict incr counts sign
        }
        if {[dict get $simulated power] > [dict get $spec budget_uw]} {
            dict incr counts power
        }
        if {[dict get $simulated mn1_spare] < $sweep::mn1_margin} {
            dict incr counts mn1
        }
        if {[dict get $simulated mn2_spare] < $sweep::mn2_margin} {
            dict incr counts mn2
        }
    }
    set most ""
    dict for {name count} $counts {
        if {$most eq "" || $count > [dict get $counts $most]} {
            set most $name
        }
    }
    if {$most eq ""} {
        return "no ngspice constraint failed"
    }
    return "[constraint $most $spec] failed in [dict get $counts $most] of [llength $tried]"
}

# the constraint of the sweep and walk that removed the most points
proc size::most_removed {spec removed total} {
    set most ""
    dict for {name count} $removed {
        if {$most eq "" || $count > [dict get $removed $most]} {
            set most $name
        }
    }
    set parts {}
    foreach name [lsort -command [list size::by_count $removed] [dict keys $removed]] {
        lappend parts "[constraint $name $spec] [dict get $removed $name]"
    }
    return "of [pausense::count $total point], the constraint that removed the most was [constraint $most $spec] ([dict get $removed $most]); all: [join $parts {, }]"
}

proc size::by_count {removed a b} {
    expr {[dict get $removed $b] - [dict get $removed $a]}
}

# batches of the walk while the best improves and the count allows, each refilters
# with the corrections of the first batch
proc size::batches {root devices spec points folder state_name} {
    variable candidates
    variable stage_budget
    variable stage_runs
    upvar 1 $state_name state
    set per [expr {3 * [llength [sweep::points $spec]]}]
    set reserve [expr {$per * (2 * [llength $size::vread_moves] + 6)}]
    while 1 {
        set room [expr {($stage_budget - $stage_runs - $reserve) / $per}]
        set count [expr {min($candidates, $room)}]
        if {$count <= 0} {
            dict set state stopped "the count of stage runs allows no further batch"
            break
        }
        set corrections [dict get $state corrections]
        set number [expr {[llength [dict get $state batches]] + 1}]
        lassign [filter $points $spec $corrections "filter for batch $number"] ranked removed
        set cache [dict get $state cache]
        lassign [walk $devices $spec $points $ranked $corrections [dict get $state taken] $count cache \
            "walk for batch $number"] picks walked rejected taken
        dict set state cache $cache
        dict set state taken $taken
        dict incr state walked $walked
        dict set removed spacing $rejected
        dict set state removed $removed
        dict set state feasible [llength $ranked]
        if {$picks eq ""} {
            dict set state stopped "the walk found no further candidate"
            break
        }
        set before [objective_of [best $spec [dict get $state tried] $corrections]]
        set batch [run_batch $root $devices $spec $picks [file join $folder batch$number] "batch $number"]
        dict lappend state tried {*}$batch
        if {$number == 1} {
            dict set state corrections [fit $spec $batch $corrections]
        }
        set after [objective_of [best $spec [dict get $state tried] [dict get $state corrections]]]
        dict lappend state batches [dict create number $number size [llength $batch] walked $walked \
            rejected $rejected feasible [llength $ranked] best $after stage_runs $stage_runs]
        puts stderr "batch $number: [pausense::count [llength $batch] candidate], best objective\
            [expr {$after eq "" ? "none" : "[na $after] nA"}], $stage_runs of $stage_budget stage runs"
        if {$number > 1 && ![improved $before $after]} {
            dict set state stopped "batch $number improved the best objective by 1 % or less"
            break
        }
    }
}

# the refinement around the best, while it improves and the count allows
proc size::refine {root devices spec folder state_name} {
    variable stage_budget
    variable stage_runs
    upvar 1 $state_name state
    set per [expr {3 * [llength [sweep::points $spec]]}]
    set round 0
    while 1 {
        set best [best $spec [dict get $state tried] [dict get $state corrections]]
        if {$best eq ""} {
            return
        }
        set picks {}
        foreach variant [variants $root $spec $best] {
            lassign $variant sizing vread
            set candidate [dict create sizing $sizing vread $vread]
            set known 0
            foreach other [dict get $state tried] {
                if {[same $candidate $other]} {
                    set known 1
                }
            }
            if {!$known} {
                lappend picks $candidate
            }
        }
        set room [expr {($stage_budget - $stage_runs) / $per}]
        set picks [lrange $picks 0 [expr {$room - 1}]]
        if {$picks eq ""} {
            return
        }
        incr round
        set before [objective_of $best]
        set batch [run_batch $root $devices $spec $picks [file join $folder refine$round] "refinement $round"]
        dict lappend state tried {*}$batch
        set after [objective_of [best $spec [dict get $state tried] [dict get $state corrections]]]
        dict lappend state refinements [dict create number $round size [llength $batch] best $after \
            stage_runs $stage_runs around [dict get $best sizing] vread [dict get $best vread]]
        puts stderr "refinement $round: [llength $batch] variants, best objective [na $after] nA,\
            $stage_runs of $stage_budget stage runs"
        if {![improved $before $after]} {
            return
        }
    }
}

# batches, refinement and the acceptance on the column; returns the chosen candidate, every
# candidate simulated, the corrections, the batches, refinements, judged candidates and
# mismatch runs, and counts. committed is the sizing of design/sizing.tcl as a candidate
# ({sizing vread}), or empty where none was written for this specification
proc size::explore {root devices spec points left folder {committed ""}} {
    variable stage_runs
    variable stage_budget
    variable mismatch_samples
    set stage_runs 0
    set per [expr {3 * [llength [sweep::points $spec]]}]
    puts stderr "search: at most [pausense::count $stage_budget {stage run}] of ngspice, $per a candidate, and at most\
        [pausense::count $accept::mismatch_runs {mismatch run}] of [pausense::count $mismatch_samples sample] counted apart"
    set state [dict create corrections [uncorrected] tried {} taken {} cache {} walked 0 batches {} \
        refinements {} mismatch {} removed {} feasible 0 stopped "" judged {} committed_runs 0]
    set total [expr {[llength $points] + [dict get $left undrawable] + [dict get $left unsolved]}]

    batches $root $devices $spec $points $folder state
    refine $root $devices $spec $folder state

    set counts "[pausense::count [llength [dict get $state tried]] candidate] in $stage_runs of\
        [pausense::count $stage_budget {stage run}]"
    if {[dict get $state tried] eq ""} {
        set removed [dict merge [dict get $state removed] $left]
        set walk ""
        if {[dict get $state feasible] > 0} {
            set walk "; [pausense::count [dict get $state feasible] point] met every other constraint, and the walk refused\
                the [dict get $state walked] that it walked (at most $size::walk_limit) by the spacing"
        }
        error "no candidate to simulate: [most_removed $spec $removed $total]$walk; $counts"
    }
    set held 0
    foreach candidate [dict get $state tried] {
        incr held [dict get $candidate simulated ok]
    }
    if {$held == 0} {
        error "no candidate held in ngspice: [most_failed $spec [dict get $state tried]]; $counts"
    }

    acceptance $root $devices $spec $folder state $committed
    return [dict merge $state [dict create stage_runs $stage_runs budget $stage_budget \
        points [llength $points] total $total left $left]]
}

# the sizing of design/sizing.tcl as a candidate, where pausense size wrote it from this
# specification; empty for another specification or where there is none
proc size::committed {root spec_path} {
    set path [file join $root design sizing.tcl]
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set first [gets $channel]
    close $channel
    if {$first ne "# written by pausense size from [pausense::relative $root $spec_path]; do not edit"} {
        return ""
    }
    set sizing [netlist::read_dict $path sizing]
    foreach key {mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l v_read} {
        if {![dict exists $sizing $key] || ![string is double -strict [dict get $sizing $key]]} {
            error "$path has no number for $key"
        }
    }
    set stage [dict create]
    foreach key {mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l} {
        dict set stage $key [format %g [dict get $sizing $key]]
    }
    dict create sizing $stage vread [format %.3f [dict get $sizing v_read]]
}

# every candidate that held in ngspice, and the committed sizing, judged on the schematic
# column against the rows of the specification; the accepted ones ranked by the stretch
# rows that they meet and then by their smallest step, and mismatch runs of the first ones
# of the ranking decide the spacing row. Sets chosen, judged and mismatch in the state.
proc size::acceptance {root devices spec folder state_name committed} {
    variable stage_runs
    variable mismatch_samples
    upvar 1 $state_name state

    set pool {}
    foreach candidate [lsort -command [list size::by_ngspice] -decreasing [dict get $state tried]] {
        if {[dict get $candidate simulated ok]} {
            lappend pool $candidate
        }
    }
    set committed_at -1
    if {$committed ne ""} {
        foreach candidate [dict get $state tried] {
            if {[same $candidate $committed]} {
                set committed $candidate
            }
        }
        if {![dict exists $committed simulated]} {
            # the committed sizing is simulated apart, so the search keeps its count
            set before $stage_runs
            set committed [lindex [run_batch $root $devices $spec [list $committed] [file join $folder committed] committed] 0]
            dict set state committed_runs [expr {$stage_runs - $before}]
            set stage_runs $before
        }
        set committed_at [lsearch -exact [lmap candidate $pool {same $candidate $committed}] 1]
        if {$committed_at < 0} {
            lappend pool $committed
            set committed_at [expr {[llength $pool] - 1}]
        }
    }

    set measured [column_rows $root $spec $pool [file join $folder acceptance]]
    set rows [accept::rows [file join $root $accept::limits]]
    set limits [accept::limits $root $spec $rows]
    set floors [accept::floors $limits ""]
    if {$committed_at >= 0 && [dict exists [lindex $measured $committed_at] figures]} {
        set floors [accept::floors $limits [dict get [lindex $measured $committed_at] figures]]
    }

    set judged {}
    set accepted {}
    set index 0
    foreach candidate $pool entry $measured {
        set entry [dict merge $entry [dict create candidate $candidate committed [expr {$index == $committed_at}]]]
        if {[dict exists $entry failed]} {
            dict set entry refused [list [dict get $entry failed]]
            dict set entry met {}
        } else {
            lassign [accept::judge $limits $floors [dict get $entry figures]] refused met
            dict set entry refused $refused
            dict set entry met $met
        }
        if {[dict get $entry refused] eq ""} {
            lappend accepted $index
        }
        lappend judged $entry
        incr index
    }
    dict set state judged $judged
    dict set state limits $limits
    dict set state floors $floors
    puts stderr "acceptance: [llength $accepted] of [pausense::count [llength $pool] candidate] hold every row of the column"
    if {$accepted eq ""} {
        set reasons [dict create]
        foreach entry $judged {
            foreach reason [dict get $entry refused] {
                dict incr reasons [lindex $reason 0]
            }
        }
        set most ""
        dict for {name count} $reasons {
            if {$most eq "" || $count > [dict get $reasons $most]} {
                set most $name
            }
        }
        error "no candidate held every row of the column: $most refused [dict get $reasons $most] of\
            [pausense::count [llength $pool] candidate]; [pausense::count [llength [dict get $state tried]] candidate]\
            in $stage_runs of [pausense::count $size::stage_budget {stage run}]"
    }

    # an accepted committed sizing gives way only to a candidate at least as good on every
    # stretch row that the column gives; the ranking leaves out the spacing, which only the
    # mismatch runs give
    set eligible $accepted
    if {$committed_at >= 0 && $committed_at in $accepted} {
        set base [dict get [lindex $judged $committed_at] figures]
        set eligible [lmap index $accepted {
            if {$index != $committed_at && ![accept::dominates $limits [dict get [lindex $judged $index] figures] $base]} {
                continue
            }
            set index
        }]
    }
    set ranked [lsort -command [list size::ranked $judged] $eligible]
    set finalists [lrange $ranked 0 [expr {$accept::mismatch_runs - 1}]]
    if {$committed_at in $eligible && $committed_at ni $finalists} {
        lset finalists end $committed_at
    }
    foreach index $finalists {
        set entry [lindex $judged $index]
        set candidate [dict get $entry candidate]
        set attempt [expr {[llength [dict get $state mismatch]] + 1}]
        set run [accept $spec $candidate [mismatch $root $spec $candidate [file join $folder mismatch$attempt]]]
        dict lappend state mismatch [dict create attempt $attempt candidate $candidate measured $run]
        puts stderr "mismatch run $attempt: column spacing [format %.2f [dict get $run spacing_low]]\
            and [format %.2f [dict get $run spacing_high]] sigma at the level ends, floor [format %.3f [dict get $run floor]],\
            [expr {[dict get $run core_seconds] eq "" ? "cost not measured" : "[format %.0f [dict get $run core_seconds]] core-seconds"}]"
        if {[dict get $run met]} {
            dict lappend entry met mc_spacing
        }
        dict set entry spacing [expr {min([dict get $run spacing_low], [dict get $run spacing_high])}]
        lset judged $index $entry
    }
    dict set state judged $judged
    dict set state eligible $eligible
    set chosen [lindex [lsort -command [list size::ranked $judged] $finalists] 0]
    dict set state chosen [dict get [lindex $judged $chosen] candidate]
    dict set state chosen_entry [lindex $judged $chosen]
}

# two judged candidates by index, in the order of accept::by_rows
proc size::ranked {judged a b} {
    accept::by_rows [lindex $judged $a] [lindex $judged $b]
}

# the rows of every candidate of a pool on its own schematic column, in the order of the pool:
# a dict with figures, or with failed naming a run that failed
proc size::column_rows {root spec pool folder} {
    set corners [strobe::corners [file join $root $accept::limits]]
    set points [accept::points $spec $corners]
    file delete -force $folder
    set jobs {}
    set folders {}
    set index 0
    foreach candidate $pool {
        set run [file join $folder candidate$index]
        file mkdir $run
        set cells [column_cells $root $candidate $run]
        set own [accept::jobs $root $spec $points $cells $run]
        lappend jobs {*}$own
        lappend folders [dict keys $own]
        incr index
    }
    set failed [catch {runs::run $jobs "ngspice, acceptance on the column"} message]
    if {$failed && $runs::failures eq ""} {
        error $message
    }
    set result {}
    set index 0
    foreach candidate $pool own $folders {
        set broken ""
        foreach run $own {
            if {$run in $runs::failures} {
                set broken $run
                break
            }
        }
        if {$broken ne ""} {
            lappend result [dict create failed "the run [pausense::relative $root $broken] failed, see its run.log"]
        } else {
            set figures [accept::figures $root $spec $points [file join $folder candidate$index]]
            set area [model::area $root [dict get $candidate sizing]]
            if {$area eq ""} {
                error "the layout cannot draw candidate $index"
            }
            dict set figures stage_area [list $area "the layout"]
            lappend result [dict create figures $figures]
        }
        incr index
    }
    return $result
}

# design/sizing.tcl as {path first_line text}; the replica and chain are in design/replica.tcl
proc size::sizing_file {root spec_path sizing} {
    set text "# widths and lengths in um, voltages in V\n\nset sizing \[dict create \\\n"
    foreach {name other} {mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l} {
        append text [format "    %s %-5g %s %-5g \\\n" $name [dict get $sizing $name] $other [dict get $sizing $other]]
    }
    append text [format "    v_read %g \\\n" [dict get $sizing v_read]]
    append text [format "    clear_w %g clear_l %g \\\n" [dict get $sizing clear_w] [dict get $sizing clear_l]]
    append text [format "    comp_w %g comp_l %g \\\n" [dict get $sizing comp_w] [dict get $sizing comp_l]]
    append text "    rows [dict get $sizing rows]\]\n"
    list [file join $root design sizing.tcl] \
        "# written by pausense size from [pausense::relative $root $spec_path]; do not edit" $text
}

# gain of one search as the adapt testbench takes it; points are {setting step power same_sign}
# with step and power in A and W. a point counts with one sign and the power within the budget,
# and the nominal point must count. returns {gain_pct best_setting}
proc size::adapt_gain {points nominal budget_uw} {
    set base ""
    set best ""
    foreach point $points {
        lassign $point setting step power same_sign
        set counted [expr {$same_sign && $power * 1e6 <= $budget_uw * (1 + 1e-9)}]
        if {abs($setting - $nominal) < 1e-9} {
            if {!$counted} {
                error "the nominal point at [format %g $setting] V does not count"
            }
            set base [expr {abs($step)}]
        }
        if {$counted && ($best eq "" || abs($step) > [lindex $best 1])} {
            set best [list $setting [expr {abs($step)}]]
        }
    }
    if {$base eq "" || $base == 0} {
        error "no step at the nominal setting of [format %g $nominal] V"
    }
    return [list [expr {100.0 * ([lindex $best 1] / $base - 1)}] [lindex $best 0]]
}

# one point of a search by the model, or a point that does not count where the stage does not solve
proc size::adapt_point {devices spec sizing corner temp vread vsb setting} {
    set context [model::context $devices $spec $sizing $corner $temp $vread]
    dict set context vsb $vsb
    if {[catch {lindex [model::levels $context [dict get $spec levels]] 1} figures]} {
        if {[string match "MN1 is off*" $figures] || [string match "node B collapses*" $figures]} {
            return [list $setting 0.0 0.0 0]
        }
        error $figures
    }
    return [list $setting [dict get $figures min_step] [dict get $figures power] [dict get $figures same_sign]]
}

# predicted trim and body gains at every corner and temperature, a dict of corner to temp to
# {trim_gain best_vread body_gain best_body}
proc size::gains {devices spec sizing vread} {
    variable trim_offsets
    variable body_biases
    set result [dict create]
    foreach point [sweep::points $spec] {
        lassign $point corner temp
        set trim {}
        foreach offset $trim_offsets {
            set setting [expr {$vread + $offset}]
            lappend trim [adapt_point $devices $spec $sizing $corner $temp $setting 0.0 $setting]
        }
        set body {}
        foreach bias $body_biases {
            lappend body [adapt_point $devices $spec $sizing $corner $temp $vread [expr {-$bias}] $bias]
        }
        dict set result $corner $temp [concat [adapt_gain $trim $vread [dict get $spec budget_uw]] \
            [adapt_gain $body 0.0 [dict get $spec budget_uw]]]
    }
    return $result
}

proc size::na {value} {
    return [format %.1f [expr {$value * 1e9}]]
}

proc size::device {sizing name} {
    return "[format %g [dict get $sizing ${name}_w]]/[format %g [dict get $sizing ${name}_l]]"
}

# doc/sizing.md as {path first_line text}
proc size::report_file {root spec spec_path result} {
    set chosen [dict get $result chosen]
    set tried [dict get $result tried]
    set corrections [dict get $result corrections]
    set sizing [dict get $chosen sizing]
    set complete [complete $sizing [dict get $chosen vread]]
    set text "\n# Sizing of the read stage\n\n"
    append text "This file is written by `bin/pausense size [pausense::relative $root $spec_path]` with the fitted model in model/params.tcl. "
    append text "Its run swept [pausense::count [dict get $result total] point] by the square law, simulated [pausense::count [llength $tried] candidate] in ngspice in [dict get $result stage_runs] of a fixed count of [pausense::count [dict get $result budget] {stage run}], judged [pausense::count [llength [dict get $result judged]] candidate] on the schematic column and made [pausense::count [llength [dict get $result mismatch]] {mismatch run}] of [pausense::count $size::mismatch_samples sample] of the column, both counted apart. "
    append text "A stage run is one stage simulated at one corner and temperature over every level.\n\n"

    append text "## Chosen sizing\n\n| device | W/L (um) |\n|---|---|\n"
    foreach {label name} {MP1 mp1 MN1 mn1 MN2 mn2 "clear device" clear "compensation device" comp} {
        append text "| $label | [device $complete $name] |\n"
    }
    append text "\nV_READ is [format %g [dict get $complete v_read]] V. "
    append text "Its objective in ngspice is [na [dict get $chosen simulated worst]] nA and its read power [format %.1f [dict get $chosen simulated power]] uW at the worst corner.\n\n"

    append text "## Method\n\n"
    append text "The sweep covers MP1 widths of [join $sweep::mp1_widths {, }] um at [format %g $sweep::mp1_length] um, MN1 widths of [join $sweep::mn1_widths {, }] um and lengths of [join $sweep::mn1_lengths {, }] um, MN2 widths of [join $sweep::mn2_widths {, }] um and lengths of [join $sweep::mn2_lengths {, }] um, and V_READ from $sweep::vread_low to $sweep::vread_high V in steps of $sweep::vread_step V. "
    append text "Every point that can be drawn within [format %g [dict get $spec area_um2]] um2 and whose first stage solves at every corner keeps its worst step, read power and MN1 and MN2 spares as numbers, and the constraints are applied to them afterwards. "
    append text "At every corner and temperature a point must keep the read power at the lowest level within [format %g [dict get $spec budget_uw]] uW, MN1 saturated with [format %g [expr {1000 * $sweep::mn1_margin}]] mV to spare, node B at the highest level [format %g [expr {1000 * $sweep::vt2_margin}]] mV above MN2's threshold, and MN2 linear with [format %g [expr {1000 * $sweep::mn2_margin}]] mV to spare. "
    append text "Points are ranked by the smallest step at the worst corner and temperature, taken over V_READ and V_READ plus and minus [format %g [dict get $spec trim]] V, and area breaks ties. "
    append text "The predicted spacing (the step at the typical corner over the larger of the predicted sigmas at the lowest and the highest level) must reach [format %.3f [spacing_floor $spec]], the target of [format %g [dict get $spec spacing]] plus two standard errors of a sigma over $size::mismatch_samples samples. "
    append text "A batch holds at most $size::candidates candidates, each of its own MN1 and MN2 geometry, and every candidate is simulated at every corner and temperature at V_READ and V_READ plus and minus the trim span, where MN1's saturation and MN2's linear region are judged from the kit model's own V_DSAT with the same margins. "
    append text "The corrections are fitted from the first batch, and every later batch is filtered and ranked with them. "
    append text "Batches go on while the best ngspice objective grows by more than [format %g [expr {100 * $size::improvement}]] % and the count allows, and the best is then refined at V_READ plus and minus [join [lmap move $size::vread_moves {format %g [expr {1000 * $move}]}] { and }] mV and one step of MN2's width, length or both either way. "
    append text "Every candidate that holds in ngspice is then judged on the schematic column of eight rows, on its own cells as the netlist generator writes them with the replica of design/replica.tcl, against every row of the specification that such a run gives (section Acceptance on the column). "
    append text "The corrections are fitted for the walk only, and the spacing ratios stay at one, because the mismatch runs come after the search.\n\n"

    append text "## Corrections\n\n"
    append text "The offsets are the kit's V_DSAT spare less the model's, the least over the candidates of the first batch. The power ratio is the greatest and the step ratio (at the typical corner) the least of the ratios of ngspice over the model, so that each keeps its constraint on the safe side.\n\n"
    append text "| correction | value |\n|---|---|\n"
    append text "| MN1 spare offset | [format %.1f [expr {1000 * [dict get $corrections mn1_offset]}]] mV |\n"
    append text "| MN2 spare offset | [format %.1f [expr {1000 * [dict get $corrections mn2_offset]}]] mV |\n"
    append text "| power ratio | [format %.3f [dict get $corrections power_ratio]] |\n"
    append text "| step ratio | [format %.3f [dict get $corrections step_ratio]] |\n"
    append text "\n"

    append text "## Batches and refinement\n\n"
    append text "| stage | candidates | points walked | refused by spacing | feasible points | best ngspice objective (nA) | stage runs so far |\n|---|---|---|---|---|---|---|\n"
    foreach batch [dict get $result batches] {
        set best [dict get $batch best]
        append text "| batch [dict get $batch number] | [dict get $batch size] | [dict get $batch walked] | [dict get $batch rejected] | [dict get $batch feasible] | [expr {$best eq "" ? "none" : [na $best]}] | [dict get $batch stage_runs] |\n"
    }
    foreach round [dict get $result refinements] {
        set best [dict get $round best]
        append text "| refinement [dict get $round number] | [dict get $round size] | | | | [expr {$best eq "" ? "none" : [na $best]}] | [dict get $round stage_runs] |\n"
    }
    append text "\nThe batches stopped because [dict get $result stopped].\n\n"

    append text "## Candidates\n\nSteps are the smallest of the level steps at the worst corner and temperature at V_READ, in nA, and the objectives the same taken over V_READ and V_READ plus and minus the trim span. Sigmas are the predicted read-current mismatch at the lowest and the highest level at the typical corner, before the sigma correction. Power is the largest over corners and temperatures, in uW. The spares are the least over corners, temperatures and levels, in mV.\n\n"
    append text "| stage | MP1 | MN1 | MN2 | V_READ (V) | model step | ngspice step | ratio | model objective | ngspice objective | sigma low (nA) | sigma high (nA) | model power | ngspice power | MN1 spare model/ngspice | MN2 spare model/ngspice | area (um2) | holds | kept |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach candidate $tried {
        set s [dict get $candidate sizing]
        set p [dict get $candidate predicted]
        set m [dict get $candidate simulated]
        set model_step [dict get $p worst]
        set simulated_step [dict get $m nominal]
        set ratio [expr {$simulated_step == 0 ? "" : [format %.2f [expr {$model_step / $simulated_step}]]}]
        append text "| [dict get $candidate label] | [device $s mp1] | [device $s mn1] | [device $s mn2] | [format %g [dict get $candidate vread]] "
        append text "| [na $model_step] | [na $simulated_step] | $ratio "
        append text "| [na [dict get $candidate objective]] | [na [dict get $m worst]] "
        append text "| [na [dict get $p sigma_low]] | [na [dict get $p sigma_high]] "
        append text "| [format %.1f [expr {1e6 * [dict get $p power]}]] | [format %.1f [dict get $m power]] "
        append text "| [format %.0f [expr {1000 * [dict get $p mn1_spare]}]]/[format %.0f [expr {1000 * [dict get $m mn1_spare]}]] "
        append text "| [format %.0f [expr {1000 * [dict get $p mn2_spare]}]]/[format %.0f [expr {1000 * [dict get $m mn2_spare]}]] "
        append text "| [format %.1f [dict get $candidate area]] "
        append text "| [expr {[dict get $m ok] ? "yes" : "no"}] | [expr {[same $candidate $chosen] ? "yes" : ""}] |\n"
    }

    append text [acceptance_section $root $spec $result]

    append text "\n## Chosen sizing by corner\n\n| corner | temperature (C) | model step (nA) | ngspice step (nA) | ratio | ngspice power (uW) | MN2 spare (mV) |\n|---|---|---|---|---|---|---|\n"
    dict for {corner temps} [dict get $chosen simulated rows] {
        dict for {temp figures} $temps {
            set model_step [dict get $chosen predicted rows $corner $temp min_step]
            set step [dict get $figures min_step]
            append text "| $corner | $temp | [na $model_step] | [na $step] | [format %.2f [expr {$model_step / $step}]] "
            append text "| [format %.1f [expr {1e6 * [dict get $figures power]}]] | [format %.0f [expr {1000 * [dict get $figures mn2_spare]}]] |\n"
        }
    }

    append text "\n## Trim and body gains\n\n"
    append text "The model's gains of the chosen sizing are taken as the adapt testbench takes them. V_READ is moved from 100 mV below to 100 mV above its value in steps of 10 mV with MN2's body at 0 V, and the body from -0.3 to +0.3 V in steps of 50 mV at V_READ. A point counts where all steps have one sign and the read power at the lowest level is within [format %g [dict get $spec budget_uw]] uW. The gain is the largest smallest step of the counted points over the smallest step at V_READ and 0 V of body bias, less one.\n\n"
    append text "| corner | temperature (C) | trim gain (%) | best V_READ (V) | body gain (%) | best body bias (V) |\n|---|---|---|---|---|---|\n"
    dict for {corner temps} [gains [devices $root] $spec $sizing [dict get $chosen vread]] {
        dict for {temp figures} $temps {
            lassign $figures trim_gain best_vread body_gain best_body
            append text "| $corner | [format %g $temp] | [format %.1f $trim_gain] | [format %.2f $best_vread] | [format %.1f $body_gain] | [format %+.2f $best_body] |\n"
        }
    }

    # the benchmark writes its own section, which a new sizing keeps
    set path [file join $root doc sizing.md]
    if {[file readable $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
        set start [string first "\n## Benchmark\n" $old]
        if {$start >= 0} {
            append text [string range $old $start end]
        }
    }
    list $path "<!-- written by pausense size from [pausense::relative $root $spec_path]; do not edit -->" $text
}

# the section of doc/sizing.md on the acceptance: the judged candidates and the mismatch runs
proc size::acceptance_section {root spec result} {
    set limits [dict get $result limits]
    set floors [dict get $result floors]
    set levels [dict get $spec levels]
    set low [format %g [expr {[lindex $levels 0] / 1000.0}]]
    set high [format %g [expr {[lindex $levels end] / 1000.0}]]
    set text "\n## Acceptance on the column\n\n"
    append text "Every candidate that holds in ngspice, and the sizing that design/sizing.tcl held before the run where pausense size wrote it from the same specification, is judged on the schematic column of eight rows before anything is written. "
    append text "At every corner and temperature the levels testbench gives the smallest step over the rows, the sign of the steps and the read power, and the strobe testbench reads row 7 at 20 kOhm, where the later of its settling to half a step and its strobe must come within the pattern testbench's read of [format %g [lindex [dict get $limits read_time] 1]] ns. "
    append text "The standby testbench runs at the highest temperature, and the adapt testbench gives the trim gain at the candidate's own V_READ and the body gain. The stage area is that of the layout code. "
    append text "A candidate is refused when it misses a binding row, the read power budget or the read time, or when a stretch row falls under its floor, the lower of its target and the figure of the committed sizing (the target alone where no sizing is committed). "
    append text "Where the committed sizing is accepted, it gives way only to a candidate whose trim gain, body gain and area are each at least as good as its own. "
    append text "Those candidates are ranked by the stretch rows whose targets they meet and then by their smallest step. "
    append text "The first [pausense::count $accept::mismatch_runs candidate] of that ranking, the last of them replaced by the committed sizing where it is not among them, get a mismatch run, whose spacing counts as one more stretch row (mc_spacing) where it reaches the target of [format %g [dict get $spec spacing]] plus two standard errors of a $size::mismatch_samples-sample sigma, [format %.3f [spacing_floor $spec]], at both level ends, and the better of them by the same ranking is chosen. "
    append text "The spacing is an objective and refuses no candidate.\n\n"

    append text "| row | limit | floor |\n|---|---|---|\n"
    foreach name [concat $accept::binding read_power read_time $accept::stretch] {
        lassign [dict get $limits $name] side limit
        set floor ""
        if {[dict exists $floors $name]} {
            set floor "$side [format %.4g [lindex [dict get $floors $name] 1]]"
        }
        append text "| $name | $side [format %g $limit] | $floor |\n"
    }

    append text "\nSteps and standby are in nA, power in uW, read times in ns, gains in % and areas in um2. Each figure is the worst over the corners and temperatures.\n\n"
    append text "| candidate | MP1 | MN1 | MN2 | V_READ (V) | smallest step | one sign | read power | standby | read time | trim gain | body gain | area | stretch rows met | spacing | verdict |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set chosen [dict get $result chosen]
    set index -1
    foreach entry [dict get $result judged] {
        incr index
        set candidate [dict get $entry candidate]
        set s [dict get $candidate sizing]
        set label [dict get $candidate label]
        if {[dict get $entry committed]} {
            append label ", committed"
        }
        append text "| $label | [device $s mp1] | [device $s mn1] | [device $s mn2] | [format %g [dict get $candidate vread]] "
        if {[dict exists $entry figures]} {
            set figures [dict get $entry figures]
            foreach {name format} {min_step %.1f step_sign %d read_power %.2f standby_current %.3f read_time %.2f
                    trim_gain %.2f body_gain %.2f stage_area %.1f} {
                append text "| [format $format [lindex [dict get $figures $name] 0]] "
            }
        } else {
            append text "| | | | | | | | "
        }
        set spacing ""
        if {[dict exists $entry spacing]} {
            set spacing [format %.3f [dict get $entry spacing]]
        }
        set verdict "accepted"
        if {[dict exists $result eligible] && $index ni [dict get $result eligible]} {
            set verdict "accepted, not as good as the committed sizing on every stretch row"
        }
        if {[dict get $entry refused] ne ""} {
            set verdict "refused: [join [dict get $entry refused] {; }]"
        } elseif {[same $candidate $chosen]} {
            set verdict "chosen"
        }
        append text "| [join [dict get $entry met] {, }] | $spacing | $verdict |\n"
    }

    append text "\n### Mismatch runs\n\n"
    append text "Each run holds $size::mismatch_samples samples of the column of eight rows at the typical corner and [format %g [reference_temp $spec]] C, on the candidate's cells. "
    append text "A sample is one ngspice run of the levels testbench with the kit's mismatch sections and a seed of its own, from $size::mismatch_seed up. "
    append text "Its figures are those of benches/levels.tcl, the smallest of the level steps over the eight rows and row 0's read current at $low and $high kOhm. "
    append text "The spacing at each end is the mean smallest step over the sigma of row 0's current there, the figure of the stretch rows mc_spacing_sigmas and mc_spacing_sigmas_20k, against the floor of [format %.3f [spacing_floor $spec]]. "
    append text "The spacing ratio is the column's spacing over the spacing predicted from the stage's ngspice step and the Pelgrom sigma. "
    append text "The worst row holds the smallest step in the most samples. pausense size prints the cost of each run, the user and system time of its ngspice processes, and leaves it out of this file, so that a rerun writes the same text.\n\n"
    append text "| run | MP1 | MN1 | MN2 | V_READ (V) | mean smallest step (nA) | worst row (samples) | sigma at $low kOhm predicted/measured (nA) | sigma at $high kOhm predicted/measured (nA) | spacing at $low kOhm | spacing at $high kOhm | spacing ratio at $low/$high kOhm | met |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach run [dict get $result mismatch] {
        set candidate [dict get $run candidate]
        set s [dict get $candidate sizing]
        set p [dict get $candidate predicted]
        set measured [dict get $run measured]
        set worst [dict get $measured worst_row]
        append text "| [dict get $run attempt] | [device $s mp1] | [device $s mn1] | [device $s mn2] | [format %g [dict get $candidate vread]] "
        append text "| [na [dict get $measured mean]] | $worst ([dict get $measured rows $worst] of [dict get $measured samples]) "
        append text "| [na [dict get $p sigma_low]]/[na [dict get $measured sigma_low]] "
        append text "| [na [dict get $p sigma_high]]/[na [dict get $measured sigma_high]] "
        append text "| [format %.3f [dict get $measured spacing_low]] | [format %.3f [dict get $measured spacing_high]] "
        append text "| [format %.3f [dict get $measured spacing_ratio_low]]/[format %.3f [dict get $measured spacing_ratio_high]] "
        append text "| [expr {[dict get $measured met] ? "yes" : "no"}] |\n"
    }
    set entry [dict get $result chosen_entry]
    if {"mc_spacing" ni [dict get $entry met]} {
        append text "\nNo candidate of the mismatch runs reached the spacing target of [format %g [dict get $spec spacing]] (its floor of [format %.3f [spacing_floor $spec]]) at both level ends. The chosen sizing reached [format %.3f [dict get $entry spacing]] at the worse end.\n"
    }
    return $text
}
