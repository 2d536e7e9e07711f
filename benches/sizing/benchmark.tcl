#!/usr/bin/env tclsh
# pausense size against a brute-force ngspice grid over the same space;
# tclsh benches/sizing/benchmark.tcl, run from anywhere

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {common spec runs device model sim sweep accept size netlist strobe} {
    source [file join $root lib pausense $library.tcl]
}

namespace eval bench {
    # brute-force grid, um and V; V_READ steps by the trim span
    variable mp1_widths {0.5 1 2 4}
    variable mn1_widths {1 2 4 8 12}
    variable mn1_lengths {0.5 1 2 4 6}
    variable mn2_widths {0.5 1 2 4 8}
    variable mn2_lengths {0.5 1 2 4 8}
    variable vread_low 0.60
    variable vread_high 1.20

    # the let and print lines of sim::deck make a deck's run time grow much faster
    # than its stage count, so decks are kept small and many
    variable deck_stages 10
    variable chunk_decks 50
}

# table keys
proc bench::volts {value} {
    return [format %.3f $value]
}

proc bench::place {point} {
    lassign $point corner temp
    return [list $corner [format %g $temp]]
}

# V_READ of the grid from the low to the high end in steps of the trim span
proc bench::vreads {low high trim} {
    if {$trim <= 0} {
        error "the trim span is $trim V, so V_READ has no grid step"
    }
    set result {}
    set count [expr {int(floor(($high - $low) / $trim + 1e-6))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [volts [expr {$low + $k * $trim}]]
    }
    return $result
}

proc bench::drawable {area limit} {
    expr {$area ne "" && $area <= $limit}
}

# figures of one point of a table (corner, temperature, V_READ)
proc bench::figures {table point vread} {
    set key [list {*}[place $point] [volts $vread]]
    if {![dict exists $table {*}$key]} {
        lassign $key corner temp vread
        error "no ngspice figures at $corner, $temp C and V_READ $vread V"
    }
    set figures [dict get $table {*}$key]
    foreach name {min_step same_sign power mn1_spare mn2_spare} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "the figures at [join $key {, }] have no number for $name"
        }
    }
    return $figures
}

# the entries that size::judge reads, at V_READ and at the given offsets from it
proc bench::entries {table points vread offsets} {
    set result {}
    foreach offset $offsets {
        foreach point $points {
            lappend result [list $point $offset [figures $table $point [expr {$vread + $offset}]]]
        }
    }
    return $result
}

# the constraints of size::judge at one V_READ over every corner and temperature
proc bench::judge {spec table points vread} {
    size::judge $spec [entries $table $points $vread 0]
}

# worst step over every corner and temperature at V_READ and plus and minus the trim span
proc bench::objective {spec table points vread} {
    set trim [dict get $spec trim]
    dict get [size::judge $spec [entries $table $points $vread [list 0 -$trim $trim]]] worst
}

# larger objective first, then the smaller area, as size::search ranks
proc bench::better {a b} {
    set difference [expr {[dict get $a objective] - [dict get $b objective]}]
    if {$difference != 0} {
        return [expr {$difference > 0}]
    }
    expr {[dict get $a area] < [dict get $b area]}
}

proc bench::best {candidates} {
    set best ""
    foreach candidate $candidates {
        if {$best eq "" || [better $candidate $best]} {
            set best $candidate
        }
    }
    return $best
}

# every V_READ of one sizing whose neighbours are on the grid and that holds
proc bench::candidates {spec table points vreads sizing area} {
    set result {}
    foreach vread [lrange $vreads 1 end-1] {
        set judged [judge $spec $table $points $vread]
        if {![dict get $judged ok]} {
            continue
        }
        lappend result [dict create sizing $sizing vread $vread area $area judged $judged \
            objective [objective $spec $table $points $vread]]
    }
    return $result
}

# figures of every stage of one finished deck, in deck order
proc bench::read_deck {folder count levels vdd} {
    if {[runs::failed_log [file join $folder run.log]]} {
        error "ngspice failed in $folder"
    }
    set result {}
    foreach stage [sim::read $folder $count $levels] {
        lappend result [dict filter [sim::figures $stage $vdd] key min_step same_sign power mn1_spare mn2_spare]
    }
    return $result
}

# sizings of the grid that can be drawn within the area limit
proc bench::sizings {root spec} {
    variable mp1_widths
    variable mn1_widths
    variable mn1_lengths
    variable mn2_widths
    variable mn2_lengths
    set result {}
    foreach mp1_w $mp1_widths {
        foreach mn1_w $mn1_widths {
            foreach mn1_l $mn1_lengths {
                foreach mn2_w $mn2_widths {
                    foreach mn2_l $mn2_lengths {
                        set sizing [dict create mp1_w $mp1_w mp1_l $sweep::mp1_length mn1_w $mn1_w \
                            mn1_l $mn1_l mn2_w $mn2_w mn2_l $mn2_l]
                        set area [model::area $root $sizing]
                        if {[drawable $area [dict get $spec area_um2]]} {
                            lappend result [list $sizing $area]
                        }
                    }
                }
            }
        }
    }
    return $result
}

# the brute force: every drawable sizing at every V_READ, corner and temperature
proc bench::grid {root spec folder} {
    variable vread_low
    variable vread_high
    variable deck_stages
    variable chunk_decks

    set levels [dict get $spec levels]
    set points [sweep::points $spec]
    set vreads [vreads $vread_low $vread_high [dict get $spec trim]]
    set sizings [sizings $root $spec]
    if {$sizings eq ""} {
        error "no sizing of the grid can be drawn within [dict get $spec area_um2] um2"
    }
    file delete -force $folder
    file mkdir $folder

    set stages {}
    set index 0
    foreach entry $sizings {
        foreach vread $vreads {
            lappend stages [list $index $vread]
        }
        incr index
    }
    set decks {}
    for {set first 0} {$first < [llength $stages]} {incr first $deck_stages} {
        lappend decks [lrange $stages $first [expr {$first + $deck_stages - 1}]]
    }
    set chunks [expr {([llength $decks] + $chunk_decks - 1) / $chunk_decks}]

    # decks in chunks, so that only one chunk's decks are held at a time
    set tables [dict create]
    set processes 0
    for {set chunk 0} {$chunk < $chunks} {incr chunk} {
        set jobs {}
        set plan {}
        set number [expr {$chunk * $chunk_decks}]
        foreach deck [lrange $decks $number [expr {$number + $chunk_decks - 1}]] {
            set dicts {}
            foreach stage $deck {
                lassign $stage index vread
                lappend dicts [dict merge [lindex $sizings $index 0] [dict create vread $vread]]
            }
            foreach point $points {
                lassign $point corner temp
                set where [spec::corner $spec $corner]
                set run [file join $folder [join [place $point] _] [format deck%05d $number]]
                lappend jobs $run [sim::deck $dicts [dict get $where process] [dict get $where vdd] $temp \
                    [dict get $spec vbl] [dict get $spec rbl] $levels]
                lappend plan $run $point [dict get $where vdd] $deck
            }
            incr number
        }
        runs::run $jobs "grid, chunk [expr {$chunk + 1}] of $chunks"
        incr processes [expr {[llength $jobs] / 2}]
        foreach {run point vdd deck} $plan {
            foreach stage $deck figures [read_deck $run [llength $deck] $levels $vdd] {
                lassign $stage index vread
                dict set tables $index {*}[place $point] $vread $figures
            }
        }
    }

    set feasible {}
    set index 0
    foreach entry $sizings {
        lassign $entry sizing area
        lappend feasible {*}[candidates $spec [dict get $tables $index] $points $vreads $sizing $area]
        incr index
    }
    set best [best $feasible]
    if {$best eq ""} {
        error "no point of the grid held in ngspice"
    }
    return [dict create best $best sizings [llength $sizings] vreads $vreads feasible [llength $feasible] \
        stage_runs [expr {[llength $stages] * [llength $points]}] processes $processes]
}

# the pausense search on the same specification
proc bench::search {root spec spec_path folder} {
    file delete -force $folder
    set result [size::search $root [size::devices $root] $spec $spec_path $folder]
    set processes [llength [glob -nocomplain -type d -directory $folder batch*/* refine*/*]]
    set chosen [dict get $result chosen]
    return [dict create best [dict create sizing [dict get $chosen sizing] vread [dict get $chosen vread] \
            area [dict get $chosen area] objective [dict get $chosen simulated worst]] \
        stage_runs [dict get $result stage_runs] budget [dict get $result budget] processes $processes \
        tried [llength [dict get $result tried]] feasible [dict get $result feasible] \
        batches [llength [dict get $result batches]] refinements [llength [dict get $result refinements]] \
        mismatch [llength [dict get $result mismatch]]]
}

# report section
proc bench::na {value} {
    format %.1f [expr {$value * 1e9}]
}

proc bench::device {sizing name} {
    return "[format %g [dict get $sizing ${name}_w]]/[format %g [dict get $sizing ${name}_l]]"
}

proc bench::row {label result minutes} {
    set best [dict get $result best]
    set sizing [dict get $best sizing]
    return "| $label | [dict get $result stage_runs] | [dict get $result processes] | [format %.1f $minutes] \
        | [na [dict get $best objective]] | [device $sizing mp1] | [device $sizing mn1] | [device $sizing mn2] \
        | [format %g [dict get $best vread]] | [format %.1f [dict get $best area]] |\n"
}

# the most stage runs that pausense size may take, a three-hundredth of the grid's
proc bench::bound {grid_runs} {
    return [expr {$grid_runs / 300}]
}

proc bench::reaches {size_objective grid_objective size_runs grid_runs} {
    foreach value [list $size_objective $grid_objective $size_runs $grid_runs] {
        if {![string is double -strict $value]} {
            error "benchmark figure \"$value\" is not a number"
        }
    }
    return [expr {$size_objective >= $grid_objective && $size_runs <= [bound $grid_runs]}]
}

proc bench::section {spec size grid size_minutes grid_minutes command} {
    variable mp1_widths
    variable mn1_widths
    variable mn1_lengths
    variable mn2_widths
    variable mn2_lengths
    variable deck_stages
    set vreads [dict get $grid vreads]
    set trim [format %g [dict get $spec trim]]
    set objectives [expr {[dict get $size best objective] / [dict get $grid best objective]}]
    set runs [expr {double([dict get $grid stage_runs]) / [dict get $size stage_runs]}]

    set text "## Benchmark\n\n"
    append text "The sizing search was compared with a brute-force search in ngspice over the same space. "
    append text "Both ran on spec/benchmark.tcl, which equals spec/read_path.tcl except that the mismatch spacing target is 0.001 sigma. "
    append text "A mismatch run at every grid point is beyond reach, so neither search applied the mismatch constraint, and the benchmark's sizing can differ from the chosen sizing above.\n\n"
    append text "pausense size ran as described under Method, with its sweep over the full grid, its batches and refinement in ngspice within its count of [dict get $size budget] stage runs, and its acceptance on the schematic column with its mismatch runs, which the grid has no counterpart of and which are counted apart. "
    append text "The brute-force grid holds MP1 widths of [join $mp1_widths {, }] um at [format %g $sweep::mp1_length] um, MN1 widths of [join $mn1_widths {, }] um and lengths of [join $mn1_lengths {, }] um, and MN2 widths of [join $mn2_widths {, }] um and lengths of [join $mn2_lengths {, }] um. "
    append text "V_READ runs from [format %g [lindex $vreads 0]] to [format %g [lindex $vreads end]] V in steps of the trim span ($trim V), so both neighbours of every inner V_READ are grid points and the two ends serve only as neighbours. "
    append text "Of these sizings [dict get $grid sizings] can be drawn within [format %g [dict get $spec area_um2]] um2, and each of them was simulated at every V_READ, corner and temperature, $deck_stages stages a deck. "
    append text "A grid point holds when it meets the ngspice constraints of size::judge at its V_READ at every corner and temperature (the same sign of every step, the read power at the lowest level within [format %g [dict get $spec budget_uw]] uW, MN1 saturated and MN2 linear with [format %g [expr {1000 * $sweep::mn1_margin}]] and [format %g [expr {1000 * $sweep::mn2_margin}]] mV to spare from the kit model's V_DSAT). "
    append text "Its objective is the worst step over every corner and temperature at V_READ and V_READ plus and minus $trim V, as in size::judge, and area breaks ties. "
    append text "The square-law constraint on node B against MN2's threshold has no ngspice counterpart in size::judge, so the grid does not apply it. "
    append text "A stage run is one stage simulated at one corner and temperature over every level, and both searches count them alike.\n\n"

    append text "| search | stage runs | ngspice processes | wall time (min) | best objective (nA) | MP1 | MN1 | MN2 | V_READ (V) | area (um2) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    append text [row "pausense size" $size $size_minutes]
    append text [row "brute-force grid" $grid $grid_minutes]
    append text "\n"

    append text "pausense size simulated [pausense::count [dict get $size tried] candidate] in [pausense::count [dict get $size batches] batch batches] and [pausense::count [dict get $size refinements] refinement], out of [pausense::count [dict get $size feasible] {sweep point}] that met every corrected square-law constraint, and made [pausense::count [dict get $size mismatch] {mismatch run}] of [pausense::count $size::mismatch_samples sample]. [pausense::count [dict get $grid feasible] point] of the grid held in ngspice. "
    append text "The best objective of pausense size is [format %.3f $objectives] times that of the grid, found with [format %.0f $runs] times fewer stage runs. "
    set bound [bound [dict get $grid stage_runs]]
    if {[reaches [dict get $size best objective] [dict get $grid best objective] [dict get $size stage_runs] [dict get $grid stage_runs]]} {
        append text "pausense size therefore reaches the grid's best objective within a three-hundredth of its stage runs ($bound). "
    } else {
        append text "pausense size therefore does not reach the grid's best objective within a three-hundredth of its stage runs ($bound), and the benchmark stays listed as unmet. "
    }
    append text "The sweep of pausense size steps more finely than the grid, so its objective can exceed the grid's. "
    append text "These figures come from the run of [clock format [clock seconds] -format %Y-%m-%d -gmt 1], `$command`, whose run folders are build/benchmark/size and build/benchmark/grid.\n"
    return $text
}

# replaces the section at the end of doc/sizing.md, or appends it
proc bench::write_section {path text} {
    if {![file readable $path]} {
        error "[file tail $path] is missing at $path, so run pausense size first"
    }
    set channel [open $path]
    set old [read $channel]
    close $channel
    set start [string first "\n## Benchmark\n" $old]
    if {$start >= 0} {
        set old [string range $old 0 $start]
    } else {
        set old "[string trimright $old]\n\n"
    }
    set channel [open $path.tmp w]
    puts -nonewline $channel "$old$text"
    close $channel
    file rename -force $path.tmp $path
}

proc bench::main {root doc} {
    if {![file readable $doc]} {
        error "[file tail $doc] is missing at $doc, so run pausense size first"
    }
    set spec_path [file join $root spec benchmark.tcl]
    set spec [spec::load $spec_path]
    set command "PAUSENSE_JOBS=[runs::cores] tclsh benches/sizing/benchmark.tcl"

    set start [clock milliseconds]
    set size [search $root $spec $spec_path [file join $root build benchmark size]]
    set size_minutes [expr {([clock milliseconds] - $start) / 60000.0}]

    set start [clock milliseconds]
    set grid [grid $root $spec [file join $root build benchmark grid]]
    set grid_minutes [expr {([clock milliseconds] - $start) / 60000.0}]

    write_section $doc [section $spec $size $grid $size_minutes $grid_minutes $command]
    foreach {label result} [list "pausense size" $size grid $grid] {
        set best [dict get $result best]
        puts "$label: [dict get $result stage_runs] stage runs, [dict get $result processes] ngspice runs,\
            best [na [dict get $best objective]] nA at [dict get $best sizing] and V_READ [dict get $best vread] V"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {bench::main $root [file join $root doc sizing.md]} message]} {
        puts stderr "benchmark: $message"
        exit 1
    }
}
