#!/usr/bin/env tclsh
# writes the cases of tests/datasheet.test as edited copies of files of the fixture

set here [file dirname [file normalize [info script]]]
set fixture [file join [file dirname [file dirname $here]] fixtures datasheet]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# one case: the fixture's file at relative, with each pair of old and new text replaced once
proc edit {name relative pairs} {
    global here fixture
    set text [slurp [file join $fixture $relative]]
    foreach {old new} $pairs {
        set at [string first $old $text]
        if {$at < 0} {
            error "case $name: \"$old\" is not in $relative"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join $here $name $relative]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc drop {name files} {
    global here
    file mkdir [file join $here $name]
    set channel [open [file join $here $name drop] w]
    puts $channel [join $files \n]
    close $channel
}

foreach folder [glob -nocomplain -types d -directory $here *] {
    file delete -force $folder
}

# limits
edit past_limit report.json {
    {"spec.min_step": 181.3628} {"spec.min_step": 39.999}
    {"status": "pass",
     "text": "181.3628 nA (at least 40) at fast temp=85; 9 values from 181.36 to 228.11"}
    {"status": "fail",
     "text": "39.999 nA (at least 40) at slow temp=85; 9 values from 39.999 to 228.11, 1 outside"}
}
edit at_limit report.json {
    {"spec.min_step": 181.3628} {"spec.min_step": 40}
    {"text": "181.3628 nA (at least 40) at fast temp=85; 9 values from 181.36 to 228.11"}
    {"text": "40 nA (at least 40) at slow temp=85; 9 values from 40 to 228.11"}
}
edit stretch_past_limit report.json {
    {"spec.body_gain": 18.5473} {"spec.body_gain": 9.999}
    {stretch row body_gain, met: 18.5473 % (at least 10) at slow temp=0; 9 values from 18.547 to 33.895}
    {stretch row body_gain, missed: 9.999 % (at least 10) at slow temp=0; 9 values from 9.999 to 33.895, 1 outside}
}

# row of least strobe margin, first and last in the log
edit least_margin_first spec/strobe/fast_temp_0/run.log {
    "margin_pct = 14.0398" "margin_pct = 11.0"
}
edit least_margin_last spec/strobe/fast_temp_0/run.log {
    "margin_pct = 14.0398" "margin_pct = 11.9"
    "margin_pct = 11.9782" "margin_pct = 11.0"
}

# greatest offset of the mismatch samples, in the first and in the last sample
edit offset_first spec/levels/typical_sample_1/post.log {"i_read_5k_na = 15881.174" "i_read_5k_na = 16881.174"}
edit offset_last spec/levels/typical_sample_12/post.log {"i_read_5k_na = 15886.519" "i_read_5k_na = 16886.519"}

# refused inputs
drop no_report report.json
edit no_spec report.json [list "\"spec\": \{" "\"drc\": \{"]
edit garbled_figure report.json {{"spec.min_step": 181.3628} {"spec.min_step": "181.3x28"}}
edit garbled_item report.json {{"text": "181.3628 nA (at least 40) at fast temp=85;} {"text": "181.3628 nA at fast temp=85;}}
edit garbled_json report.json {{"verdict": "OPEN",} {"verdict": "OPEN"}}
edit no_items report.json {{"items": [} {"parts": [}}
edit garbled_value spec/values.csv {{min_step,fast temp=85,181.3628} {min_step,fast temp=85,18l.3628}}
edit missing_point spec/values.csv {{min_step,slow temp=27,215.73015,nA,layout
} {}}
drop no_levels spec/levels/slow_temp_27/levels.dat
edit no_margin spec/strobe/typical_temp_27/run.log {"margin_pct = " "margin = "}
edit garbled_settle spec/strobe/typical_temp_27/run.log {"settle_ns = " "settle_ns = 2o."}
edit extra_sample spec/levels/typical_sample_12/post.log {}
file rename [file join $here extra_sample spec levels typical_sample_12] [file join $here extra_sample spec levels typical_sample_13]
drop missing_sample spec/levels/typical_sample_12/post.log
edit garbled_sample spec/levels/typical_sample_3/post.log {"i_read_20k_na = " "i_read_20k_na = nan"}

# the power-up table
edit no_ramp spec/values.csv {{strobe_ramp_peak,typical temp=0,} {strobe_ramp_top,typical temp=0,}
    {strobe_ramp_peak,typical temp=27,} {strobe_ramp_top,typical temp=27,}
    {strobe_ramp_peak,typical temp=85,} {strobe_ramp_top,typical temp=85,}
    {strobe_ramp_peak,slow temp=0,} {strobe_ramp_top,slow temp=0,}
    {strobe_ramp_peak,slow temp=27,} {strobe_ramp_top,slow temp=27,}
    {strobe_ramp_peak,slow temp=85,} {strobe_ramp_top,slow temp=85,}
    {strobe_ramp_peak,fast temp=0,} {strobe_ramp_top,fast temp=0,}
    {strobe_ramp_peak,fast temp=27,} {strobe_ramp_top,fast temp=27,}
    {strobe_ramp_peak,fast temp=85,} {strobe_ramp_top,fast temp=85,}}
edit missing_ramp_point spec/values.csv {{strobe_receiver_threshold,fast temp=85,0.27113,V,layout
} {}}
edit garbled_ramp spec/values.csv {{strobe_ramp,slow temp=0,-0.134095} {strobe_ramp,slow temp=0,-O.134095}}
