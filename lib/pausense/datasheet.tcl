package require json
package require sha256
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches wrdata.tcl]

namespace eval datasheet {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable corners {typical slow fast}
    variable dac vread_dac
    variable code_temperature 27
    variable colours {#1f5fa8 #c0392b #2e8b3a #8e44ad #d68910 #17808a #6b4f2a #555555 #b03a7a}
}

proc datasheet::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc datasheet::read_text {path what} {
    if {[file isdirectory $path] || ![file readable $path]} {
        error "cannot read the $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# report.json of one signoff run, with its spec check
proc datasheet::report {path {what "signoff report"}} {
    set text [read_text $path $what]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not a JSON report: $report"
    }
    if {[catch {dict size $report}]} {
        error "$path is not a JSON object"
    }
    foreach key {name verdict figures checks inputs} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    if {![dict exists $report checks spec]} {
        error "$path has no spec check, so the run judged no row of the specification"
    }
    set spec [dict get $report checks spec]
    foreach key {items notes} {
        if {![dict exists $spec $key]} {
            error "the spec check of $path has no $key"
        }
    }
    dict for {name value} [dict get $report figures] {
        if {![is_number $value]} {
            error "the figure $name of $path is not a number: $value"
        }
    }
    return $report
}

# the run named by the report's name, verdict and a digest of its inputs
proc datasheet::run_name {report} {
    set inputs {}
    foreach path [lsort [dict keys [dict get $report inputs]]] {
        append inputs $path " " [dict get $report inputs $path] \n
    }
    set digest [string range [sha2::sha256 -hex $inputs] 0 11]
    return "signoff run of [dict get $report name], verdict [dict get $report verdict], inputs $digest"
}

# a figure of a spec item or a stretch note: value, unit, limits, where and the spread
proc datasheet::parse_result {text what} {
    set value {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^($value)(?: (\\S+))? \\((at (?:least|most) \[^)\]*|no limit)\\) at (.+?)(?:; (\\d+) values from ($value) to ($value)(?:, (\\d+) outside)?)?$"
    if {![regexp $pattern $text -> worst unit limits where count least greatest outside]} {
        error "$what reads \"$text\", which is not a figure with its limits"
    }
    if {$count eq ""} {
        set count 1
        set least $worst
        set greatest $worst
    }
    if {$outside eq ""} {
        set outside 0
    }
    return [dict create worst $worst unit $unit limits $limits where $where count $count \
        least $least greatest $greatest outside $outside]
}

# every row of the spec check: binding rows from its items, stretch rows from its notes
proc datasheet::rows {report path} {
    set rows {}
    set spec [dict get $report checks spec]
    foreach item [dict get $spec items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                error "an item of the spec check of $path has no $key"
            }
        }
        set name [dict get $item name]

        # signoff's checks of the corners and of the pending list
        if {$name eq "corners" || [string match pending/* $name]} {
            continue
        }
        set row [dict create name $name stretch 0]
        switch -- [dict get $item status] {
            pass {dict set row met 1}
            fail - error {dict set row met 0}
            default {error "the spec item $name of $path has the status [dict get $item status]"}
        }
        if {[dict get $item status] eq "error"} {
            dict set row reason [dict get $item text]
        } elseif {[catch {parse_result [dict get $item text] "the spec item $name of $path"} figure]} {
            if {[dict get $row met]} {
                error $figure
            }
            dict set row reason [dict get $item text]
        } else {
            set row [dict merge $row $figure]
            if {![dict exists $report figures spec.$name]} {
                error "$path has no figure spec.$name for its spec item $name"
            }
        }
        lappend rows $row
    }
    foreach note [dict get $spec notes] {
        if {![regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> name status text]} {
            continue
        }
        set row [dict create name $name stretch 1]
        switch -- $status {
            met - measured {dict set row met 1}
            missed - {not measured} {dict set row met 0}
            default {error "the stretch row $name of $path has the status $status"}
        }
        if {$status eq "not measured"} {
            dict set row reason $text
        } else {
            set row [dict merge $row [parse_result $text "the stretch row $name of $path"]]
        }
        lappend rows $row
    }
    if {$rows eq ""} {
        error "the spec check of $path holds no row"
    }
    return $rows
}

# spec/values.csv beside the report: a dict of row to a list of {where value}
proc datasheet::values {path} {
    set text [read_text $path "table of values"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of signoff's values table"
    }
    set table [dict create]
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields {}
        foreach {whole quoted plain} [regexp -all -inline {(?:^|,)(?:"([^"]*)"|([^,"]*))} [string trimright $line \r]] {
            lappend fields [expr {$quoted ne "" ? $quoted : $plain}]
        }
        if {[llength $fields] != 5 || ![is_number [lindex $fields 2]]} {
            error "$path line $count is not a row, a place and a number: $line"
        }
        lassign $fields row where value
        dict lappend table $row [list $where $value]
    }
    return $table
}

# a row of the values table at every corner and temperature: plot series of
# {corner {{temperature value} ...}} and table rows of the corner and its values
proc datasheet::by_temperature {values row corners temperatures path} {
    set series {}
    set lines {}
    foreach corner $corners {
        set points {}
        set line [list $corner]
        foreach temperature $temperatures {
            set value [value_at $values $row "$corner temp=$temperature" $path]
            lappend points [list $temperature $value]
            lappend line [format %.1f $value]
        }
        lappend series [list $corner $points]
        lappend lines $line
    }
    return [list $series $lines]
}

# the temperatures at which a row of the values table was judged, lowest first
proc datasheet::temperatures {values row path} {
    set result {}
    foreach pair [dict get $values $row] {
        if {[regexp {temp=(\S+)$} [lindex $pair 0] -> temperature] && $temperature ni $result} {
            lappend result $temperature
        }
    }
    if {$result eq ""} {
        error "$path holds no temperature of the row $row"
    }
    return [lsort -real $result]
}

# the values of one row at one corner and temperature, or of every sample
proc datasheet::value_at {table row where path} {
    if {![dict exists $table $row]} {
        error "$path holds no value of the row $row"
    }
    foreach pair [dict get $table $row] {
        if {[lindex $pair 0] eq $where} {
            return [lindex $pair 1]
        }
    }
    error "$path holds no value of the row $row at $where"
}

# a figure of the post log of every mismatch sample of the levels bench, {sample value} in order
proc datasheet::samples {signoff_folder name} {
    set folders [glob -nocomplain -types d -directory [file join $signoff_folder spec levels] typical_sample_*]
    set result {}
    foreach folder $folders {
        regexp {_(\d+)$} $folder -> sample
        set path [file join $folder post.log]
        set text [read_text $path "post log of a mismatch sample"]
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            error "$path gives no $name"
        }
        if {![is_number $value]} {
            error "$path gives $name = $value"
        }
        lappend result [list $sample $value]
    }
    return [lsort -integer -index 0 $result]
}

# the folder of a bench run, as signoff names it
proc datasheet::run_folder {out bench where} {
    return [file join $out spec $bench [regsub -all {[^A-Za-z0-9_.+-]} $where _]]
}

# row 0 of a levels run: the 16 bitline currents from 5 to 20 kOhm
proc datasheet::level_currents {path} {
    set blocks [wrdata::read $path {res-sweep row v_supply i_supply i_bitline}]
    foreach block $blocks {
        if {[lindex $block 0 2] != 0} {
            continue
        }
        set result {}
        foreach entry $block {
            lassign $entry where ohm row supply current bitline
            lappend result [list [expr {$ohm / 1000.0}] [expr {$bitline * 1e6}]]
        }
        if {[llength $result] != 16} {
            error "row 0 of $path holds [pausense::count [llength $result] level], not 16"
        }
        return $result
    }
    error "$path holds no sweep of row 0"
}

# the rows of a strobe run log; returns the row of least margin as {row settle strobe margin}
proc datasheet::strobe_row {path} {
    set text [read_text $path "strobe run log"]
    set rows {}
    set row ""
    foreach line [split $text \n] {
        if {[regexp {^row (\d+)\s*$} $line -> row]} {
            dict set rows $row {}
        } elseif {$row ne "" && [regexp {^(settle_ns|strobe_ns|margin_pct) = (\S+)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                error "$path gives $name = $value for row $row"
            }
            dict set rows $row $name $value
        }
    }
    if {$rows eq ""} {
        error "$path holds no row of the strobe bench"
    }
    set least ""
    dict for {row figures} $rows {
        foreach name {settle_ns strobe_ns margin_pct} {
            if {![dict exists $figures $name]} {
                error "$path gives no $name for row $row"
            }
        }
        if {$least eq "" || [dict get $figures margin_pct] < [lindex $least 3]} {
            set least [list $row [dict get $figures settle_ns] [dict get $figures strobe_ns] [dict get $figures margin_pct]]
        }
    }
    return $least
}

# half a unit in the last printed digit of a number
proc datasheet::half_digit {text} {
    if {![regexp {^[-+]?[0-9]*\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $text -> decimals exponent]} {
        error "$text is not a number"
    }
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    return [expr {0.5 * 10.0 ** ($exponent - [string length $decimals])}]
}

# v_read at each of the 32 codes of a dac run log, in V
proc datasheet::dac_codes {path} {
    set text [read_text $path "run log of the dac bench"]
    set printed [dict create]
    set figures [dict create]
    set code ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^code ([0-9]+)$} $line -> code]} {
            set code [scan $code %d]
            if {$code > 31} {
                error "$path prints code $code, which the five code inputs cannot give"
            }
            if {[dict exists $printed $code]} {
                error "$path prints code $code twice"
            }
        } elseif {$code ne "" && [regexp {^v\(v_read\) = (\S+)$} $line -> value]} {
            if {![is_number $value]} {
                error "$path gives v(v_read) = $value for code $code"
            }
            dict set printed $code $value
            set code ""
        } elseif {[regexp {^(lowest_code_v|highest_code_v|enabled_current_ua) = (\S+)$} $line -> name value]} {
            if {![is_number $value]} {
                error "$path gives $name = $value"
            }
            dict set figures $name $value
        }
    }
    foreach name {lowest_code_v highest_code_v enabled_current_ua} {
        if {![dict exists $figures $name]} {
            error "$path gives no $name"
        }
    }

    # codes 0 and 31 must give the bench's own lowest_code_v and highest_code_v
    set levels {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $printed $code]} {
            error "$path gives no v(v_read) for code $code"
        }
        lappend levels [dict get $printed $code]
    }
    foreach {code name} {0 lowest_code_v 31 highest_code_v} {
        set figure [dict get $figures $name]
        set level [lindex $levels $code]
        if {abs($level - $figure) > [half_digit $figure] + 1e-7} {
            error "$path gives v_read [format %.7f $level] V at code $code,\
                more than its last digit from $name = $figure"
        }
    }
    return $levels
}

# a dac_column command log: its held and nominal codes, and v_read at the held code by temperature
proc datasheet::held_code {path} {
    set text [read_text $path "command log of the dac_column bench"]
    set result [dict create]
    foreach name {held_code nominal_code} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            error "$path gives no $name"
        }
        if {![regexp {^[0-9]+$} $value] || [scan $value %d] > 31} {
            error "$path gives $name = $value, which is not a code"
        }
        dict set result $name [scan $value %d]
    }
    set levels {}
    foreach {-> temperature value} [regexp -all -line -inline {^held code at (\S+) C: v_read (\S+) V,} $text] {
        if {![is_number $temperature] || ![is_number $value]} {
            error "$path gives v_read $value V at the held code at $temperature C"
        }
        lappend levels [list $temperature $value]
    }
    dict set result levels $levels
    return $result
}

# the section of the V_READ trim DAC from its report: a dict of its run, text and plots
proc datasheet::dac_section {report_path pending v_read} {
    variable corners
    variable dac
    variable code_temperature
    set report [report $report_path "signoff report of $dac"]
    if {[dict get $report name] ne $dac} {
        error "$report_path is the report of [dict get $report name], not of $dac"
    }
    set folder [file dirname $report_path]
    set shown $report_path
    regexp {(?:^|/)(build/signoff/[^/]+/report\.json)$} $report_path -> shown
    set run [run_name $report]
    set rows [rows $report $report_path]
    set values_path [file join $folder spec values.csv]
    set values [values $values_path]
    if {![dict exists $values trim_gain_dac]} {
        error "$values_path holds no value of the row trim_gain_dac"
    }
    set temperatures [temperatures $values trim_gain_dac $values_path]
    set plots {}

    # v_read against code
    set levels {}
    set series {}
    foreach corner $corners {
        set path [file join [run_folder $folder dac "$corner temp=$code_temperature"] run.log]
        set corner_levels [dac_codes $path]
        lappend levels $corner_levels
        set points {}
        set code 0
        foreach level $corner_levels {
            lappend points [list $code $level]
            incr code
        }
        lappend series [list $corner $points]
    }
    set code_rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend code_rows [list $code {*}[lmap corner_levels $levels {format %.4f [lindex $corner_levels $code]}]]
    }
    lappend plots dac_code.svg [svg "v_read of $dac against code at $code_temperature C" "code" "v_read (V)" \
        $series $run {{0 0} {8 8} {16 16} {24 24} {31 31}}]

    # held code of each corner
    set held_rows {}
    foreach corner $corners {
        set held {}
        set nominal {}
        set corner_levels {}
        foreach temperature $temperatures {
            set path [file join [run_folder $folder dac_column "$corner temp=$temperature"] command.log]
            set log [held_code $path]
            lappend held "[dict get $log held_code] at $temperature C"
            lappend nominal [dict get $log nominal_code]
            set level ""
            foreach pair [dict get $log levels] {
                if {[lindex $pair 0] == $temperature} {
                    set level [lindex $pair 1]
                }
            }
            if {$level eq ""} {
                error "$path gives no v_read at the held code at $temperature C"
            }
            lappend corner_levels [format %.4f $level]
        }
        if {[llength [lsort -unique [lmap entry $held {lindex $entry 0}]]] > 1} {
            error "the dac_column runs of $corner hold different codes: [join $held {, }]"
        }
        lappend held_rows [list $corner [lindex $held 0 0] {*}$corner_levels [join $nominal " / "]]
    }

    # trim gain against temperature
    lassign [by_temperature $values trim_gain_dac $corners $temperatures $values_path] series gain_rows
    lappend plots dac_gain.svg [svg "Trim gain of $dac against temperature" "temperature (C)" \
        "trim gain (%)" $series $run]

    lassign [spec_table $rows $pending $dac] spec_rows unmet
    set port_rows {
        {vdd_read supply "read supply"}
        {vss ground "ground"}
        {en input "enable, active high, deasserted in standby"}
        {"code0 to code4" input "code, code0 the least significant bit; code 0 gives the lowest v_read"}
        {v_read "analog output" "MN1 gate bias of every row of the column, at vss while en is deasserted"}
    }
    set degrees [lmap temperature $temperatures {string cat $temperature " C"}]
    set spoken [expr {[llength $degrees] > 1 ? "[join [lrange $temperatures 0 end-1] {, }] and [lindex $temperatures end] C" : [lindex $degrees 0]}]

    set text [string cat "## V_READ trim DAC\n\n" \
        "$dac drives v_read of the column from a string of 32 rppd taps across vdd_read, " \
        "through one selector a tap that a 5-to-32 decoder chooses, with an output capacitor to vss. " \
        "Each process corner holds one code at every temperature. " \
        "The code changes only while every row enable and the replica enable are deasserted, " \
        "and after en is asserted the first row is asserted only after the wake time. " \
        "After a code change, as after en is asserted, the first row is asserted only after the wake time; " \
        "a read sooner after a change across the code range is failing. " \
        "Reads are specified at the held code and at the code nearest the nominal V_READ. " \
        "At the lowest codes the strobe comes before the 20 kOhm level has settled, so reads there are failing.\n\n" \
        "Every figure of this section is taken from the $run (report $shown and the bench runs beside it).\n\n" \
        "### Ports\n\n" [table {port direction function} $port_rows] "\n\n" \
        "### Specification\n\n" \
        "Each row gives the worst figure of the run and where it occurred. Stretch rows gate nothing.\n\n" \
        [table {row limit "worst figure" where values status} $spec_rows] "\n\n" \
        "Table from the $run.\n\n" \
        "### Codes\n\n" \
        "v_read of the enabled DAC without load at each code at $code_temperature C, in V, " \
        "with each corner at its supply of the operating conditions.\n\n" \
        [table [concat code $corners] $code_rows] "\n\n" \
        "Table from the dac runs of the $run.\n\n" \
        "!\[v_read against code\](datasheet/dac_code.svg)\n\n" \
        "### Held codes\n\n" \
        "Each corner holds one code at $spoken, chosen at its supply by the dac_column bench with the column as the load. " \
        "The nominal code is the code whose v_read lies nearest V_READ = $v_read V at each temperature, " \
        "and the trim gain is the gain in the column's smallest step from the nominal code to the held code.\n\n" \
        [table [list corner "held code" {*}[lmap degree $degrees {string cat "v_read at " $degree " (V)"}] \
            "nominal code at [join $temperatures { / }] C"] $held_rows] "\n\n" \
        "The trim gain at each corner and temperature, in %:\n\n" \
        [table [concat corner $degrees] $gain_rows] "\n\n" \
        "Tables from the dac_column runs of the $run.\n\n" \
        "!\[trim gain against temperature\](datasheet/dac_gain.svg)\n\n" \
        "### Unmet rows\n\n" \
        [expr {$unmet eq "" ? "Every row of the DAC's run is met.\n" : "[table {row reason} $unmet]\n"}]]
    return [dict create run $run shown $shown text $text plots $plots]
}

# the corners of the locked limits: a list of dicts of name, process, res and vdd
proc datasheet::limit_corners {path} {
    set text [read_text $path "limits file"]
    set corners {}
    set corner ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {$corner ne ""} {
                lappend corners $corner
            }
            set corner [dict create res typ]
        } elseif {[string match {\[*} $line]} {
            if {$corner ne ""} {
                lappend corners $corner
            }
            set corner ""
        } elseif {$corner ne "" && [regexp {^(name|process|res|vdd) = "?([^"]*)"?$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    if {$corner ne ""} {
        lappend corners $corner
    }
    foreach corner $corners {
        foreach key {name process vdd} {
            if {![dict exists $corner $key]} {
                error "a corner of $path has no $key"
            }
        }
    }
    if {$corners eq ""} {
        error "$path holds no corner"
    }
    return $corners
}

proc datasheet::lef_size {path} {
    set text [read_text $path "LEF view"]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
            || ![is_number $width] || ![is_number $height]} {
        error "$path gives no SIZE of its macro"
    }
    return [list $width $height]
}

# rows of a pending list, a dict of key to reason
proc datasheet::pending {path} {
    set text [read_text $path "pending list"]
    set rows [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        dict set rows $key $reason
    }
    return $rows
}

proc datasheet::pending_reason {pending name {block read_column}} {
    foreach key [list $block:spec:$name pausense:stretch:$name] {
        if {[dict exists $pending $key]} {
            return [dict get $pending $key]
        }
    }
    return ""
}

# tick marks of an axis: a step of 1, 2 or 5 times a power of ten, about five to a span
proc datasheet::ticks {low high} {
    if {$high <= $low} {
        set high [expr {$low + 1.0}]
    }
    set raw [expr {($high - $low) / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set first [expr {floor($low / $step) * $step}]
    set last [expr {ceil($high / $step) * $step}]
    set result {}
    for {set index 0} {$first + $index * $step <= $last + 0.5 * $step} {incr index} {
        lappend result [expr {$first + $index * $step}]
    }
    return $result
}

proc datasheet::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# a line plot: series is a list of {label points}, each point {x y}; labels, when given,
# is a list of {x text} that replaces the numbers of the x axis
proc datasheet::svg {title xlabel ylabel series run {labels {}}} {
    variable colours
    set width 640
    set height 400
    set left 70
    set right 170
    set top 40
    set bottom 70
    set xs {}
    set ys {}
    foreach entry $series {
        foreach point [lindex $entry 1] {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
    }
    if {$xs eq ""} {
        error "the plot \"$title\" has no point"
    }
    set xticks [ticks [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    if {$labels ne ""} {
        set xticks {}
        foreach label $labels {
            lappend xticks [lindex $label 0]
        }
        set xlow [expr {[lindex $xticks 0] - 0.5}]
        set xhigh [expr {[lindex $xticks end] + 0.5}]
    } else {
        set xlow [lindex $xticks 0]
        set xhigh [lindex $xticks end]
    }
    set yticks [ticks [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    set ylow [lindex $yticks 0]
    set yhigh [lindex $yticks end]
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set x_of [list apply {{x low high left span} {format %.1f [expr {$left + ($x - $low) / ($high - $low) * $span}]}}]
    set y_of [list apply {{y low high top span} {format %.1f [expr {$top + $span - ($y - $low) / ($high - $low) * $span}]}}]

    set lines {}
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "<title>[escape "$title, $run"]</title>"
    lappend lines "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend lines "<text x=\"$left\" y=\"22\" font-size=\"14\">[escape $title]</text>"

    # axes and grid
    set x0 $left
    set x1 [expr {$left + $plot_width}]
    set y0 $top
    set y1 [expr {$top + $plot_height}]
    lappend lines "<rect x=\"$x0\" y=\"$y0\" width=\"$plot_width\" height=\"$plot_height\" fill=\"none\" stroke=\"black\"/>"
    foreach tick $yticks {
        set y [{*}$y_of $tick $ylow $yhigh $top $plot_height]
        lappend lines "<line x1=\"$x0\" y1=\"$y\" x2=\"$x1\" y2=\"$y\" stroke=\"#dddddd\"/>"
        lappend lines "<text x=\"[expr {$x0 - 6}]\" y=\"[format %.1f [expr {$y + 4}]]\" text-anchor=\"end\">[format %g $tick]</text>"
    }
    foreach tick $xticks {
        set x [{*}$x_of $tick $xlow $xhigh $left $plot_width]
        set text [format %g $tick]
        foreach label $labels {
            if {[lindex $label 0] == $tick} {
                set text [lindex $label 1]
            }
        }
        lappend lines "<line x1=\"$x\" y1=\"$y0\" x2=\"$x\" y2=\"$y1\" stroke=\"#dddddd\"/>"
        lappend lines "<text x=\"$x\" y=\"[expr {$y1 + 16}]\" text-anchor=\"middle\">[escape $text]</text>"
    }
    lappend lines "<text x=\"[expr {$left + $plot_width / 2}]\" y=\"[expr {$y1 + 36}]\" text-anchor=\"middle\">[escape $xlabel]</text>"
    lappend lines "<text x=\"16\" y=\"[expr {$top + $plot_height / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 16 [expr {$top + $plot_height / 2}])\">[escape $ylabel]</text>"
    lappend lines "<text x=\"$left\" y=\"[expr {$height - 10}]\" font-size=\"10\" fill=\"#555555\">[escape $run]</text>"

    # series with their legend
    set index 0
    foreach entry $series {
        lassign $entry label points
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set coordinates {}
        foreach point $points {
            set x [{*}$x_of [lindex $point 0] $xlow $xhigh $left $plot_width]
            set y [{*}$y_of [lindex $point 1] $ylow $yhigh $top $plot_height]
            lappend coordinates $x,$y
            lappend lines "<circle cx=\"$x\" cy=\"$y\" r=\"2.5\" fill=\"$colour\"/>"
        }
        if {[llength $points] > 1} {
            lappend lines "<polyline points=\"[join $coordinates { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
        }
        set y [expr {$top + 10 + 16 * $index}]
        lappend lines "<line x1=\"[expr {$x1 + 12}]\" y1=\"$y\" x2=\"[expr {$x1 + 32}]\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"2\"/>"
        lappend lines "<text x=\"[expr {$x1 + 38}]\" y=\"[expr {$y + 4}]\">[escape $label]</text>"
        incr index
    }
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}

proc datasheet::cell {value} {
    if {[string trim $value] eq ""} {
        error "a cell of the datasheet would be empty"
    }
    return [string map {| \\|} $value]
}

proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        set cells {}
        foreach value $row {
            lappend cells [cell $value]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# "fast temp=0 sample 9" as "fast, 0 C, sample 9"; other places as signoff gives them
proc datasheet::where_text {where} {
    if {[regexp {^(\S+) temp=(\S+)( sample (\d+))?$} $where -> corner temperature -> sample]} {
        return [expr {$sample eq "" ? "$corner, $temperature C" : "$corner, $temperature C, sample $sample"}]
    }
    if {[regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
        return "$corner, sample $sample"
    }
    return $where
}

# counts of values in bins of a given width, as {centre count} points
proc datasheet::histogram {numbers width} {
    set counts [dict create]
    foreach number $numbers {
        dict incr counts [expr {int(floor($number / $width))}]
    }
    set bins [lsort -integer [dict keys $counts]]
    set points {}
    for {set bin [expr {[lindex $bins 0] - 1}]} {$bin <= [lindex $bins end] + 1} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend points [list [expr {($bin + 0.5) * $width}] $count]
    }
    return $points
}

# the rows of a specification table and the unmet rows with their reasons, of one block
proc datasheet::spec_table {rows pending block} {
    set spec_rows {}
    set unmet {}
    foreach row $rows {
        set name [dict get $row name]
        set label [expr {[dict get $row stretch] ? "$name (stretch)" : $name}]
        set status [expr {[dict get $row met] ? ([dict exists $row limits] && [dict get $row limits] eq "no limit" ? "measured" : "met") : "not met"}]
        if {[dict exists $row worst]} {
            set figure [string trim "[format %.6g [dict get $row worst]] [dict get $row unit]"]
            set spread [expr {[dict get $row count] > 1 ? "[dict get $row count] values, [format %.6g [dict get $row least]] to [format %.6g [dict get $row greatest]]" : "1 value"}]
            set bar [dict get $row limits]
            if {$bar ne "no limit" && [dict get $row unit] ne ""} {
                append bar " " [dict get $row unit]
            }
            lappend spec_rows [list $label $bar $figure [where_text [dict get $row where]] $spread $status]
        } else {
            lappend spec_rows [list $label "see reason" "not measured" "nowhere" "none" $status]
        }
        if {![dict get $row met]} {
            set reason [pending_reason $pending $name $block]
            if {$reason eq ""} {
                set reason [expr {[dict exists $row reason] ? [dict get $row reason] : "not listed in signoff/pending"}]
            }
            lappend unmet [list $label $reason]
        }
    }
    return [list $spec_rows $unmet]
}

proc datasheet::main {root report_path out} {
    variable corners
    variable dac
    set report_path [file normalize $report_path]
    set report [report $report_path]
    set signoff_folder [file dirname $report_path]
    set shown [pausense::relative $root $report_path]
    regexp {(?:^|/)(build/signoff/[^/]+/report\.json)$} $report_path -> shown
    set run [run_name $report]
    set rows [rows $report $report_path]
    set values_path [file join $signoff_folder spec values.csv]
    set values [values $values_path]
    set sizing [netlist::read_dict [file join $root design sizing.tcl] sizing]
    set replica [netlist::read_dict [file join $root design replica.tcl] replica]
    set limit_corners [limit_corners [file join $root signoff read_column.limits.toml]]
    set pending [pending [file join $root signoff pending]]
    lassign [lef_size [file join $root views read_column.lef]] column_width column_height

    # the DAC's report in the sibling folder of the column's
    set dac_path [file join [file dirname $signoff_folder] $dac report.json]
    set dac_part [dac_section $dac_path $pending [dict get $sizing v_read]]

    # points of the levels bench
    set temperatures [temperatures $values min_step $values_path]
    set plots {}

    # read current against level
    set series {}
    foreach corner $corners {
        foreach temperature $temperatures {
            set where "$corner temp=$temperature"
            set path [file join [run_folder $signoff_folder levels $where] levels.dat]
            lappend series [list "$corner, $temperature C" [level_currents $path]]
        }
    }
    lappend plots current.svg [svg "Read current of row 0 against level" "stored level (kOhm)" \
        "bitline current (uA)" $series $run]

    # smallest step against temperature
    lassign [by_temperature $values min_step $corners $temperatures $values_path] series step_rows
    lappend plots step.svg [svg "Smallest step of the column against temperature" "temperature (C)" \
        "smallest step (nA)" $series $run]

    # strobe and settling against corner
    set settle {}
    set strobe {}
    set labels {}
    set timing_rows {}
    set index 0
    foreach corner $corners {
        foreach temperature $temperatures {
            set where "$corner temp=$temperature"
            lassign [strobe_row [file join [run_folder $signoff_folder strobe $where] run.log]] row settle_ns strobe_ns margin
            lappend settle [list $index $settle_ns]
            lappend strobe [list $index $strobe_ns]
            lappend labels [list $index "[string index $corner 0] $temperature"]
            lappend timing_rows [list $corner "$temperature C" $row [format %.2f $settle_ns] [format %.2f $strobe_ns] [format %.1f $margin]]
            incr index
        }
    }
    lappend plots timing.svg [svg "Settling and strobe of the row of least margin" "corner and temperature (C)" \
        "time from rep_readb (ns)" [list [list settling $settle] [list strobe $strobe]] $run $labels]

    # strobe during a supply ramp against its receiver
    set ramp_rows {}
    foreach corner $corners {
        foreach temperature $temperatures {
            set where "$corner temp=$temperature"
            set figures {}
            foreach row {strobe_ramp_peak strobe_receiver_threshold strobe_ramp} {
                lappend figures [format %.3f [value_at $values $row $where $values_path]]
            }
            lappend ramp_rows [list $corner "$temperature C" {*}$figures]
        }
    }

    # mismatch spread at both ends
    set series {}
    set spread_rows {}
    foreach {row name label} {mc_sigma_5k i_read_5k_na "5 kOhm" mc_sigma_20k i_read_20k_na "20 kOhm"} {
        set samples [samples $signoff_folder $name]
        set count ""
        foreach one $rows {
            if {[dict get $one name] eq $row && [dict exists $one where]} {
                regexp {of (\d+) samples} [dict get $one where] -> count
            }
        }
        if {$count eq ""} {
            error "$report_path gives no sample count of the row $row"
        }
        if {[llength $samples] != $count} {
            error "the report gives $row over [pausense::count $count sample], but the folder beside it holds\
                [pausense::count [llength $samples] {mismatch run}] of the levels bench"
        }
        set sum 0.0
        foreach pair $samples {
            set sum [expr {$sum + [lindex $pair 1]}]
        }
        set mean [expr {$sum / [llength $samples]}]
        set offsets {}
        set least ""
        set greatest ""
        foreach pair $samples {
            set offset [expr {[lindex $pair 1] - $mean}]
            lappend offsets $offset
            if {$least eq "" || $offset < $least} {
                set least $offset
            }
            if {$greatest eq "" || $offset > $greatest} {
                set greatest $offset
            }
        }
        lappend series [list $label [histogram $offsets 20.0]]
        lappend spread_rows [list $label [llength $samples] [format %.1f $mean] [format %.1f $least] [format %.1f $greatest]]
    }
    lappend plots mismatch.svg [svg "Read current of row 0 over the mismatch samples" "offset from the mean, 20 nA bins (nA)" \
        "samples" $series $run]

    # specification table
    lassign [spec_table $rows $pending read_column] spec_rows unmet

    foreach key [dict keys $pending] {
        if {[regexp {^pausense:stretch:(.+)$} $key -> name] && $name ni [lmap one $rows {dict get $one name}]} {
            lappend unmet [list "$name (stretch)" [dict get $pending $key]]
        }
    }

    # goals of the run
    set goal_rows {}
    foreach name [lsort [dict keys [dict get $report figures]]] {
        if {[string match mc_spacing* $name]} {
            lappend goal_rows [list $name [format %.3f [dict get $report figures $name]]]
        }
    }

    set corner_rows {}
    foreach corner $limit_corners {
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] [dict get $corner res] \
            "[dict get $corner vdd] V" "[join $temperatures {, }] C"]
    }

    set sizing_rows {}
    foreach {device key} {MP1 mp1 MN1 mn1 MN2 mn2 "clear device" clear "compensation device" comp} {
        lappend sizing_rows [list $device "[dict get $sizing ${key}_w] / [dict get $sizing ${key}_l]"]
    }
    lappend sizing_rows [list "replica rppd" "[dict get $replica rppd_w] / [dict get $replica rppd_l]"]
    lappend sizing_rows [list "replica gate load, each of [dict get $replica rep_loads]" \
        "[dict get $replica rep_load_w] / [dict get $replica rep_load_l]"]

    set stage_area ""
    if {[dict exists $report figures spec.stage_area]} {
        set stage_area [format %.1f [dict get $report figures spec.stage_area]]
    } else {
        error "$report_path has no figure spec.stage_area"
    }

    set port_rows {
        {vdd_read supply "read supply"}
        {vss ground "ground"}
        {v_read "analog input" "MN1 gate bias of every row"}
        {"v_readb0 to v_readb7" input "row enables, active low"}
        {rep_readb input "replica enable, active low, asserted with the row enable"}
        {"mem_a0 to mem_a7, mem_b0 to mem_b7" analog "the two pins of each row's stored resistance"}
        {bl "analog output" "bitline, to the quantiser input"}
        {body "analog input" "MN2 body of every row and of the replica"}
        {strobe output "rises when the read row's current has settled"}
    }

    set text [string cat "# read_column datasheet\n\n" \
        "read_column is the read path of a 4-bit resistive synaptic memory in IHP SG13G2. " \
        "It holds eight rows of the current-controlled 3T1R read stage with their row drivers on one bitline, " \
        "and a replica column whose strobe rises when the read row's current has settled. " \
        "A read asserts one row enable and rep_readb together, and the quantiser samples bl on the rising strobe. " \
        "MN1's gate is biased at V_READ = [dict get $sizing v_read] V, and the chain holds [pausense::count [dict get $replica chain_stages] stage].\n\n" \
        "Every figure below is taken from the $run (report $shown and the bench runs beside it), " \
        "and those of the section V_READ trim DAC from the [dict get $dac_part run] " \
        "(report [dict get $dac_part shown] and the bench runs beside it). " \
        "This file is written by pausense datasheet and is not edited.\n\n" \
        "## Ports\n\n" [table {port direction function} $port_rows] "\n\n" \
        "## Sizing\n\n" "Widths and lengths are in um, from design/sizing.tcl and design/replica.tcl.\n\n" \
        [table {device "W / L"} $sizing_rows] "\n\n" \
        "## Operating conditions\n\n" \
        "Every row is judged on the extracted column at the corners below. " \
        "The bitline is terminated at 0.3 V behind 10 kOhm and loaded by 100 fF, and v_read is fed through 20 kOhm with 0.5 pF to vss.\n\n" \
        [table {corner process rppd supply temperatures} $corner_rows] "\n\n" \
        "## Specification\n\n" \
        "Each row gives the worst figure of the run and where it occurred. Stretch rows gate nothing.\n\n" \
        [table {row limit "worst figure" where values status} $spec_rows] "\n\n" \
        "Table from the $run.\n\n" \
        "The smallest step at each corner and temperature, in nA:\n\n" \
        [table [concat corner [lmap temperature $temperatures {string cat $temperature " C"}]] $step_rows] "\n\n" \
        "Table from the levels runs of the $run.\n\n" \
        "!\[read current against level\](datasheet/current.svg)\n\n" \
        "!\[smallest step against temperature\](datasheet/step.svg)\n\n" \
        "## Timing\n\n" \
        "Times are taken from the falling edge of rep_readb in the strobe bench, for the row of least margin at each point. " \
        "Both enables must stay deasserted for at least 30 ns between reads.\n\n" \
        [table {corner temperature row "settling (ns)" "strobe (ns)" "margin (%)"} $timing_rows] "\n\n" \
        "Table from the strobe runs of the $run.\n\n" \
        "!\[settling and strobe against corner\](datasheet/timing.svg)\n\n" \
        "## Power-up\n\n" \
        "The supply is ramped from 0 V in 10 ns, 100 ns and 1 us with every enable following it and the source of v_read at 0 V. " \
        "The table gives the highest strobe voltage over the three ramps, up to 100 ns after the supply has reached its final value, " \
        "and the switching threshold of an inverter of the chain's gates at the supply where the strobe is highest, which stands in for the strobe's receiver. " \
        "The headroom is the least over the ramps of that threshold less the strobe, and the stretch row strobe_ramp holds it against 0 V. The receiver is a stand-in while the quantiser is not designed, and a receiver powered from the ramping supply can see the strobe, so the quantiser must ignore it until the supply is up.\n\n" \
        [table {corner temperature "highest strobe (V)" "receiver threshold (V)" "headroom (V)"} $ramp_rows] "\n\n" \
        "Table from the ramp runs of the $run.\n\n" \
        "## Mismatch\n\n" \
        "The read current of row 0 was simulated in every mismatch sample at the typical corner. " \
        "The offsets are from the mean of the samples, in nA.\n\n" \
        [table {level samples "mean (nA)" "least offset" "greatest offset"} $spread_rows] "\n\n" \
        "Table from the mismatch runs of the levels bench in the $run.\n\n" \
        [expr {$goal_rows eq "" ? "" : "[table {goal {spacing (sigma)}} $goal_rows]\n\n"}] \
        "!\[mismatch spread at both level ends\](datasheet/mismatch.svg)\n\n" \
        "## Area\n\n" \
        [table {item value} [list [list "read stage bounding box" "$stage_area um2"] \
            [list "column, from views/read_column.lef" "[format %.2f $column_width] by [format %.2f $column_height] um"]]] "\n\n" \
        "The read stage's area is from the $run.\n\n" \
        "## Unmet rows\n\n" \
        [expr {$unmet eq "" ? "Every row of the run is met.\n" : "[table {row reason} $unmet]\n"}] "\n" \
        [dict get $dac_part text]]
    lappend plots {*}[dict get $dac_part plots]

    set sources "$shown and [dict get $dac_part shown]"
    set files [list [list [file join $out datasheet.md] \
        "<!-- written by pausense datasheet from $sources -->" "\n$text"]]
    foreach {name svg} $plots {
        lappend files [list [file join $out datasheet $name] \
            "<!-- written by pausense datasheet from $sources -->" $svg]
    }
    pausense::write_files $files
    puts "pausense datasheet: wrote [file join $out datasheet.md] and [expr {[llength $plots] / 2}] plots from $sources"
}

# the committed datasheet against the one written from this commit's sign-off: the same
# run and the same text, plots included; returns the differences, none when both agree
proc datasheet::compare {committed built} {
    set differences {}
    foreach name [lsort -unique [concat [files_of $committed] [files_of $built]]] {
        set old [file join $committed $name]
        set new [file join $built $name]
        if {![file exists $old]} {
            lappend differences "$name is not committed"
            continue
        }
        if {![file exists $new]} {
            lappend differences "$name was not written from this sign-off"
            continue
        }
        set old_text [read_text $old "committed datasheet"]
        set new_text [read_text $new "datasheet of this sign-off"]
        if {$old_text eq $new_text} {
            continue
        }
        set old_run [runs_of $old_text]
        set new_run [runs_of $new_text]
        if {$old_run ne $new_run} {
            lappend differences "$name names the [expr {$old_run eq "" ? "no run" : $old_run}], and this commit's sign-off is the [expr {$new_run eq "" ? "no run" : $new_run}]"
            continue
        }
        set line 1
        foreach a [split $old_text \n] b [split $new_text \n] {
            if {$a ne $b} {
                break
            }
            incr line
        }
        lappend differences "$name differs from line $line"
    }
    return $differences
}

# the runs that a datasheet or plot names, in order and each once
proc datasheet::runs_of {text} {
    set result {}
    foreach run [regexp -all -inline {signoff run of \S+, verdict \S+, inputs [0-9a-f]+} $text] {
        if {$run ni $result} {
            lappend result $run
        }
    }
    return [join $result " and the "]
}

# datasheet.md and the plots of datasheet/ under a folder, relative to it
proc datasheet::files_of {folder} {
    if {![file isdirectory $folder]} {
        error "no datasheet folder $folder"
    }
    set result {}
    if {[file exists [file join $folder datasheet.md]]} {
        lappend result datasheet.md
    }
    foreach path [lsort [glob -nocomplain -directory [file join $folder datasheet] *.svg]] {
        lappend result [file join datasheet [file tail $path]]
    }
    return $result
}
