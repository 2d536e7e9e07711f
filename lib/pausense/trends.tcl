# pausense trends: the document's two sizing sweeps by equations and in ngspice

namespace eval trends {
    variable mp1_widths {0.5 1 2 4}
    variable mn1_widths {1 2 4}
    variable mn2_widths {0.5 1 2 4}
    variable mn2_lengths {0.5 1 2 4}
    variable mn2_squares {0.5 1 2 4}
    variable length 0.5

    # V_READ in mV, first, last and step
    variable vread_mv {600 750 10}

    # sizings are {MP1 MN1 MN2}, each W/L in um
    variable final {1/0.5 4/0.5 0.5/0.5}
    variable base {0.5/0.5 1/0.5 0.5/0.5}
    variable best {1/0.5 4/0.5 4/4}
    variable rivals {{1/0.5 4/0.5 4/0.5} {1/0.5 4/0.5 0.5/4}}

    variable methods {equations ngspice}
    variable terminations {termination clamp}
}

proc trends::vreads {} {
    variable vread_mv
    lassign $vread_mv first last step
    set result {}
    for {set mv $first} {$mv <= $last} {incr mv $step} {
        lappend result [format %.2f [expr {$mv / 1000.0}]]
    }
    return $result
}

proc trends::first_sweep {} {
    variable mp1_widths
    variable mn1_widths
    variable length
    set result {}
    foreach mp1 $mp1_widths {
        foreach mn1 $mn1_widths {
            lappend result [list $mp1/$length $mn1/$length $length/$length]
        }
    }
    return $result
}

# MN2 by width, by length and by both, behind the document's final first stage
proc trends::second_sweep {} {
    variable mn2_widths
    variable mn2_lengths
    variable mn2_squares
    variable length
    variable final
    lassign $final mp1 mn1
    set result {}
    foreach w $mn2_widths {
        lappend result [list $mp1 $mn1 $w/$length]
    }
    foreach l $mn2_lengths {
        if {$l != $length} {
            lappend result [list $mp1 $mn1 $length/$l]
        }
    }
    foreach side $mn2_squares {
        if {$side != $length} {
            lappend result [list $mp1 $mn1 $side/$side]
        }
    }
    return $result
}

proc trends::sizings {} {
    set result [first_sweep]
    foreach name [second_sweep] {
        if {$name ni $result} {
            lappend result $name
        }
    }
    return $result
}

proc trends::sizing {name} {
    set result [dict create]
    foreach device {mp1 mn1 mn2} size $name {
        lassign [split $size /] w l
        dict set result ${device}_w $w
        dict set result ${device}_l $l
    }
    return $result
}

proc trends::label {name} {
    lassign $name mp1 mn1 mn2
    return "MP1 $mp1, MN1 $mn1, MN2 $mn2"
}

proc trends::na {value} {
    format %.1f [expr {$value * 1e9}]
}

# table cells

# a cell is {step same_sign} from the figures, or off where the equations find MN1 off
proc trends::cell {table vread name} {
    if {[catch {dict size $table}]} {
        error "the step table is not a dict"
    }
    if {![dict exists $table $vread]} {
        error "the step table has no V_READ of $vread V"
    }
    if {![dict exists $table $vread $name]} {
        error "the step table has no [label $name] at $vread V"
    }
    set cell [dict get $table $vread $name]
    if {$cell eq "off"} {
        return $cell
    }
    if {[catch {llength $cell} count] || $count != 2} {
        error "the step table holds '$cell' for [label $name] at $vread V, not a step and a sign flag"
    }
    lassign $cell step sign
    if {![string is double -strict $step] || [string match -nocase *nan* $step] \
            || [string match -nocase *inf* $step] || $sign ni {0 1}} {
        error "the step table holds '$cell' for [label $name] at $vread V, not a step and a sign flag"
    }
    return $cell
}

# usable step of a cell, or the reason that it has none
proc trends::usable {cell name} {
    if {$cell eq "off"} {
        return [list 0 "[label $name] has no step, MN1 is off"]
    }
    if {![lindex $cell 1]} {
        return [list 0 "the steps of [label $name] are not all of one sign"]
    }
    return [list 1 [lindex $cell 0]]
}

# judgement

# holds where the favoured sizing's step is larger than every other's; an equal step does not hold
proc trends::compare {table vread favoured others} {
    set cells {}
    foreach name [list $favoured {*}$others] {
        lappend cells [cell $table $vread $name]
    }
    set steps {}
    foreach name [list $favoured {*}$others] cell $cells {
        lassign [usable $cell $name] ok value
        if {!$ok} {
            return [dict create holds 0 why $value steps {}]
        }
        lappend steps $value
    }
    set holds 1
    set against {}
    foreach other [lrange $steps 1 end] {
        if {!([lindex $steps 0] > $other)} {
            set holds 0
        }
        lappend against [na $other]
    }
    return [dict create holds $holds why "[na [lindex $steps 0]] nA against [join $against { and }] nA" \
        steps $steps]
}

proc trends::first_stage {table vread} {
    variable final
    variable base
    compare $table $vread $final [list $base]
}

proc trends::second_stage {table vread} {
    variable best
    variable rivals
    compare $table $vread $best $rivals
}

# V_READ of the final first stage's largest step among those of one sign; the lower V_READ on a tie
proc trends::choose {table vreads} {
    variable final
    set chosen ""
    set largest ""
    foreach vread [lsort -real $vreads] {
        lassign [usable [cell $table $vread $final] $final] ok step
        if {$ok && ($largest eq "" || $step > $largest)} {
            set chosen $vread
            set largest $step
        }
    }
    if {$chosen eq ""} {
        error "[label $final] has no step of one sign at any V_READ"
    }
    return $chosen
}

# the step rises with MN1's width at every MP1 width of the first sweep
proc trends::growth {table vread} {
    variable mp1_widths
    variable mn1_widths
    variable length
    set cells [dict create]
    foreach mp1 $mp1_widths {
        foreach mn1 $mn1_widths {
            set name [list $mp1/$length $mn1/$length $length/$length]
            dict set cells $name [cell $table $vread $name]
        }
    }
    foreach mp1 $mp1_widths {
        set previous ""
        foreach mn1 $mn1_widths {
            set name [list $mp1/$length $mn1/$length $length/$length]
            lassign [usable [dict get $cells $name] $name] ok step
            if {!$ok} {
                return [dict create grows 0 why $step]
            }
            if {$previous ne "" && !($step > [lindex $previous 1])} {
                return [dict create grows 0 why "at MP1 $mp1/$length, MN1 [lindex $previous 0]/$length gives\
                    [na [lindex $previous 1]] nA and $mn1/$length gives [na $step] nA"]
            }
            set previous [list $mn1 $step]
        }
    }
    return [dict create grows 1 why ""]
}

# every verdict at every V_READ, the chosen V_READ and the verdicts there
proc trends::judge {table vreads} {
    set rows [dict create]
    foreach vread $vreads {
        dict set rows $vread [dict create first_stage [first_stage $table $vread] \
            second_stage [second_stage $table $vread] growth [growth $table $vread]]
    }
    set chosen [choose $table $vreads]
    return [dict create rows $rows chosen $chosen at [dict get $rows $chosen]]
}

# tables by equations

proc trends::model_cell {devices spec name corner temp vread clamp} {
    set context [model::context $devices $spec [sizing $name] $corner $temp $vread]
    dict set context clamp $clamp
    if {[catch {model::levels $context [dict get $spec levels]} result]} {
        if {[string match "MN1 is off at V_READ*" $result]} {
            return off
        }
        error "equations at [label $name], V_READ $vread V: $result"
    }
    set figures [lindex $result 1]
    return [list [dict get $figures min_step] [dict get $figures same_sign]]
}

proc trends::equations {devices spec corner temp clamp} {
    set table [dict create]
    foreach vread [vreads] {
        foreach name [sizings] {
            dict set table $vread $name [model_cell $devices $spec $name $corner $temp $vread $clamp]
        }
    }
    return $table
}

# tables from ngspice

# one deck a V_READ, every sizing with the termination and with the clamp
proc trends::plan {spec corner temp folder} {
    set where [spec::corner $spec $corner]
    set plan {}
    foreach vread [vreads] {
        set stages {}
        set names {}
        foreach clamp {0 1} {
            foreach name [sizings] {
                lappend stages [dict merge [sizing $name] [dict create vread $vread clamp $clamp]]
                lappend names [list $name $clamp]
            }
        }
        set deck [sim::deck $stages [dict get $where process] [dict get $where vdd] $temp \
            [dict get $spec vbl] [dict get $spec rbl] [dict get $spec levels]]
        lappend plan [dict create vread $vread folder [file join $folder vread_$vread] deck $deck \
            names $names vdd [dict get $where vdd]]
    }
    return $plan
}

# tables of the finished runs, {termination clamp}
proc trends::collect {plan levels} {
    set tables [dict create termination {} clamp {}]
    foreach run $plan {
        set names [dict get $run names]
        set stages [sim::read [dict get $run folder] [llength $names] $levels]
        foreach entry $names results $stages {
            lassign $entry name clamp
            set figures [sim::figures $results [dict get $run vdd]]
            set cell [list [dict get $figures min_step] [dict get $figures same_sign]]
            dict set tables [expr {$clamp ? "clamp" : "termination"}] [dict get $run vread] $name $cell
        }
    }
    return $tables
}

proc trends::simulate {spec corner temp folder} {
    set plan [plan $spec $corner $temp $folder]
    set jobs {}
    foreach run $plan {
        lappend jobs [dict get $run folder] [dict get $run deck]
    }
    runs::run $jobs "ngspice, trends"
    return [collect $plan [dict get $spec levels]]
}

# the command

proc trends::main {root spec spec_path} {
    variable terminations
    set devices [size::devices $root]
    set corner [size::reference_corner $spec]
    set temp [size::reference_temp $spec]
    set folder [file join $root build pausense trends]

    set version [ngspice_version]
    set tables [dict create]
    foreach termination $terminations clamp {0 1} {
        dict set tables equations $termination [equations $devices $spec $corner $temp $clamp]
    }
    dict for {termination table} [simulate $spec $corner $temp $folder] {
        dict set tables ngspice $termination $table
    }

    puts -nonewline [publish $root $spec $spec_path $corner $temp $version $tables \
        [file join $root doc trends.md]]
}

# judges the tables, writes the report to path and returns the summary
proc trends::publish {root spec spec_path corner temp version tables path} {
    variable methods
    variable terminations
    set vreads [vreads]
    set verdicts [dict create]
    foreach method $methods {
        foreach termination $terminations {
            dict set verdicts $method $termination [judge [dict get $tables $method $termination] $vreads]
        }
    }
    set document [report $root $spec $spec_path $corner $temp $version $tables $verdicts]

    set where [spec::corner $spec $corner]
    set summary "trends at $corner ([dict get $where process], [format %g [dict get $where vdd]] V), [format %g $temp] C,\
        [llength [sizings]] sizings at [llength $vreads] V_READ points from [lindex $vreads 0] to [lindex $vreads end] V\n"
    foreach trend {first_stage second_stage} {
        foreach method $methods {
            foreach termination $terminations {
                set judged [dict get $verdicts $method $termination]
                set verdict [dict get $judged at $trend]
                set word [expr {[dict get $verdict holds] ? "holds" : "does not hold"}]
                append summary "trend $trend $method $termination: $word at [dict get $judged chosen] V ([dict get $verdict why])\n"
            }
        }
    }
    foreach method $methods {
        foreach termination $terminations {
            set judged [dict get $verdicts $method $termination]
            set growth [dict get $judged at growth]
            set grown 0
            dict for {vread row} [dict get $judged rows] {
                incr grown [dict get $row growth grows]
            }
            set answer [expr {[dict get $growth grows] ? "yes" : "no, [dict get $growth why]"}]
            append summary "MN1 growth $method $termination: $answer at [dict get $judged chosen] V,\
                holds at $grown of [llength $vreads] V_READ points\n"
        }
    }

    pausense::write_file $path \
        "<!-- written by pausense trends from [pausense::relative $root $spec_path]; do not edit -->" $document
    append summary "wrote [pausense::relative $root $path]\n"
    return $summary
}

# the report

proc trends::step_text {cell} {
    if {$cell eq "off"} {
        return "no step"
    }
    lassign $cell step sign
    if {!$sign} {
        return "[na $step] (not one sign)"
    }
    return [na $step]
}

proc trends::verdict_text {verdict yes no} {
    return "[expr {[dict get $verdict holds] ? $yes : $no}] ([dict get $verdict why])"
}

proc trends::growth_text {growth} {
    if {[dict get $growth grows]} {
        return yes
    }
    return "no ([dict get $growth why])"
}

proc trends::step_table {table names headers} {
    set text "| V_READ (V) | [join $headers { | }] |\n|---[string repeat {|---} [llength $headers]]|\n"
    foreach vread [vreads] {
        set row [list $vread]
        foreach name $names {
            lappend row [step_text [cell $table $vread $name]]
        }
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc trends::ngspice_version {} {
    if {[catch {exec ngspice -v} output] && ![regexp {ngspice-\S+} $output]} {
        error "ngspice -v failed: $output"
    }
    if {![regexp {ngspice-(\S+)} $output -> version]} {
        error "ngspice -v printed no version"
    }
    return $version
}

proc trends::report {root spec spec_path corner temp version tables verdicts} {
    variable methods
    variable terminations
    variable final
    set where [spec::corner $spec $corner]
    set vreads [vreads]
    set vbl [format %g [dict get $spec vbl]]
    set rbl [format %g [expr {[dict get $spec rbl] / 1000.0}]]
    set steps [expr {[llength [dict get $spec levels]] - 1}]
    set first_kohm [format %g [expr {[lindex [dict get $spec levels] 0] / 1000.0}]]
    set last_kohm [format %g [expr {[lindex [dict get $spec levels] end] / 1000.0}]]
    set method_names {equations Equations ngspice ngspice}
    set bitlines [dict create termination "termination ($vbl V, $rbl kOhm)" clamp "ideal clamp"]
    set headings {termination "the specification's termination" clamp "the ideal clamp"}

    set text "\n# Sizing trends of the read stage\n\n"
    append text "The trend study repeats the two sizing sweeps of \"Enhanced Read Resolution in Reconfigurable Memristive Synapses for Spiking Neural Networks\" (section \"READ current resolution enhancement with proper device scaling\") on the read stage built from sg13_hv_pmos and sg13_hv_nmos. "
    append text "In the document's 65 nm process, MP1 at 1 um with MN1 at 4 um, both at 0.5 um length, gave a resolution of about 81 nA against 19 nA at the smallest first stage. "
    append text "Behind that first stage a wider MN2 alone or a longer MN2 alone lowered the resolution, and MN2 at 4/4 um raised it to about 98 nA. "
    append text "The document's final sizing is MP1 1/0.5 um, MN1 4/0.5 um and MN2 4/4 um.\n\n"

    append text "## Method\n\n"
    append text "Every sizing is evaluated at the $corner corner ([dict get $where process], [format %g [dict get $where vdd]] V) and [format %g $temp] C, at V_READ from [lindex $vreads 0] to [lindex $vreads end] V in 10 mV steps, over the levels of $first_kohm to $last_kohm kOhm. "
    append text "Each point is computed by the square-law equations with the fitted parameters of model/params.tcl and in ngspice on one schematic read stage with ideal level resistors. "
    append text "Both are run with the specification's termination ($vbl V behind $rbl kOhm) and with an ideal clamp, which holds the bitline at $vbl V without the resistor. "
    append text "The smallest step is the signed smallest of the [pausense::count $steps step] between neighbouring levels, positive where the read current falls as the resistance rises. "
    append text "The equations give no step where V_READ is at or below MN1's fitted threshold.\n\n"
    append text "| sweep | MP1 W/L (um) | MN1 W/L (um) | MN2 W/L (um) |\n|---|---|---|---|\n"
    append text "| first stage | 0.5/0.5, 1/0.5, 2/0.5, 4/0.5 | 1/0.5, 2/0.5, 4/0.5 | 0.5/0.5 |\n"
    append text "| second stage, width | 1/0.5 | 4/0.5 | 0.5/0.5, 1/0.5, 2/0.5, 4/0.5 |\n"
    append text "| second stage, length | 1/0.5 | 4/0.5 | 0.5/0.5, 0.5/1, 0.5/2, 0.5/4 |\n"
    append text "| second stage, both | 1/0.5 | 4/0.5 | 0.5/0.5, 1/1, 2/2, 4/4 |\n\n"

    append text "## Rule\n\n"
    append text "The first trend holds at a V_READ where MP1 1/0.5 with MN1 4/0.5 gives a larger smallest step than MP1 0.5/0.5 with MN1 1/0.5, both with MN2 0.5/0.5. "
    append text "The second trend holds where MN2 4/4 gives a larger smallest step than both MN2 4/0.5 and MN2 0.5/4, with the first stage at MP1 1/0.5 and MN1 4/0.5. "
    append text "A trend does not hold where one of its sizings has no step or steps that are not all of one sign, and an equal step does not count as larger. "
    append text "A trend is reproduced where it holds at the chosen V_READ, which gives the final first stage ([label $final]) its largest smallest step among the V_READ values where its steps have one sign. "
    append text "The choice is made separately for each method and termination, and of two equal steps the lower V_READ is chosen. "
    append text "The MN1 growth check is reported beside the trends. It asks whether the step rises with every increase of MN1's width at every MP1 width of the first sweep.\n\n"

    append text "## Verdicts at the chosen V_READ\n\n"
    append text "| method | bitline | V_READ (V) | final first stage (nA) | first trend | second trend | MN1 growth |\n|---|---|---|---|---|---|---|\n"
    foreach method $methods {
        foreach termination $terminations {
            set judged [dict get $verdicts $method $termination]
            set chosen [dict get $judged chosen]
            set at [dict get $judged at]
            append text "| $method | [dict get $bitlines $termination] | $chosen | [step_text [cell [dict get $tables $method $termination] $chosen $final]] "
            append text "| [verdict_text [dict get $at first_stage] reproduced "not reproduced"] "
            append text "| [verdict_text [dict get $at second_stage] reproduced "not reproduced"] | [growth_text [dict get $at growth]] |\n"
        }
    }

    append text "\n## Verdicts at every V_READ\n\n"
    append text "The final first stage's step is given in nA, and each verdict gives the favoured sizing's step against the others.\n"
    foreach method $methods {
        foreach termination $terminations {
            set judged [dict get $verdicts $method $termination]
            set table [dict get $tables $method $termination]
            append text "\n### [dict get $method_names $method] with [dict get $headings $termination]\n\n"
            append text "| V_READ (V) | final first stage (nA) | first trend | second trend | MN1 growth |\n|---|---|---|---|---|\n"
            foreach vread $vreads {
                set row [dict get $judged rows $vread]
                set mark [expr {$vread eq [dict get $judged chosen] ? " (chosen)" : ""}]
                append text "| $vread$mark | [step_text [cell $table $vread $final]] "
                append text "| [verdict_text [dict get $row first_stage] holds "does not hold"] "
                append text "| [verdict_text [dict get $row second_stage] holds "does not hold"] | [growth_text [dict get $row growth]] |\n"
            }
        }
    }

    append text "\n## Smallest steps\n\n"
    append text "Steps are in nA. A step marked (not one sign) is the smallest of steps that are not all of one sign, which includes a zero step where MN2 is off at neighbouring levels.\n"
    set first_headers {}
    foreach name [first_sweep] {
        lassign $name mp1 mn1
        lappend first_headers "MP1 [lindex [split $mp1 /] 0], MN1 [lindex [split $mn1 /] 0]"
    }
    set second_headers {}
    foreach name [second_sweep] {
        lappend second_headers "MN2 [lindex $name 2]"
    }
    foreach method $methods {
        foreach termination $terminations {
            set table [dict get $tables $method $termination]
            set how "[dict get $method_names $method] with [dict get $headings $termination]"
            append text "\n### First stage, $how\n\n"
            append text "Widths are in um, every length is 0.5 um and MN2 is 0.5/0.5 um.\n\n"
            append text [step_table $table [first_sweep] $first_headers]
            append text "\n### Second stage, $how\n\n"
            append text "The first stage is MP1 1/0.5 um with MN1 4/0.5 um, and MN2 is given as W/L in um.\n\n"
            append text [step_table $table [second_sweep] $second_headers]
        }
    }

    append text "\n## Runs\n\n"
    append text "The figures come from the run of `bin/pausense trends [pausense::relative $root $spec_path]`. "
    append text "The equations use the fitted parameters in model/params.tcl, and the ngspice $version decks and logs are kept in build/pausense/trends/, one folder a V_READ. "
    append text "Only the $corner corner at [format %g $temp] C was run. No other corner or temperature, no mismatch, no extracted layout and no row driver was simulated.\n"
    return $text
}
