package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
set fixture [file join $root tests fixtures datasheet]
set cases [file join $root tests cases datasheet]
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

# exit status, output and datasheet of pausense datasheet on the fixture with the case's files
# over it and those named in its drop removed
proc datasheet {name} {
    global root fixture cases runs
    set run [file join $runs $name]
    file delete -force $run
    file mkdir $run
    foreach relative [files_under $fixture] {
        file mkdir [file dirname [file join $run $relative]]
        file copy [file join $fixture $relative] [file join $run $relative]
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
        [file join $run report.json] $out 2>@1} output]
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

test datasheet-1.1 {the fixture gives the datasheet and its four plots} -body {
    lassign [datasheet base] status output text files
    list $status [string match "<!-- written by pausense datasheet from *datasheet_runs/base/report.json -->" \
        [lindex [split $text \n] 0]] $files
} -result {0 1 {datasheet.md datasheet/current.svg datasheet/mismatch.svg datasheet/step.svg datasheet/timing.svg}}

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
# no longer lists since the column was signed again, while it lists mc_spacing and strobe_ramp
test datasheet-1.4 {the unmet rows carry the reason of the pending list, and say so where it has none} -body {
    lassign [datasheet base] status output text
    set unmet [section $text "Unmet rows"]
    list [string match "*| strobe_margin_mc (stretch) | not listed in signoff/pending |*" $unmet] \
        [string match "*| trim_gain (stretch) | not listed in signoff/pending |*" $unmet] \
        [string match "*| mc_spacing (stretch) | unmet at 20 kOhm*" $unmet] \
        [string match "*| strobe_ramp (stretch) | unmet at every locked point*" $unmet] [string match "*min_step*" $unmet]
} -result {1 1 1 1 0}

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
    no_report {cannot read the signoff report */no_report/report.json}
    no_spec {*/no_spec/report.json has no spec check, so the run judged no row of the specification}
    garbled_figure {the figure spec.min_step of * is not a number: 181.3x28}
    garbled_item {the spec item min_step of * reads "181.3628 nA at fast temp=85; *", which is not a figure with its limits}
    garbled_json {*/garbled_json/report.json is not a JSON report: *}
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

cleanupTests
