# acceptance of pausense size: the rows of the specification on the schematic column

namespace eval accept {
    variable limits signoff/read_column.limits.toml

    # rows of the locked limits that a schematic run of the column gives; the read power
    # is judged against the specification's own budget
    variable binding {min_step step_sign standby_current}
    variable stretch {trim_gain body_gain stage_area}

    # the strobe bench reads row 7, the far end of the bitline and the worst row at every
    # point of the extracted column
    variable strobe_rows 7

    # mismatch runs, on the first candidates of the ranking
    variable mismatch_runs 2

    # a figure within this fraction of its limit is on it, for the rounding of the decks
    variable rounding 1e-9
}

# [[spec]] rows of the locked limits, a dict of name to {min max stretch samples corners temps}
proc accept::rows {path} {
    if {[file isdirectory $path] || ![file readable $path]} {
        error "cannot read the limits $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set result [dict create]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list {[[} \x02] $block] \x02] 0]
        set row [dict create stretch 0]
        foreach line [split $block \n] {
            set line [string trim $line]
            if {[regexp {^name\s*=\s*"(\w+)"$} $line -> name]} {
                dict set row name $name
            } elseif {[regexp {^(min|max)\s*=\s*(\S+)$} $line -> key value]} {
                if {![string is double -strict $value]} {
                    error "$path: the $key of a row is '$value', not a number"
                }
                dict set row $key $value
            } elseif {[regexp {^stretch\s*=\s*(\S+)$} $line -> value]} {
                if {$value ni {true false}} {
                    error "$path: a row has stretch = $value"
                }
                dict set row stretch [expr {$value eq "true"}]
            } elseif {[regexp {^samples\s*=\s*(\S+)$} $line -> value]} {
                if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
                    error "$path: a row has samples = $value"
                }
                dict set row samples [scan $value %d]
            } elseif {[regexp {^corners\s*=\s*\[(.*)\]$} $line -> value]} {
                dict set row corners [regexp -all -inline {\w+} $value]
            } elseif {[regexp {^at\s*=\s*\{\s*temp\s*=\s*\[([^]]*)\]\s*\}$} $line -> value]} {
                set temps {}
                foreach temp [split $value ,] {
                    if {[catch {pausense::decimal [string trim $temp]} number]} {
                        error "$path: a row is at temp = $value"
                    }
                    lappend temps $number
                }
                dict set row temps $temps
            }
        }
        if {![dict exists $row name]} {
            error "$path: a row has no name"
        }
        dict set result [dict get $row name] $row
    }
    return $result
}

# the limit of one row as {min|max value}, from the rows of the locked limits
proc accept::limit {rows name} {
    if {![dict exists $rows $name]} {
        error "the limits hold no row $name"
    }
    set row [dict get $rows $name]
    foreach key {min max} {
        if {[dict exists $row $key]} {
            return [list $key [dict get $row $key]]
        }
    }
    error "the row $name has neither a min nor a max"
}

# the read of the pattern testbench, ns, from its t_read parameter
proc accept::read_time {root} {
    set path [file join $root benches pattern.sp]
    if {![file readable $path]} {
        error "cannot read the pattern testbench $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param t_read\s*=\s*([0-9.]+)n$} $text -> value] || ![string is double -strict $value]} {
        error "$path sets no t_read in ns"
    }
    return $value
}

# every corner and temperature of the specification, with the section of cornerRES.lib and
# the bench parameters of the locked corner of the same name
proc accept::points {spec corners} {
    set result {}
    foreach temp [dict get $spec temperatures] {
        foreach corner [dict get $spec corners] {
            if {![dict exists $corners $corner]} {
                error "the limits hold no corner $corner"
            }
            set locked [dict get $corners $corner]
            set where [spec::corner $spec $corner]
            set values [dict get $locked params]
            dict set values vbl [dict get $spec vbl]
            dict set values rbl [dict get $spec rbl]
            lappend result [dict create name ${corner}_[format %g $temp] corner $corner temp $temp \
                process [dict get $where process] res [dict get $locked res] vdd [dict get $where vdd] params $values]
        }
    }
    return $result
}

# one bench of benches/ on the cells of a folder at one point; the strobe bench reads the
# given rows and leaves out its kick run, which no row of the acceptance takes
proc accept::deck {root cells bench point {rows ""}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $root benches $bench.sp]
    if {![file readable $path]} {
        error "cannot read the $bench bench $path"
    }
    set channel [open $path]
    set body [read $channel]
    close $channel
    if {$rows ne ""} {
        if {[regsub -line {^foreach index 0 1 2 3 4 5 6 7$} $body "foreach index $rows" body] != 1} {
            error "benches/$bench.sp has no loop over the eight rows"
        }
        if {[regsub {\n\* row 0 with v_read through rvread.*\n\.endc\n} $body "\n.endc\n" body] != 1} {
            error "benches/$bench.sp has no kick block before .endc"
        }
    }
    set lines [split $body \n]
    set body [join [lrange $lines 1 end] \n]

    set known [concat vdd v_read_bias [dict keys [dict get $point params]]]
    foreach {match name} [regexp -all -inline {\{(\w+)\}} $body] {
        if {$name ni $known} {
            error "benches/$bench.sp takes the parameter $name, which the acceptance does not set"
        }
    }
    set included [lsort [glob -nocomplain -directory $cells *.spice]]
    foreach name {read_column bias} {
        if {[file join $cells $name.spice] ni $included} {
            error "no $name.spice in $cells"
        }
    }

    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set text "[lindex $lines 0]\n"
    append text ".lib [file join $models cornerMOShv.lib] mos_[dict get $point process]\n"
    append text ".lib [file join $models cornerMOSlv.lib] mos_[dict get $point process]\n"
    append text ".lib [file join $models cornerRES.lib] res_[dict get $point res]\n"
    append text ".lib [file join $models cornerCAP.lib] cap_typ\n"
    append text ".temp [format %g [dict get $point temp]]\n"
    append text ".param vdd=[format %g [dict get $point vdd]]\n"
    dict for {key value} [dict get $point params] {
        append text ".param $key=[format %g $value]\n"
    }
    foreach cell $included {
        append text ".include \"$cell\"\n"
    }
    return "$text$body"
}

# a figure script of benches/ in an interpreter of its own, so its globals stay apart
proc accept::script {root name} {
    variable scripts
    if {![info exists scripts($name)] || ![interp exists $scripts($name)]} {
        set interp [interp create]
        $interp eval [list set argv0 ""]
        if {[catch {$interp eval [list source [file join $root benches $name.tcl]]} message]} {
            interp delete $interp
            error "cannot load benches/$name.tcl: $message"
        }
        set scripts($name) $interp
    }
    return $scripts($name)
}

# the runs of one candidate as {folder deck} pairs: levels, strobe and adapt at every point,
# standby at the highest temperature
proc accept::jobs {root spec points cells folder} {
    variable strobe_rows
    set hottest [tcl::mathfunc::max {*}[dict get $spec temperatures]]
    set jobs {}
    foreach point $points {
        set name [dict get $point name]
        lappend jobs [file join $folder levels_$name] [deck $root $cells levels $point]
        lappend jobs [file join $folder strobe_$name] [deck $root $cells strobe $point $strobe_rows]
        lappend jobs [file join $folder adapt_$name] [deck $root $cells adapt $point]
        if {[dict get $point temp] == $hottest} {
            lappend jobs [file join $folder standby_$name] [deck $root $cells standby $point]
        }
    }
    return $jobs
}

# the figures of one candidate's runs, each the worst over the points with the point that
# holds it: min_step, step_sign, read_power, standby_current, read_time, trim_gain and body_gain
proc accept::figures {root spec points folder} {
    set hottest [tcl::mathfunc::max {*}[dict get $spec temperatures]]
    set levels [script $root levels]
    set standby [script $root standby]
    set adapt [script $root adapt]
    set worst [dict create]
    foreach point $points {
        set name [dict get $point name]
        set run [file join $folder levels_$name]
        if {[catch {$levels eval [list figures [$levels eval [list read_levels [file join $run levels.dat]]]]} result]} {
            error "$run: $result"
        }
        worst worst min_step [dict get $result min_step_na] $name min
        worst worst step_sign [dict get $result same_sign] $name min
        worst worst read_power [dict get $result read_power_uw] $name max

        set run [file join $folder strobe_$name]
        set values [runs::values $run]
        foreach key {settle_ns strobe_ns} {
            if {![dict exists $values $key]} {
                error "$run printed no $key"
            }
        }
        worst worst read_time [tcl::mathfunc::max {*}[dict get $values settle_ns] {*}[dict get $values strobe_ns]] $name max

        set run [file join $folder adapt_$name]
        if {[catch {$adapt eval [list adapt::figures [file join $run adapt.dat]]} result]} {
            error "$run: $result"
        }
        worst worst trim_gain [dict get $result trim gain] $name min
        worst worst body_gain [dict get $result body gain] $name min

        if {[dict get $point temp] == $hottest} {
            set run [file join $folder standby_$name]
            if {[catch {$standby eval [list supply_current [$standby eval [list read_standby [file join $run standby.dat]]]]} result]} {
                error "$run: $result"
            }
            worst worst standby_current [lindex $result 0] $name max
        }
    }
    return $worst
}

# keeps the worst of a figure over the points as {value point}: the least or the greatest
proc accept::worst {name_of key value point side} {
    upvar 1 $name_of worst
    if {![string is double -strict $value]} {
        error "the $key at $point is '$value', not a number"
    }
    if {![dict exists $worst $key]
            || ($side eq "min" && $value < [lindex [dict get $worst $key] 0])
            || ($side eq "max" && $value > [lindex [dict get $worst $key] 0])} {
        dict set worst $key [list $value $point]
    }
}

# the limits of the acceptance, a dict of row to {side value}: the binding rows, the read
# power at the budget, the read time within the pattern's read, and the stretch rows
proc accept::limits {root spec rows} {
    variable binding
    variable stretch
    set result [dict create]
    foreach name [concat $binding $stretch] {
        dict set result $name [limit $rows $name]
    }
    dict set result read_power [list max [dict get $spec budget_uw]]
    dict set result read_time [list max [read_time $root]]
    dict set result stage_area [list max [dict get $spec area_um2]]
    return $result
}

proc accept::holds {side value limit} {
    variable rounding
    set slack [expr {$rounding * abs($limit)}]
    if {$side eq "min"} {
        return [expr {$value >= $limit - $slack}]
    }
    expr {$value <= $limit + $slack}
}

# the floors of the stretch rows: the lower of the target and the committed sizing's figure
# (the higher for a row with a max), or the target alone where no sizing is committed
proc accept::floors {limits committed} {
    variable stretch
    set result [dict create]
    foreach name $stretch {
        lassign [dict get $limits $name] side target
        set floor $target
        if {$committed ne "" && [dict exists $committed $name]} {
            set figure [lindex [dict get $committed $name] 0]
            set floor [expr {$side eq "min" ? min($target, $figure) : max($target, $figure)}]
        }
        dict set result $name [list $side $floor]
    }
    return $result
}

# the verdict on one candidate's figures: {refused met}, the rows that refuse it with their
# figures, and the stretch rows whose targets it meets
proc accept::judge {limits floors figures} {
    variable binding
    variable stretch
    set refused {}
    foreach name [concat $binding read_power read_time] {
        lassign [dict get $limits $name] side limit
        if {![dict exists $figures $name]} {
            error "no figure $name to judge"
        }
        lassign [dict get $figures $name] value point
        if {![holds $side $value $limit]} {
            lappend refused "$name [format %.4g $value] at $point, limit $side [format %g $limit]"
        }
    }
    set met {}
    foreach name $stretch {
        if {![dict exists $figures $name]} {
            error "no figure $name to judge"
        }
        lassign [dict get $figures $name] value point
        lassign [dict get $floors $name] side floor
        if {![holds $side $value $floor]} {
            lappend refused "$name [format %.4g $value] at $point, under its floor of [format %.4g $floor]"
        }
        if {[holds $side $value [lindex [dict get $limits $name] 1]]} {
            lappend met $name
        }
    }
    list $refused $met
}

# a before b: more stretch rows met, then the larger smallest step; returns 1, -1 or 0
proc accept::by_rows {a b} {
    set count [expr {[llength [dict get $a met]] - [llength [dict get $b met]]}]
    if {$count != 0} {
        return [expr {$count > 0 ? -1 : 1}]
    }
    set step [expr {[lindex [dict get $a figures min_step] 0] - [lindex [dict get $b figures min_step] 0]}]
    if {$step != 0} {
        return [expr {$step > 0 ? -1 : 1}]
    }
    return 0
}

# whether the figures a are at least as good as the figures b on every stretch row, each
# in the sense of its limit
proc accept::dominates {limits a b} {
    variable stretch
    foreach name $stretch {
        foreach figures [list $a $b] {
            if {![dict exists $figures $name]} {
                error "no figure $name to compare"
            }
        }
        set side [lindex [dict get $limits $name] 0]
        if {![holds $side [lindex [dict get $a $name] 0] [lindex [dict get $b $name] 0]]} {
            return 0
        }
    }
    return 1
}
