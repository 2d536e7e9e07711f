package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases datasheet]
set fixtures [dict create read_column [file join $root tests fixtures datasheet] \
    vread_dac [file join $cases fixture vread_dac]]
set runs [makeDirectory datasheet_runs]
foreach library {common netlist datasheet} {
    source [file join $root lib pausense $library.tcl]
}

# every file under a folder, as paths relative to it
proc files_under {folder {prefix {}}} {
    set result {}
    foreach path [glob -nocomplain -directory $folder *] {
        set relative [file join {*}$prefix [file tail $path]]
        if {[file isdirectory $path]} {
            lappend result {*}[files_under $path [file split $relative]]
        } else {
            lappend result $relative
        }
    }
    return $result
}

# exit status, output and datasheet of pausense datasheet on the fixtures, the column's and the
# DAC's side by side as signoff writes them, with the case's files over them and those named
# in its drop removed
proc datasheet {name} {
    global root fixtures cases runs
    set run [file join $runs $name]
    file delete -force $run
    dict for {block fixture} $fixtures {
        foreach relative [files_under $fixture] {
            file mkdir [file dirname [file join $run $block $relative]]
            file copy [file join $fixture $relative] [file join $run $block $relative]
        }
    }
    foreach relative [files_under [file join $cases $name]] {
        if {$relative ne "drop"} {
            file mkdir [file dirname [file join $run $relative]]
            file copy -force [file join $cases $name $relative] [file join $run $relative]
        }
    }
    if {[file exists [file join $cases $name drop]]} {
        set channel [open [file join $cases $name drop]]
        foreach relative [split [string trim [read $channel]] \n] {
            file delete [file join $run $relative]
        }
        close $channel
    }
    set out [file join $run out]
    set status [catch {exec [info nameofexecutable] [file join $root bin pausense] datasheet \
        [file join $run read_column report.json] $out 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set text ""
    if {[file exists [file join $out datasheet.md]]} {
        set channel [open [file join $out datasheet.md]]
        set text [read $channel]
        close $channel
    }
    return [list $status $output $text [lsort [files_under $out]]]
}

proc line {text start} {
    foreach line [split $text \n] {
        if {[string first $start $line] == 0} {
            return $line
        }
    }
    return "no line $start"
}

proc section {text heading} {
    set from [string first "## $heading\n" $text]
    if {$from < 0} {
        return "no section $heading"
    }
    set to [string first "\n## " $text [expr {$from + 3}]]
    return [string range $text $from [expr {$to < 0 ? "end" : $to}]]
}

test datasheet-1.1 {the fixtures give the datasheet and its six plots} -body {
    lassign [datasheet base] status output text files
    list $status [string match "<!-- written by pausense datasheet from *datasheet_runs/base/read_column/report.json\
        and *datasheet_runs/base/vread_dac/report.json -->" [lindex [split $text \n] 0]] $files
} -result {0 1 {datasheet.md datasheet/current.svg datasheet/dac_code.svg datasheet/dac_gain.svg datasheet/mismatch.svg datasheet/step.svg datasheet/timing.svg}}

test datasheet-1.2 {rows give the worst figure, where it occurred and the report's status} -body {
    lassign [datasheet base] status output text
    list [line $text "| min_step |"] [line $text "| trim_gain (stretch) |"] [line $text "| stage_area (stretch) |"]
} -result {{| min_step | at least 40 nA | 181.363 nA | fast, 85 C | 9 values, 181.36 to 228.11 | met |} {| trim_gain (stretch) | at least 20 % | 19.4518 % | fast, 0 C | 9 values, 19.452 to 86.494 | not met |} {| stage_area (stretch) | at most 400 um2 | 284.76 um2 | the bounding box of read_stage | 1 value | met |}}

test datasheet-1.3 {the run is named in the text and in every plot} -body {
    lassign [datasheet base] status output text
    set run [expr {[regexp {signoff run of read_column, verdict OPEN, inputs [0-9a-f]{12}} $text run] ? $run : "none"}]
    set named {}
    foreach plot {current mismatch step timing} {
        set channel [open [file join $::runs base out datasheet $plot.svg]]
        lappend named [expr {[string first $run [read $channel]] >= 0}]
        close $channel
    }
    list [string match "signoff run*" $run] $named
} -result {1 {1 1 1 1}}

# the fixture's report misses strobe_margin_mc and trim_gain, which the project's signoff/pending
# no longer lists since the column was signed again, nor mc_spacing since the column with three
# chain stages was signed, while it lists strobe_ramp
test datasheet-1.4 {the unmet rows carry the reason of the pending list, and say so where it has none} -body {
    lassign [datasheet base] status output text
    set unmet [section $text "Unmet rows"]
    list [string match "*| strobe_margin_mc (stretch) | not listed in signoff/pending |*" $unmet] \
        [string match "*| trim_gain (stretch) | not listed in signoff/pending |*" $unmet] \
        [string match "*mc_spacing*" $unmet] \
        [string match "*| strobe_ramp (stretch) | unmet at every locked point*" $unmet] [string match "*min_step*" $unmet]
} -result {1 1 0 1 0}

test datasheet-1.5 {the power-up table gives the strobe, the threshold and the headroom at each point} -body {
    lassign [datasheet base] status output text
    set section [section $text "Power-up"]
    list $status [line $section "| corner |"] [line $section "| typical | 27 C |"] [line $section "| slow | 0 C |"] \
        [line $section "| fast | 85 C |"] [regexp -all -line {^\| (typical|slow|fast) \| } $section]
} -result {0 {| corner | temperature | highest strobe (V) | receiver threshold (V) | headroom (V) |} {| typical | 27 C | 0.441 | 0.330 | -0.111 |} {| slow | 0 C | 0.513 | 0.379 | -0.134 |} {| fast | 85 C | 0.344 | 0.271 | -0.072 |} 9}

# limits
test datasheet-2.1 {a binding row just past its limit is printed as not met} -body {
    lassign [datasheet past_limit] status output text
    list $status [line $text "| min_step |"] [line [section $text "Unmet rows"] "| min_step |"]
} -result {0 {| min_step | at least 40 nA | 39.999 nA | slow, 85 C | 9 values, 39.999 to 228.11 | not met |} {| min_step | not listed in signoff/pending |}}

test datasheet-2.2 {a binding row on its limit is met} -body {
    lassign [datasheet at_limit] status output text
    list $status [line $text "| min_step |"]
} -result {0 {| min_step | at least 40 nA | 40 nA | slow, 85 C | 9 values, 40 to 228.11 | met |}}

test datasheet-2.3 {a stretch row just past its limit is printed as not met} -body {
    lassign [datasheet stretch_past_limit] status output text
    list $status [line $text "| body_gain (stretch) |"]
} -result {0 {| body_gain (stretch) | at least 10 % | 9.999 % | slow, 0 C | 9 values, 9.999 to 33.895 | not met |}}

# picks
test datasheet-3.1 {the row of least strobe margin, first in the log} -body {
    lassign [datasheet least_margin_first] status output text
    list $status [line $text "| fast | 0 C |"]
} -result {0 {| fast | 0 C | 0 | 19.39 | 22.12 | 11.0 |}}

test datasheet-3.2 {the row of least strobe margin, last in the log} -body {
    lassign [datasheet least_margin_last] status output text
    list $status [line $text "| fast | 0 C |"]
} -result {0 {| fast | 0 C | 7 | 19.76 | 22.12 | 11.0 |}}

# means and offsets computed apart with Python's statistics module
test datasheet-3.3 {the mismatch spread of the fixture} -body {
    lassign [datasheet base] status output text
    line $text "| 5 kOhm |"
} -result {| 5 kOhm | 12 | 15835.3 | -65.3 | 51.3 |}

test datasheet-3.4 {the greatest mismatch offset in the first sample} -body {
    lassign [datasheet offset_first] status output text
    list $status [line $text "| 5 kOhm |"]
} -result {0 {| 5 kOhm | 12 | 15918.6 | -148.6 | 962.6 |}}

test datasheet-3.5 {the greatest mismatch offset in the last sample} -body {
    lassign [datasheet offset_last] status output text
    list $status [line $text "| 5 kOhm |"]
} -result {0 {| 5 kOhm | 12 | 15918.6 | -148.6 | 967.9 |}}

# refused inputs: exit 1 with a message, and nothing written
set refusals {
    no_report {cannot read the signoff report */no_report/read_column/report.json}
    no_spec {*/no_spec/read_column/report.json has no spec check, so the run judged no row of the specification}
    garbled_figure {the figure spec.min_step of * is not a number: 181.3x28}
    garbled_item {the spec item min_step of * reads "181.3628 nA at fast temp=85; *", which is not a figure with its limits}
    garbled_json {*/garbled_json/read_column/report.json is not a JSON report: *}
    no_items {the spec check of * has no items}
    garbled_value {*/values.csv line 10 is not a row, a place and a number: min_step,fast temp=85,18l.3628,nA,layout}
    missing_point {*/values.csv holds no value of the row min_step at slow temp=27}
    no_levels {cannot read */slow_temp_27/levels.dat}
    no_margin {*typical_temp_27/run.log gives no margin_pct for row 0}
    garbled_settle {*typical_temp_27/run.log gives settle_ns = 2o.* for row 0}
    missing_sample {cannot read the post log of a mismatch sample */typical_sample_12/post.log}
    extra_sample {the report gives mc_sigma_5k over 12 samples, but the folder beside it holds 13 mismatch runs of the levels bench}
    garbled_sample {*/typical_sample_3/post.log gives i_read_20k_na = nan11820.103}
    no_ramp {*/values.csv holds no value of the row strobe_ramp_peak}
    missing_ramp_point {*/values.csv holds no value of the row strobe_receiver_threshold at fast temp=85}
    garbled_ramp {*/values.csv line 14 is not a row, a place and a number: strobe_ramp,slow temp=0,-O.134095,V,layout}
}
set number 0
foreach {name message} $refusals {
    incr number
    test datasheet-4.$number "$name is refused with a message" -body {
        lassign [datasheet $name] status output text files
        list $status [string match "pausense datasheet: $message" $output] $files [expr {[string match "pausense datasheet: $message" $output] ? "" : $output}]
    } -result {1 1 {} {}}
}

test datasheet-5.1 {three arguments are a usage error} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin pausense] datasheet a b c 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string match "usage: pausense *" $output]
} -result {1 1}

# the committed datasheet against the one of a sign-off
proc sheet {name run {extra ""} {plots {current step}}} {
    global scratch_sheets
    set folder [file join $scratch_sheets $name]
    file delete -force $folder
    file mkdir [file join $folder datasheet]
    set channel [open [file join $folder datasheet.md] w]
    puts $channel "# read_column\n\nEvery figure is taken from the signoff run of read_column, verdict OPEN, inputs $run.\n$extra"
    close $channel
    foreach plot $plots {
        set channel [open [file join $folder datasheet $plot.svg] w]
        puts $channel "<svg><text>signoff run of read_column, verdict OPEN, inputs $run</text></svg>"
        close $channel
    }
    return $folder
}
set scratch_sheets [makeDirectory sheets]

test datasheet-5.1 {the same run and text agree} -body {
    datasheet::compare [sheet a 3ffe4a72431f] [sheet b 3ffe4a72431f]
} -result {}

test datasheet-5.2 {another run is named with both digests, in both orders} -body {
    list [lindex [datasheet::compare [sheet a 3ffe4a72431f] [sheet b 4356189edd78]] 0] \
        [lindex [datasheet::compare [sheet a 4356189edd78] [sheet b 3ffe4a72431f]] 0]
} -result {{datasheet.md names the signoff run of read_column, verdict OPEN, inputs 3ffe4a72431f, and this commit's sign-off is the signoff run of read_column, verdict OPEN, inputs 4356189edd78} {datasheet.md names the signoff run of read_column, verdict OPEN, inputs 4356189edd78, and this commit's sign-off is the signoff run of read_column, verdict OPEN, inputs 3ffe4a72431f}}

test datasheet-5.3 {the same run with another figure names the line} -body {
    datasheet::compare [sheet a 3ffe4a72431f "| min_step | 172.8 |"] [sheet b 3ffe4a72431f "| min_step | 172.9 |"]
} -result {{datasheet.md differs from line 4}}

test datasheet-5.4 {a plot missing on either side is named} -body {
    list [datasheet::compare [sheet a 3ffe4a72431f "" {current}] [sheet b 3ffe4a72431f]] \
        [datasheet::compare [sheet a 3ffe4a72431f] [sheet b 3ffe4a72431f "" {current}]]
} -result {{{datasheet/step.svg is not committed}} {{datasheet/step.svg was not written from this sign-off}}}

test datasheet-5.5 {a missing folder fails} -body {
    datasheet::compare [sheet a 3ffe4a72431f] [file join $scratch_sheets none]
} -returnCodes error -match glob -result {no datasheet folder *none}

test datasheet-5.6 {a datasheet without a run line differs by its run} -body {
    set folder [sheet a 3ffe4a72431f]
    set channel [open [file join $folder datasheet.md] w]
    puts $channel "garbled"
    close $channel
    lindex [datasheet::compare $folder [sheet b 3ffe4a72431f]] 0
} -result {datasheet.md names the no run, and this commit's sign-off is the signoff run of read_column, verdict OPEN, inputs 3ffe4a72431f}


test datasheet-5.7 {a datasheet of two runs is named by both, and another DAC run differs by its run, in both orders} -body {
    set column "signoff run of read_column, verdict OPEN, inputs 3ffe4a72431f"
    set first [sheet a 3ffe4a72431f "and the signoff run of vread_dac, verdict FAIL, inputs 84f079790dab"]
    set second [sheet b 3ffe4a72431f "and the signoff run of vread_dac, verdict PASS, inputs 5a0c2e61b7d4"]
    list [lindex [datasheet::compare $first $second] 0] [lindex [datasheet::compare $second $first] 0]
} -result {{datasheet.md names the signoff run of read_column, verdict OPEN, inputs 3ffe4a72431f and the signoff run of vread_dac, verdict FAIL, inputs 84f079790dab, and this commit's sign-off is the signoff run of read_column, verdict OPEN, inputs 3ffe4a72431f and the signoff run of vread_dac, verdict PASS, inputs 5a0c2e61b7d4} {datasheet.md names the signoff run of read_column, verdict OPEN, inputs 3ffe4a72431f and the signoff run of vread_dac, verdict PASS, inputs 5a0c2e61b7d4, and this commit's sign-off is the signoff run of read_column, verdict OPEN, inputs 3ffe4a72431f and the signoff run of vread_dac, verdict FAIL, inputs 84f079790dab}}

# the V_READ trim DAC
test datasheet-6.1 {the header names the DAC's run, and the DAC's plots name it} -body {
    lassign [datasheet base] status output text
    set intro [line $text "Every figure below"]
    set dac [expr {[regexp {signoff run of vread_dac, verdict OPEN, inputs [0-9a-f]{12}} $intro run] ? $run : "none"}]
    set named {}
    foreach plot {dac_code dac_gain} {
        set channel [open [file join $::runs base out datasheet $plot.svg]]
        lappend named [expr {[string first $dac [read $channel]] >= 0}]
        close $channel
    }
    list $status [string match "signoff run*" $dac] [string match "*signoff run of read_column, verdict OPEN*" $intro] \
        [string match "*(report */base/vread_dac/report.json and the bench runs beside it)*" $intro] $named
} -result {0 1 1 1 {1 1}}

test datasheet-6.2 {the DAC's ports} -body {
    lassign [datasheet base] status output text
    set section [section $text "V_READ trim DAC"]
    list [line $section "| en |"] [line $section "| code0 to code4 |"] [line $section "| v_read |"] \
        [regexp -all -line {^\| (vdd_read|vss|en|code0 to code4|v_read) \| } $section]
} -result {{| en | input | enable, active high, deasserted in standby |} {| code0 to code4 | input | code, code0 the least significant bit; code 0 gives the lowest v_read |} {| v_read | analog output | MN1 gate bias of every row of the column, at vss while en is deasserted |} 5}

# the fixture's read_power_dac is met since the DAC was drawn, so the case moves it just past 40 uW
test datasheet-6.3 {the DAC's rows, an at most row just past its limit not met, and no check of the pending list among them} -body {
    lassign [datasheet dac_power_past_limit] status output text
    set section [section $text "V_READ trim DAC"]
    list $status [line $section "| read_power_dac |"] [line $section "| trim_gain_dac (stretch) |"] \
        [regexp -all -line {^\| [a-z_]+( \(stretch\))? \| at (least|most) } $section] [string match *pending/* $section] \
        [string match "*### Unmet rows*| read_power_dac | *" $section]
} -result {0 {| read_power_dac | at most 40 uW | 40.001 uW | fast, 0 C | 9 values, 24.289 to 40.001 | not met |} {| trim_gain_dac (stretch) | at least 20 % | 20.6507 % | fast, 85 C | 9 values, 20.651 to 173.36 | met |} 11 0 1}

test datasheet-6.4 {a DAC row on its limit is met} -body {
    lassign [datasheet dac_at_limit] status output text
    set section [section $text "V_READ trim DAC"]
    list $status [line $section "| read_power_dac |"] [string match "*Every row of the DAC's run is met.*" $section]
} -result {0 {| read_power_dac | at most 40 uW | 40 uW | fast, 0 C | 9 values, 24.289 to 40 | met |} 1}

test datasheet-6.5 {a DAC at least row just past its limit is not met} -body {
    lassign [datasheet dac_margin_past_limit] status output text
    list $status [line [section $text "V_READ trim DAC"] "| strobe_margin_dac |"]
} -result {0 {| strobe_margin_dac | at least 10 % | 9.999 % | fast, 0 C | 9 values, 9.999 to 59.017 | not met |}}

test datasheet-6.6 {the DAC's paragraph gives the wait after a code change and the codes that reads are specified at} -body {
    lassign [datasheet base] status output text
    set section [section $text "V_READ trim DAC"]
    list $status [string match "*After a code change, as after en is asserted, the first row is asserted only after the wake time; a read sooner after a change across the code range is failing.*" $section] \
        [string match "*Reads are specified at the held code and at the code nearest the nominal V_READ. At the lowest codes the strobe comes before the 20 kOhm level has settled, so reads there are failing.*" $section]
} -result {0 1 1}

test datasheet-6.6 {a DAC stretch row just past its limit is not met} -body {
    lassign [datasheet dac_stretch_past_limit] status output text
    list $status [line [section $text "V_READ trim DAC"] "| trim_gain_dac (stretch) |"]
} -result {0 {| trim_gain_dac (stretch) | at least 20 % | 19.999 % | fast, 85 C | 9 values, 19.999 to 173.36 | not met |}}

test datasheet-6.7 {the code table gives v_read at every code and corner} -body {
    lassign [datasheet base] status output text
    set section [section $text "V_READ trim DAC"]
    list [line $section "| code |"] [line $section "| 0 |"] [line $section "| 13 |"] [line $section "| 31 |"] \
        [regexp -all -line {^\| [0-9]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \|$} $section]
} -result {{| code | typical | slow | fast |} {| 0 | 0.8864 | 0.8433 | 0.9279 |} {| 13 | 1.0072 | 0.9564 | 1.0567 |} {| 31 | 1.1745 | 1.1130 | 1.2352 |} 32}

test datasheet-6.8 {v_read is the dac log's printed v(v_read) of each code, not the current below it} -body {
    set levels [datasheet::dac_codes [file join $cases fixture vread_dac spec dac typical_temp_27 run.log]]
    lmap code {0 13 31} {format %.7f [lindex $levels $code]}
} -result {0.8863615 1.0072122 1.1745445}

test datasheet-6.9 {lowest_code_v just inside the tolerance of the printed code 0 passes} -body {
    lassign [datasheet dac_lowest_inside] status output text
    list $status [line [section $text "V_READ trim DAC"] "| 0 |"]
} -result {0 {| 0 | 0.8864 | 0.8433 | 0.9279 |}}

test datasheet-6.10 {the held code of each corner with its v_read and the nominal codes} -body {
    lassign [datasheet base] status output text
    set section [section $text "V_READ trim DAC"]
    list [line $section "| corner | held code |"] [line $section "| typical | 31 |"] [line $section "| fast | 12 |"]
} -result {{| corner | held code | v_read at 0 C (V) | v_read at 27 C (V) | v_read at 85 C (V) | nominal code at 0 / 27 / 85 C |} {| typical | 31 | 1.1749 | 1.1745 | 1.1739 | 13 / 13 / 13 |} {| fast | 12 | 1.0465 | 1.0468 | 1.0476 | 8 / 8 / 8 |}}

test datasheet-6.11 {a nominal code that moves with temperature} -body {
    lassign [datasheet dac_nominal_moves] status output text
    list $status [line [section $text "V_READ trim DAC"] "| fast | 12 |"]
} -result {0 {| fast | 12 | 1.0465 | 1.0468 | 1.0476 | 8 / 8 / 7 |}}

test datasheet-6.12 {the trim gain at each corner and temperature} -body {
    lassign [datasheet base] status output text
    set section [section $text "V_READ trim DAC"]
    list [line $section "| typical | 173.4 |"] [line $section "| fast | 26.7 |"]
} -result {{| typical | 173.4 | 170.1 | 125.2 |} {| fast | 26.7 | 24.7 | 20.7 |}}

test datasheet-6.13 {every DAC row of the fixture is met} -body {
    lassign [datasheet base] status output text
    set section [section $text "V_READ trim DAC"]
    list $status [line $section "| read_power_dac |"] [line $section "| strobe_margin_dac |"] \
        [string match "*### Unmet rows\n\nEvery row of the DAC's run is met.*" $section]
} -result {0 {| read_power_dac | at most 40 uW | 39.441 uW | fast, 0 C | 9 values, 24.289 to 39.441 | met |} {| strobe_margin_dac | at least 10 % | 10.9348 % | fast, 0 C | 9 values, 10.935 to 59.017 | met |} 1}

# refused inputs of the DAC
set refusals {
    dac_no_report {cannot read the signoff report of vread_dac */dac_no_report/vread_dac/report.json}
    dac_other_report {*/dac_other_report/vread_dac/report.json is the report of read_column, not of vread_dac}
    dac_garbled_figure {the figure spec.read_power_dac of */vread_dac/report.json is not a number: 39.4x1}
    dac_no_run_log {cannot read the run log of the dac bench */vread_dac/spec/dac/slow_temp_27/run.log}
    dac_no_code {*/typical_temp_27/run.log gives no v(v_read) for code 17}
    dac_garbled_code {*/typical_temp_27/run.log gives v(v_read) = 9.32842499e-O1 for code 5}
    dac_no_current {*/fast_temp_27/run.log gives no enabled_current_ua}
    dac_lowest_past {*/typical_temp_27/run.log gives v_read 0.8863615 V at code 0, more than its last digit from lowest_code_v = 0.8863617}
    dac_no_command_log {cannot read the command log of the dac_column bench */dac_column/slow_temp_85/command.log}
    dac_no_held {*/dac_column/fast_temp_27/command.log gives no held_code}
    dac_garbled_held {*/dac_column/fast_temp_27/command.log gives held_code = 1x2, which is not a code}
    dac_no_held_level {*/dac_column/fast_temp_27/command.log gives no v_read at the held code at 27 C}
    dac_garbled_held_level {*/dac_column/fast_temp_27/command.log gives v_read 1.04b8 V at the held code at 27 C}
    dac_held_first {the dac_column runs of fast hold different codes: 13 at 0 C, 12 at 27 C, 12 at 85 C}
    dac_held_last {the dac_column runs of fast hold different codes: 12 at 0 C, 12 at 27 C, 13 at 85 C}
    dac_no_gain_point {*/vread_dac/spec/values.csv holds no value of the row trim_gain_dac at slow temp=27}
    dac_garbled_gain {*/vread_dac/spec/values.csv line 10 is not a row, a place and a number: trim_gain_dac,fast temp=85,20.65o7,%,layout}
}
set number 0
foreach {name message} $refusals {
    incr number
    test datasheet-7.$number "$name is refused with a message" -body {
        lassign [datasheet $name] status output text files
        list $status [string match "pausense datasheet: $message" $output] $files [expr {[string match "pausense datasheet: $message" $output] ? "" : $output}]
    } -result {1 1 {} {}}
}

cleanupTests
