# pausense size: square-law sweep, then the best candidates in ngspice

namespace eval size {
    variable candidates 5

    # stages simulated at one corner and temperature over every level, counted
    variable stage_runs 0

    # compensation device at MN1's length and this fraction of its width
    variable comp_ratio 0.38
    variable clear_w 1.0
    variable clear_l 0.45
}

# the sweep in slices, one tclsh a core
proc size::sweep {root spec_path folder} {
    set slices [runs::cores]
    file delete -force $folder
    file mkdir $folder
    set script [file join $root lib pausense sweep.tcl]
    set pending {}
    for {set slice 0} {$slice < $slices} {incr slice} {
        set out [file join $folder slice$slice.txt]
        set channel [open "|[list [info nameofexecutable] $script $root $spec_path $slice $slices $out] 2>@1" r]
        lappend pending $channel $out
    }
    set results {}
    set done 0
    foreach {channel out} $pending {
        set message [read $channel]
        if {[catch {close $channel}] || ![file readable $out]} {
            error "sweep slice failed: [string trim $message]"
        }
        set data [open $out]
        while {[gets $data line] >= 0} {
            lappend results $line
        }
        close $data
        incr done
        puts -nonewline stderr "\rsweep: $done of $slices slices done"
    }
    puts stderr ""
    return $results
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
    }
    set corner [reference_corner $spec]
    set temp [reference_temp $spec]
    set context [model::context $devices $spec $sizing $corner $temp $vread]
    set sigma_low [sigma $devices $context [lindex $levels 0]]
    set sigma_high [sigma $devices $context [lindex $levels end]]
    set mean [dict get $rows $corner [format %g $temp] min_step]
    return [dict create worst $worst power $power rows $rows mean_step $mean \
        sigma_low $sigma_low sigma_high $sigma_high \
        spacing [expr {$mean / max($sigma_low, $sigma_high)}]]
}

# predicted spacing at the typical corner alone, ahead of the full prediction
proc size::spacing {devices spec sizing vread} {
    set levels [dict get $spec levels]
    set context [model::context $devices $spec $sizing [reference_corner $spec] \
        [reference_temp $spec] $vread]
    set mean [dict get [lindex [model::levels $context $levels] 1] min_step]
    set sigma [expr {max([sigma $devices $context [lindex $levels 0]], [sigma $devices $context [lindex $levels end]])}]
    return [expr {$mean / $sigma}]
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
    dict with result {}
    write_sizing $root $spec_path [complete [dict get $chosen sizing] [dict get $chosen vread]]
    write_report $root $spec $spec_path $tried $chosen $feasible $walked
}

# sweep, mismatch constraint and ngspice check; returns the chosen candidate, every
# candidate simulated, and the counts of feasible and predicted points
proc size::search {root devices spec spec_path folder} {
    variable candidates
    variable stage_runs
    set stage_runs 0
    file mkdir $folder

    # square-law sweep, ranked by the worst step at V_READ
    set ranked {}
    foreach line [sweep $root $spec_path [file join $folder sweep]] {
        lassign $line sizing vread worst power
        set area [model::area $root $sizing]
        if {$area eq "" || $area > [dict get $spec area_um2]} {
            continue
        }
        lappend ranked [list $worst $area $sizing $vread]
    }
    set ranked [lsort -real -decreasing -index 0 [lsort -real -increasing -index 1 $ranked]]
    puts stderr "sweep: [llength $ranked] points meet every constraint but mismatch"

    # the objective is never above the worst step at V_READ, so the walk down the
    # ranking stops once that falls below the objective of the last one kept
    set chosen ""
    set tried {}
    set position 0
    set walked 0
    for {set batch 0} {$batch < 4 && $chosen eq ""} {incr batch} {
        set shortlist {}
        while {$position < [llength $ranked]} {
            lassign [lindex $ranked $position] worst area sizing vread
            if {[llength $shortlist] == $candidates \
                    && $worst <= [dict get [lindex $shortlist end] objective]} {
                break
            }
            incr position
            incr walked
            if {[spacing $devices $spec $sizing $vread] < [dict get $spec spacing]} {
                continue
            }
            set predicted [predict $devices $spec $sizing $vread]
            set objective [objective $devices $spec $sizing $vread $worst]
            lappend shortlist [dict create sizing $sizing vread $vread objective $objective area $area \
                predicted $predicted]
            set shortlist [lrange [lsort -decreasing -command size::by_objective $shortlist] 0 [expr {$candidates - 1}]]
        }
        if {$shortlist eq ""} {
            break
        }
        set simulated [simulate $root $spec $shortlist [file join $folder batch$batch]]
        set index 0
        set best ""
        foreach candidate $shortlist {
            dict set candidate simulated [judge $spec [dict get $simulated $index]]
            lappend tried $candidate
            incr index
            if {[dict get $candidate simulated ok] && ($best eq "" \
                    || [dict get $candidate simulated worst] > [dict get $best simulated worst])} {
                set best $candidate
            }
        }
        set chosen $best
    }
    if {$chosen eq ""} {
        error "no candidate held in ngspice after [llength $tried] were simulated"
    }
    return [dict create chosen $chosen tried $tried feasible [llength $ranked] walked $walked \
        stage_runs $stage_runs]
}

# larger objective first, then the smaller area
proc size::by_objective {a b} {
    set difference [expr {[dict get $a objective] - [dict get $b objective]}]
    if {$difference != 0} {
        return [expr {$difference > 0 ? 1 : -1}]
    }
    return [expr {[dict get $a area] < [dict get $b area] ? 1 : ([dict get $a area] > [dict get $b area] ? -1 : 0)}]
}

proc size::write_sizing {root spec_path sizing {writer "pausense size"}} {
    set text "# widths and lengths in um, voltages in V\n\nset sizing \[dict create \\\n"
    foreach {name other} {mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l} {
        append text [format "    %s %-5g %s %-5g \\\n" $name [dict get $sizing $name] $other [dict get $sizing $other]]
    }
    append text [format "    v_read %g \\\n" [dict get $sizing v_read]]
    append text [format "    clear_w %g clear_l %g \\\n" [dict get $sizing clear_w] [dict get $sizing clear_l]]
    append text [format "    comp_w %g comp_l %g \\\n" [dict get $sizing comp_w] [dict get $sizing comp_l]]
    append text "    rows [dict get $sizing rows] \\\n"

    # the replica and chain of pausense strobe, kept from the sizing in place if it has them
    set replica $netlist::replica
    set path [file join $root design sizing.tcl]
    if {[file readable $path]} {
        set replica [dict filter [netlist::read_sizing $path] script {key value} {dict exists $replica $key}]
    }
    set replica [dict merge $replica [dict filter $sizing script {key value} {dict exists $replica $key}]]
    foreach {group} {{rppd_w rppd_l} {rep_loads rep_load_w rep_load_l} {det_w det_l} {logic_n_w logic_p_w logic_l}} {
        set line "   "
        foreach name $group {
            append line " $name [format %g [dict get $replica $name]]"
        }
        append text "$line \\\n"
    }
    append text "    chain_stages [dict get $replica chain_stages]\]\n"
    pausense::write_file $path \
        "# written by $writer from [pausense::relative $root $spec_path]; do not edit" $text
}

proc size::na {value} {
    return [format %.1f [expr {$value * 1e9}]]
}

proc size::device {sizing name} {
    return "[format %g [dict get $sizing ${name}_w]]/[format %g [dict get $sizing ${name}_l]]"
}

proc size::write_report {root spec spec_path tried chosen feasible walked} {
    set sizing [dict get $chosen sizing]
    set complete [complete $sizing [dict get $chosen vread]]
    set text "\n# Sizing of the read stage\n\n"
    append text "This file is written by `pausense size` from [pausense::relative $root $spec_path] with the fitted model in model/params.tcl. "
    append text "The run of [clock format [clock seconds] -format %Y-%m-%d -gmt 1] found $feasible points of the square-law sweep that meet every constraint but mismatch, predicted the mismatch and the objective of the $walked best of them, simulated [llength $tried] candidates in ngspice and kept the one with the largest simulated worst step.\n\n"

    append text "## Chosen sizing\n\n| device | W/L (um) |\n|---|---|\n"
    foreach {label name} {MP1 mp1 MN1 mn1 MN2 mn2 "clear device" clear "compensation device" comp} {
        append text "| $label | [device $complete $name] |\n"
    }
    append text "\nV_READ is [format %g [dict get $complete v_read]] V.\n\n"

    append text "## Method\n\n"
    append text "The sweep covers MP1 widths of [join $sweep::mp1_widths {, }] um at [format %g $sweep::mp1_length] um, MN1 widths of [join $sweep::mn1_widths {, }] um and lengths of [join $sweep::mn1_lengths {, }] um, MN2 widths of [join $sweep::mn2_widths {, }] um and lengths of [join $sweep::mn2_lengths {, }] um, and V_READ from $sweep::vread_low to $sweep::vread_high V in steps of $sweep::vread_step V. "
    append text "At every corner and temperature of the specification a point must keep the read power at the lowest level within [format %g [dict get $spec budget_uw]] uW, MN1 saturated with [format %g [expr {1000 * $sweep::mn1_margin}]] mV to spare, node B at the highest level [format %g [expr {1000 * $sweep::vt2_margin}]] mV above MN2's threshold, and MN2 linear with [format %g [expr {1000 * $sweep::mn2_margin}]] mV to spare. "
    append text "The stage must be drawable and its bounding box at most [format %g [dict get $spec area_um2]] um2. "
    append text "Points are ranked by the smallest step at the worst corner and temperature, taken over V_READ and V_READ plus and minus [format %g [dict get $spec trim]] V, and area breaks ties. "
    append text "The predicted read-current mismatch at the typical corner must leave the smallest step at least [format %g [dict get $spec spacing]] sigma at the lowest and the highest level. "
    append text "Candidates are simulated five at a time on the schematic at every corner and temperature, where MN1's saturation and MN2's linear region are judged from the kit model's own V_DSAT with the same margins.\n\n"

    append text "## Candidates\n\nSteps are the smallest of the level steps at the worst corner and temperature at V_READ, in nA, and the objectives the same taken over V_READ and V_READ plus and minus the trim span. Sigmas are the predicted read-current mismatch at the lowest and the highest level at the typical corner. Power is the largest over corners and temperatures, in uW. MN2's spare V_DS is the least over corners, temperatures and levels in the ngspice runs. The candidate kept has the largest ngspice objective of those that hold.\n\n"
    append text "| MP1 | MN1 | MN2 | V_READ (V) | model step | ngspice step | ratio | model objective | ngspice objective | sigma low (nA) | sigma high (nA) | spacing (sigma) | model power | ngspice power | MN2 spare (mV) | area (um2) | holds | kept |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach candidate $tried {
        set s [dict get $candidate sizing]
        set p [dict get $candidate predicted]
        set m [dict get $candidate simulated]
        set model_step [dict get $p worst]
        set simulated_step [dict get $m nominal]
        append text "| [device $s mp1] | [device $s mn1] | [device $s mn2] | [format %g [dict get $candidate vread]] "
        append text "| [na $model_step] | [na $simulated_step] | [format %.2f [expr {$model_step / $simulated_step}]] "
        append text "| [na [dict get $candidate objective]] | [na [dict get $m worst]] "
        append text "| [na [dict get $p sigma_low]] | [na [dict get $p sigma_high]] | [format %.2f [dict get $p spacing]] "
        append text "| [format %.1f [expr {1e6 * [dict get $p power]}]] | [format %.1f [dict get $m power]] "
        append text "| [format %.0f [expr {1000 * [dict get $m mn2_spare]}]] | [format %.1f [dict get $candidate area]] "
        append text "| [expr {[dict get $m ok] ? "yes" : "no"}] | [expr {$candidate eq $chosen ? "yes" : ""}] |\n"
    }

    append text "\n## Chosen sizing by corner\n\n| corner | temperature (C) | model step (nA) | ngspice step (nA) | ratio | ngspice power (uW) | MN2 spare (mV) |\n|---|---|---|---|---|---|---|\n"
    dict for {corner temps} [dict get $chosen simulated rows] {
        dict for {temp figures} $temps {
            set model_step [dict get $chosen predicted rows $corner $temp min_step]
            set step [dict get $figures min_step]
            append text "| $corner | $temp | [na $model_step] | [na $step] | [format %.2f [expr {$model_step / $step}]] "
            append text "| [format %.1f [expr {1e6 * [dict get $figures power]}]] | [format %.0f [expr {1000 * [dict get $figures mn2_spare]}]] |\n"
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
    pausense::write_file $path \
        "<!-- written by pausense size from [pausense::relative $root $spec_path]; do not edit -->" $text
}
