# pausense strobe: the replica load and the chain from transients of the extracted column

namespace eval strobe {
    # the specification's strobe_margin limit, and the margin that a shorted rppd
    # must fall below at some locked corner, both in percent
    variable guard 10.0
    variable shorted_limit 10.0

    # load devices and chain stages that the search may choose
    variable load_range {4 24}
    variable stage_range {1 4}

    # The walk starts here and not from the replica in place, because a start that moves
    # with each run would make a rerun on the same sizing try other candidates.
    variable start {11 1}

    # transistors against the replica's rppd: the corners that the row strobe_margin_crossings
    # of the crossings configuration names, slow transistors with the low rppd and fast ones
    # with the high rppd at both ends of the supply range
    variable crossings_config signoff/read_column_crossings.toml
    variable crossings_row strobe_margin_crossings

    variable params {vbl rbl cbl rvread cvread vbody}
    variable limits signoff/read_column.limits.toml
    variable bench benches/strobe.sp

    # the margin under mismatch is judged as the row strobe_margin_mc takes it, with its
    # corner, temperature and count of samples, one seed a sample from 1 as signoff's
    variable mismatch_row strobe_margin_mc
    variable mismatch_bench benches/strobe_mc.sp
}

# [[corner]] tables of the locked limits: name, process, res, vdd and params
proc strobe::corners {path} {
    variable params
    if {![file readable $path]} {
        error "cannot read the limits $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set result [dict create]
    set blocks [lrange [split [string map [list {[[corner]]} \x01] $text] \x01] 1 end]
    foreach block $blocks {
        # a corner ends where the next table starts
        set end [string first "\n\[" $block]
        if {$end >= 0} {
            set block [string range $block 0 $end]
        }
        set corner [dict create res typ]
        foreach line [split $block \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
                dict set corner $key $value
            } elseif {[regexp {^params\s*=\s*\{(.*)\}$} $line -> list]} {
                set values [dict create]
                foreach pair [split $list ,] {
                    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value]
                            || ![string is double -strict $value]} {
                        error "$path: cannot read the parameter '[string trim $pair]'"
                    }
                    dict set values $key $value
                }
                dict set corner params $values
            } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value]} {
                dict set corner $key $value
            } else {
                error "$path: cannot read the corner line '$line'"
            }
        }
        foreach key {name process vdd params} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        if {![string is double -strict [dict get $corner vdd]]} {
            error "$path: corner [dict get $corner name] has vdd '[dict get $corner vdd]'"
        }
        foreach key $params {
            if {![dict exists $corner params $key]} {
                error "$path: corner [dict get $corner name] has no parameter $key"
            }
        }
        dict set result [dict get $corner name] $corner
    }
    if {[dict size $result] == 0} {
        error "$path holds no corner"
    }
    return $result
}

# the corners that the row strobe_margin_crossings of the crossings configuration names, in
# its order, as the corners of the locked limits
proc strobe::crossings {root} {
    variable crossings_config
    variable crossings_row
    set path [file join $root $crossings_config]
    set rows [accept::rows $path]
    if {![dict exists $rows $crossings_row]} {
        error "$crossings_config holds no row $crossings_row"
    }
    set row [dict get $rows $crossings_row]
    if {![dict exists $row corners] || [llength [dict get $row corners]] == 0} {
        error "the row $crossings_row of $crossings_config names no corners"
    }
    set corners [corners $path]
    set result [dict create]
    foreach name [dict get $row corners] {
        if {![dict exists $corners $name]} {
            error "the row $crossings_row names corner $name, which $crossings_config does not hold"
        }
        dict set result $name [dict get $corners $name]
    }
    return $result
}

# every locked corner and every crossing at every temperature
proc strobe::points {corners crossings temperatures} {
    foreach name [dict keys $crossings] {
        if {[dict exists $corners $name]} {
            error "the crossing $name has the name of a locked corner, so their points would share names"
        }
    }
    set result {}
    foreach temp $temperatures {
        foreach {group locked} [list $corners 1 $crossings 0] {
            dict for {name corner} $group {
                lappend result [dict create name ${name}_[format %g $temp] process [dict get $corner process] \
                    res [dict get $corner res] vdd [dict get $corner vdd] temp $temp \
                    params [dict get $corner params] locked $locked]
            }
        }
    }
    return $result
}

# the crossings in words, as "ss with bcs at 1.14 V, ..."
proc strobe::crossing_words {crossings} {
    set words {}
    dict for {name corner} $crossings {
        lappend words "[dict get $corner process] with [dict get $corner res] at [format %g [dict get $corner vdd]] V"
    }
    join $words ", "
}

# the kept rule: the margin holds at every corner and crossing and in every mismatch sample,
# and shorting the rppd takes it below the limit at some locked corner, so the strobe
# follows the resistance; no samples where the mismatch runs were not made
proc strobe::keep {margins shorted {samples ""}} {
    variable guard
    variable shorted_limit
    set groups [list margins $margins "shorted margins" $shorted]
    if {$samples ne ""} {
        lappend groups "margins under mismatch" [dict values $samples]
    }
    foreach {label values} $groups {
        if {[llength $values] == 0} {
            error "no $label to judge"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "the $label hold '$value', which is not a number"
            }
        }
    }
    set least [tcl::mathfunc::min {*}$margins]
    set shorted_least [tcl::mathfunc::min {*}$shorted]
    if {$least < $guard} {
        return [list 0 "margin [format %.1f $least] % under $guard %"]
    }
    if {$shorted_least >= $shorted_limit} {
        return [list 0 "shorted margin stays at or above $shorted_limit % (least [format %.1f $shorted_least] %)"]
    }
    if {$samples ne ""} {
        lassign [least_sample $samples] sample margin
        if {$margin < $guard} {
            set under [llength [lmap value [dict values $samples] {expr {$value < $guard ? 1 : [continue]}}]]
            return [list 0 "margin under mismatch [format %.1f $margin] % in sample $sample, $under of\
                [llength [dict values $samples]] samples under $guard %"]
        }
    }
    return [list 1 ""]
}

# the sample of the least margin, as {sample margin}; the first of equal ones
proc strobe::least_sample {samples} {
    set least ""
    dict for {sample margin} $samples {
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $sample $margin]
        }
    }
    return $least
}

# corner, temperature and count of samples of the row strobe_margin_mc
proc strobe::mismatch_point {root corners} {
    variable mismatch_row
    variable limits
    set rows [accept::rows [file join $root $limits]]
    if {![dict exists $rows $mismatch_row]} {
        error "the limits hold no row $mismatch_row"
    }
    set row [dict get $rows $mismatch_row]
    foreach key {samples corners temps} {
        if {![dict exists $row $key]} {
            error "the row $mismatch_row of the limits gives no $key"
        }
    }
    if {[llength [dict get $row corners]] != 1 || [llength [dict get $row temps]] != 1} {
        error "the row $mismatch_row is judged at [dict get $row corners] and [dict get $row temps] C, not at one point"
    }
    set name [dict get $row corners]
    if {![dict exists $corners $name]} {
        error "the row $mismatch_row is judged at corner $name, which the limits do not hold"
    }
    set corner [dict get $corners $name]
    set temp [dict get $row temps]
    dict create name ${name}_[format %g $temp] process [dict get $corner process] res [dict get $corner res] \
        vdd [dict get $corner vdd] temp [format %g $temp] params [dict get $corner params] samples [dict get $row samples]
}

# the strobe_mc bench on one mismatch sample, with the kit's mismatch sections and its seed
proc strobe::mismatch_deck {root point netlist bias seed} {
    variable mismatch_bench
    set path [file join $root $mismatch_bench]
    if {![file readable $path]} {
        error "cannot read $mismatch_bench"
    }
    set channel [open $path]
    set body [join [lrange [split [read $channel] \n] 1 end] \n]
    close $channel
    set text [header "* pausense strobe under mismatch at [dict get $point name], seed $seed" $point $netlist $bias \
        _mismatch ".option seed=$seed"]
    return "$text$body"
}

# title, model sections, temperature, parameters and includes of one strobe deck
proc strobe::header {title point netlist bias {sections ""} {options ""}} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set text "$title\n"
    append text ".lib [file join $models cornerMOShv.lib] mos_[dict get $point process]$sections\n"
    append text ".lib [file join $models cornerRES.lib] res_[dict get $point res]$sections\n"
    if {$options ne ""} {
        append text "$options\n"
    }
    append text ".temp [dict get $point temp]\n"
    append text ".param vdd=[dict get $point vdd]\n"
    dict for {key value} [dict get $point params] {
        append text ".param $key=$value\n"
    }
    append text ".include $bias\n.include $netlist\n"
}

# margins of every mismatch sample of one candidate, a dict of sample to margin, with the
# slowest strobe of the samples
proc strobe::mismatch {root point netlist bias folder} {
    set jobs {}
    for {set sample 1} {$sample <= [dict get $point samples]} {incr sample} {
        lappend jobs [file join $folder mismatch sample$sample] [mismatch_deck $root $point $netlist $bias $sample]
    }
    runs::run $jobs "strobe under mismatch, [file tail $folder]"
    set margins [dict create]
    set slowest ""
    for {set sample 1} {$sample <= [dict get $point samples]} {incr sample} {
        set figures [results [file join $folder mismatch sample$sample]]
        dict set margins $sample [dict get $figures margin]
        if {$slowest eq "" || [dict get $figures strobe] > $slowest} {
            set slowest [dict get $figures strobe]
        }
    }
    list $margins $slowest
}

# the extracted or schematic netlist with the replica's rppd replaced by a short
proc strobe::short {text} {
    set count [regsub -all -line -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\M.*$} $text {v\1_short \2 \3 0} text]
    if {$count != 1} {
        error "the netlist holds $count rppd devices, not one"
    }
    return $text
}

# the strobe bench on one point, for the given rows
proc strobe::deck {root point netlist bias rows} {
    variable bench
    set channel [open [file join $root $bench]]
    set body [read $channel]
    close $channel
    set count [regsub -line {^foreach index 0 1 2 3 4 5 6 7$} $body "foreach index $rows" body]
    if {$count != 1} {
        error "$bench has no loop over the eight rows"
    }
    set body [join [lrange [split $body \n] 1 end] \n]

    # the kick of the gate charge is the bench's own figure, so its runs are left out
    set count [regsub {\n\* row 0 with v_read through rvread.*\n\.endc\n} $body "\n.endc\n" body]
    if {$count != 1} {
        error "$bench has no kick block before .endc"
    }
    return "[header "* pausense strobe at [dict get $point name]" $point $netlist $bias]$body"
}

# least margin over the rows of one run, with the settling and strobe times
proc strobe::results {folder} {
    set values [runs::values $folder]
    foreach name {settle_ns strobe_ns margin_pct} {
        if {![dict exists $values $name]} {
            error "$folder printed no $name"
        }
    }
    set margins [dict get $values margin_pct]
    set settles [dict get $values settle_ns]
    set strobes [dict get $values strobe_ns]
    if {[llength $settles] != [llength $margins] || [llength $strobes] != [llength $margins]} {
        error "$folder printed [llength $margins] margins, [llength $settles] settling times and [llength $strobes] strobe times"
    }
    set worst 0
    for {set index 1} {$index < [llength $margins]} {incr index} {
        if {[lindex $margins $index] < [lindex $margins $worst]} {
            set worst $index
        }
    }
    return [dict create margin [lindex $margins $worst] row $worst \
        settle [tcl::mathfunc::max {*}$settles] strobe [lindex $strobes $worst]]
}

proc strobe::write_sizing {path sizing} {
    set text "set sizing \[dict create"
    dict for {key value} $sizing {
        append text " \\\n    $key $value"
    }
    pausense::write_file $path "# candidate of pausense strobe" "$text\]\n"
}

# schematic, layout and extraction of one candidate, in its own folder
proc strobe::build {root sizing folder} {
    variable limits
    file delete -force $folder
    file mkdir $folder
    set sizing_path [file join $folder sizing.tcl]
    write_sizing $sizing_path $sizing
    netlist::write $sizing [pausense::relative $root $sizing_path] [file join $folder cells]

    global env
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(PAUSENSE_SIZING) $sizing_path
    set env(PAUSENSE_BUILD) $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root layout build.tcl] \
        < /dev/null > [file join $folder magic.log] 2>@1} message]
    unset env(PAUSENSE_SIZING) env(PAUSENSE_BUILD)
    if {$failed} {
        error "the layout of [file tail $folder] did not build, see [file join $folder magic.log]"
    }
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set, so EXTBlock cannot be added to the layout"
    }
    set python $env(PYTHON_EXE)
    set cells {body_tap read_stage row_driver read_replica strobe_delay read_column}
    if {[catch {exec $python [file join $root layout extblock.py] \
            {*}[lmap cell $cells {file join $folder gds $cell.gds}] > [file join $folder extblock.log] 2>@1}]} {
        error "EXTBlock was not added to the layout of [file tail $folder], see [file join $folder extblock.log]"
    }

    set relative [pausense::relative $root $folder]
    set config [file join $folder signoff.toml]
    set channel [open $config w]
    puts $channel "include = \"$limits\""
    puts $channel "\[library\]"
    puts $channel "cells = \[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]"
    puts $channel "layout = \"$relative/gds/{cell}.gds\""
    puts $channel "schematic = \"$relative/cells/{cell}.spice\""
    puts $channel "\[spice\]\ninclude = \[\"$relative/cells/bias.spice\"\]"
    puts $channel "\[\[cell\]\]\nname = \"read_column\"\nparasitics = \"rc\""
    close $channel
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract [pausense::relative $root $config] --out $relative/signoff --to $relative/extracted read_column \
        > [file join $folder extract.log] 2>@1} message]
    cd $here
    set netlist [file join $folder extracted read_column.spice]
    if {$failed || ![file readable $netlist]} {
        error "signoff extract failed on [file tail $folder], see [file join $folder extract.log]"
    }
    return $netlist
}

# every point on the given rows, and the locked points with the rppd shorted on row 0; a
# candidate that holds there is read in the mismatch samples, where a mismatch point is given
proc strobe::evaluate {root sizing points folder rows {mismatch ""}} {
    set netlist [file join $folder extracted read_column.spice]
    if {![file readable $netlist]} {
        set netlist [build $root $sizing $folder]
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set shorted [file join $folder shorted.spice]
    set channel [open $shorted w]
    puts -nonewline $channel [short $text]
    close $channel

    set bias [file join $folder cells bias.spice]
    set jobs {}
    foreach point $points {
        set name [dict get $point name]
        lappend jobs [file join $folder runs $name] [deck $root $point $netlist $bias $rows]
        if {[dict get $point locked]} {
            lappend jobs [file join $folder runs short_$name] [deck $root $point $shorted $bias 0]
        }
    }
    runs::run $jobs "strobe, [file tail $folder], rows [join $rows {, }]"

    set result [dict create margins {} shorted {}]
    foreach point $points {
        set name [dict get $point name]
        dict set result points $name [results [file join $folder runs $name]]
        if {[dict get $point locked]} {
            dict set result short $name [dict get [results [file join $folder runs short_$name]] margin]
        }
    }
    set margins {}
    dict for {name figures} [dict get $result points] {
        lappend margins [dict get $figures margin]
    }
    set verdict [keep $margins [dict values [dict get $result short]]]
    dict set result samples {}
    if {[lindex $verdict 0] && $mismatch ne ""} {
        lassign [strobe::mismatch $root $mismatch $netlist $bias $folder] samples slowest
        dict set result samples $samples
        dict set result mismatch_slowest $slowest
        set verdict [keep $margins [dict values [dict get $result short]] $samples]
    }
    dict set result kept [lindex $verdict 0]
    dict set result reason [lindex $verdict 1]
    dict set result least [tcl::mathfunc::min {*}$margins]
    dict set result slowest [tcl::mathfunc::max {*}[lmap figures [dict values [dict get $result points]] {dict get $figures strobe}]]
    return $result
}

# the kept candidate with the earliest slowest strobe; the walk moves the load one device
# at a time from its start, then tries one device less with more chain stages.
# The walk reads the two end rows only, and the chosen candidate is read again on all rows.
proc strobe::search {root sizing points folder {mismatch ""}} {
    variable load_range
    variable stage_range
    variable start
    lassign $load_range load_low load_high
    set stage_high [lindex $stage_range 1]
    set tried [dict create]

    # candidates of an earlier run may have been extracted from other layout code
    file delete -force $folder

    set evaluate {{loads stages} {
        upvar 1 tried tried root root sizing sizing points points folder folder mismatch mismatch
        set key $loads/$stages
        if {![dict exists $tried $key]} {
            set candidate [dict replace $sizing rep_loads $loads chain_stages $stages]
            dict set tried $key [strobe::evaluate $root $candidate $points \
                [file join $folder load${loads}_stages$stages] {0 7} $mismatch]
        }
        dict get $tried $key kept
    }}

    lassign $start loads stages
    if {[apply $evaluate $loads $stages]} {
        while {$loads > $load_low && [apply $evaluate [expr {$loads - 1}] $stages]} {
            incr loads -1
        }
    } else {
        while {$loads < $load_high} {
            incr loads
            if {[apply $evaluate $loads $stages]} {
                break
            }
        }
    }
    if {$loads > $load_low} {
        for {set more [expr {$stages + 1}]} {$more <= $stage_high} {incr more} {
            if {[apply $evaluate [expr {$loads - 1}] $more]} {
                break
            }
        }
    }

    set chosen ""
    dict for {key result} $tried {
        if {[dict get $result kept] && ($chosen eq ""
                || [dict get $result slowest] < [dict get $tried $chosen slowest])} {
            set chosen $key
        }
    }
    if {$chosen eq ""} {
        error "no replica load up to [pausense::count $load_high device] held a margin of $strobe::guard % everywhere"
    }
    lassign [split $chosen /] loads stages
    set candidate [dict replace $sizing rep_loads $loads chain_stages $stages]
    set all [strobe::evaluate $root $candidate $points [file join $folder load${loads}_stages$stages] {0 1 2 3 4 5 6 7}]
    if {[dict exists $tried $chosen samples]} {
        dict set all samples [dict get $tried $chosen samples]
    }
    if {![dict get $all kept]} {
        error "$loads load devices and $stages chain stages held on rows 0 and 7 but not on every row: [dict get $all reason]"
    }
    return [dict create chosen $chosen tried $tried all $all]
}

# doc/strobe.md as {path first_line text}
proc strobe::report {root spec_path chosen tried all points crossings {mismatch ""}} {
    set text "# Strobe timing\n\n"
    append text "The replica's rppd of 20 kOhm charges node B through the extra gate load, and the detector and chain add the guard band. "
    append text "Each candidate below was laid out, extracted with signoff extract and read at 20 kOhm with benches/strobe.sp on rows 0 and 7, the two ends of the bitline, at every locked corner and at the crossings of transistors against the rppd that the row $strobe::crossings_row of $strobe::crossings_config names ([crossing_words $crossings]). The chosen candidate was then read again on all eight rows. "
    append text "A candidate is kept when its least margin is at least $strobe::guard % and when, with the rppd shorted, the margin of row 0 falls below $strobe::shorted_limit % at some locked corner. "
    if {$mismatch ne ""} {
        append text "A candidate that holds there is read again with benches/strobe_mc.sp in [dict get $mismatch samples] mismatch samples at [dict get $mismatch name] (row 7, the kit's mismatch sections, one seed a sample from 1, as the row $strobe::mismatch_row takes it), and it is kept only if every sample holds $strobe::guard %. "
    }
    append text "The figures come from the run of `bin/pausense strobe [pausense::relative $root $spec_path]` on the sizing of design/sizing.tcl, whose layouts, extracted netlists, decks and logs are kept in build/pausense/strobe/, one folder a candidate.\n\n"
    append text "| load devices | chain stages | least margin (%) | slowest strobe (ns) | least shorted margin (%) | least margin under mismatch (%) | kept |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach key [lsort -dictionary [dict keys $tried]] {
        lassign [split $key /] loads stages
        set result [dict get $tried $key]
        set verdict [expr {[dict get $result kept] ? "yes" : "no, [dict get $result reason]"}]
        if {$key eq $chosen} {
            set verdict "yes, chosen"
        }
        set under "not run"
        if {[dict exists $result samples] && [dict get $result samples] ne ""} {
            lassign [least_sample [dict get $result samples]] sample margin
            set under "[format %.1f $margin] (sample $sample)"
        }
        append text "| $loads | $stages | [format %.1f [dict get $result least]] | [format %.1f [dict get $result slowest]]\
            | [format %.1f [tcl::mathfunc::min {*}[dict values [dict get $result short]]]] | $under | $verdict |\n"
    }
    if {$mismatch ne ""} {
        append text "\n[guard_text $chosen $tried $mismatch]\n"
    }
    append text "\n## Chosen candidate\n\n"
    append text "| point | settling (ns) | strobe (ns) | margin (%) | worst row | shorted margin (%) |\n"
    append text "|---|---|---|---|---|---|\n"
    set result $all
    foreach point $points {
        set name [dict get $point name]
        set figures [dict get $result points $name]
        set shorted ""
        if {[dict exists $result short $name]} {
            set shorted [format %.1f [dict get $result short $name]]
        }
        append text "| $name | [format %.2f [dict get $figures settle]] | [format %.2f [dict get $figures strobe]]\
            | [format %.1f [dict get $figures margin]] | [dict get $figures row] | $shorted |\n"
    }
    list [file join $root doc strobe.md] \
        "<!-- written by pausense strobe from [pausense::relative $root $spec_path]; do not edit -->" "\n$text"
}

# what the guard band costs in read time: the chosen candidate's settling and strobe at its
# slowest point, and the earliest slowest strobe that the rule without mismatch would keep
proc strobe::guard_text {chosen tried mismatch} {
    set result [dict get $tried $chosen]
    set slowest ""
    dict for {name figures} [dict get $result points] {
        if {$slowest eq "" || [dict get $figures strobe] > [dict get $result points $slowest strobe]} {
            set slowest $name
        }
    }
    set figures [dict get $result points $slowest]
    set text "The chosen candidate strobes at [format %.2f [dict get $figures strobe]] ns at its slowest point ($slowest), where row 7 of the column settles at [format %.2f [dict get $figures settle]] ns, so the guard band costs [format %.2f [expr {[dict get $figures strobe] - [dict get $figures settle]}]] ns of read time there. "
    lassign [least_sample [dict get $result samples]] sample margin
    set under [llength [lmap value [dict values [dict get $result samples]] {expr {$value < $strobe::guard ? 1 : [continue]}}]]
    append text "Under mismatch at [dict get $mismatch name] its least margin is [format %.1f $margin] % (sample $sample), and $under of [dict get $mismatch samples] samples lie under $strobe::guard %. "
    set nominal ""
    dict for {key other} $tried {
        set held [expr {[dict get $other kept] || ([dict exists $other samples] && [dict get $other samples] ne "")}]
        if {$held && ($nominal eq "" || [dict get $other slowest] < [dict get $tried $nominal slowest])} {
            set nominal $key
        }
    }
    if {$nominal eq $chosen} {
        append text "Without the mismatch samples the walk would have kept the same candidate, so they cost no read time."
    } else {
        append text "Without the mismatch samples the walk would have kept [string map {/ " load devices and "} $nominal] chain stages, whose slowest strobe is [format %.2f [dict get $tried $nominal slowest]] ns, so the margin under mismatch costs [format %.2f [expr {[dict get $result slowest] - [dict get $tried $nominal slowest]}]] ns of read time."
    }
    return $text
}

# design/replica.tcl as {path first_line text}
proc strobe::replica_file {root spec_path sizing} {
    set text "# widths and lengths in um\n\nset replica \[dict create \\\n"
    foreach group {{rppd_w rppd_l} {rep_loads rep_load_w rep_load_l} {det_w det_l} {logic_n_w logic_p_w logic_l}} {
        append text "   "
        foreach name $group {
            append text " $name [format %g [dict get $sizing $name]]"
        }
        append text " \\\n"
    }
    append text "    chain_stages [dict get $sizing chain_stages]\]\n"
    list [file join $root design replica.tcl] \
        "# written by pausense strobe from [pausense::relative $root $spec_path]; do not edit" $text
}

proc strobe::main {root spec spec_path} {
    variable limits
    set sizing [netlist::design $root]
    set corners [corners [file join $root $limits]]
    set crossings [crossings $root]
    set points [points $corners $crossings [dict get $spec temperatures]]
    set mismatch [mismatch_point $root $corners]
    set result [search $root $sizing $points [file join $root build pausense strobe] $mismatch]
    set chosen [dict get $result chosen]
    lassign [split $chosen /] loads stages
    pausense::write_files [list \
        [replica_file $root $spec_path [dict replace $sizing rep_loads $loads chain_stages $stages]] \
        [report $root $spec_path $chosen [dict get $result tried] [dict get $result all] $points $crossings $mismatch]]
    puts "chosen: $loads load devices and $stages chain stages"
}
