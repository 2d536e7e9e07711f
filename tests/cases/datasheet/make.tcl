#!/usr/bin/env tclsh
# writes the cases of tests/datasheet.test as edited copies of files of the fixtures, each
# under the case's folder read_column or vread_dac as in a run folder of the test

set here [file dirname [file normalize [info script]]]
set fixtures [dict create \
    read_column [file join [file dirname [file dirname $here]] fixtures datasheet] \
    vread_dac [file join $here fixture vread_dac]]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# one case: the fixture's file at relative, with each pair of old and new text replaced once
proc edit {name relative pairs} {
    global here fixtures
    set parts [file split $relative]
    set text [slurp [file join [dict get $fixtures [lindex $parts 0]] {*}[lrange $parts 1 end]]]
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
    if {[file tail $folder] ne "fixture"} {
        file delete -force $folder
    }
}

# limits
edit past_limit read_column/report.json {
    {"spec.min_step": 181.3628} {"spec.min_step": 39.999}
    {"status": "pass",
     "text": "181.3628 nA (at least 40) at fast temp=85; 9 values from 181.36 to 228.11"}
    {"status": "fail",
     "text": "39.999 nA (at least 40) at slow temp=85; 9 values from 39.999 to 228.11, 1 outside"}
}
edit at_limit read_column/report.json {
    {"spec.min_step": 181.3628} {"spec.min_step": 40}
    {"text": "181.3628 nA (at least 40) at fast temp=85; 9 values from 181.36 to 228.11"}
    {"text": "40 nA (at least 40) at slow temp=85; 9 values from 40 to 228.11"}
}
edit stretch_past_limit read_column/report.json {
    {"spec.body_gain": 18.5473} {"spec.body_gain": 9.999}
    {stretch row body_gain, met: 18.5473 % (at least 10) at slow temp=0; 9 values from 18.547 to 33.895}
    {stretch row body_gain, missed: 9.999 % (at least 10) at slow temp=0; 9 values from 9.999 to 33.895, 1 outside}
}

# row of least strobe margin, first and last in the log
edit least_margin_first read_column/spec/strobe/fast_temp_0/run.log {
    "margin_pct = 14.0398" "margin_pct = 11.0"
}
edit least_margin_last read_column/spec/strobe/fast_temp_0/run.log {
    "margin_pct = 14.0398" "margin_pct = 11.9"
    "margin_pct = 11.9782" "margin_pct = 11.0"
}

# greatest offset of the mismatch samples, in the first and in the last sample
edit offset_first read_column/spec/levels/typical_sample_1/post.log {"i_read_5k_na = 15881.174" "i_read_5k_na = 16881.174"}
edit offset_last read_column/spec/levels/typical_sample_12/post.log {"i_read_5k_na = 15886.519" "i_read_5k_na = 16886.519"}

# refused inputs
drop no_report read_column/report.json
edit no_spec read_column/report.json [list "\"spec\": \{" "\"drc\": \{"]
edit garbled_figure read_column/report.json {{"spec.min_step": 181.3628} {"spec.min_step": "181.3x28"}}
edit garbled_item read_column/report.json {{"text": "181.3628 nA (at least 40) at fast temp=85;} {"text": "181.3628 nA at fast temp=85;}}
edit garbled_json read_column/report.json {{"verdict": "OPEN",} {"verdict": "OPEN"}}
edit no_items read_column/report.json {{"items": [} {"parts": [}}
edit garbled_value read_column/spec/values.csv {{min_step,fast temp=85,181.3628} {min_step,fast temp=85,18l.3628}}
edit missing_point read_column/spec/values.csv {{min_step,slow temp=27,215.73015,nA,layout
} {}}
drop no_levels read_column/spec/levels/slow_temp_27/levels.dat
edit no_margin read_column/spec/strobe/typical_temp_27/run.log {"margin_pct = " "margin = "}
edit garbled_settle read_column/spec/strobe/typical_temp_27/run.log {"settle_ns = " "settle_ns = 2o."}
edit extra_sample read_column/spec/levels/typical_sample_12/post.log {}
file rename [file join $here extra_sample read_column spec levels typical_sample_12] \
    [file join $here extra_sample read_column spec levels typical_sample_13]
drop missing_sample read_column/spec/levels/typical_sample_12/post.log
edit garbled_sample read_column/spec/levels/typical_sample_3/post.log {"i_read_20k_na = " "i_read_20k_na = nan"}

# the power-up table
edit no_ramp read_column/spec/values.csv {{strobe_ramp_peak,typical temp=0,} {strobe_ramp_top,typical temp=0,}
    {strobe_ramp_peak,typical temp=27,} {strobe_ramp_top,typical temp=27,}
    {strobe_ramp_peak,typical temp=85,} {strobe_ramp_top,typical temp=85,}
    {strobe_ramp_peak,slow temp=0,} {strobe_ramp_top,slow temp=0,}
    {strobe_ramp_peak,slow temp=27,} {strobe_ramp_top,slow temp=27,}
    {strobe_ramp_peak,slow temp=85,} {strobe_ramp_top,slow temp=85,}
    {strobe_ramp_peak,fast temp=0,} {strobe_ramp_top,fast temp=0,}
    {strobe_ramp_peak,fast temp=27,} {strobe_ramp_top,fast temp=27,}
    {strobe_ramp_peak,fast temp=85,} {strobe_ramp_top,fast temp=85,}}
edit missing_ramp_point read_column/spec/values.csv {{strobe_receiver_threshold,fast temp=85,0.27113,V,layout
} {}}
edit garbled_ramp read_column/spec/values.csv {{strobe_ramp,slow temp=0,-0.134095} {strobe_ramp,slow temp=0,-O.134095}}

# rows of the DAC: at most and at least rows on and just past their limits
edit dac_at_limit vread_dac/report.json {
    {"spec.read_power_dac": 39.441} {"spec.read_power_dac": 40}
    {"text": "39.441 uW (at most 40) at fast temp=0; 9 values from 24.289 to 39.441"}
    {"text": "40 uW (at most 40) at fast temp=0; 9 values from 24.289 to 40"}
}
edit dac_power_past_limit vread_dac/report.json {
    {"spec.read_power_dac": 39.441} {"spec.read_power_dac": 40.001}
    {"status": "pass",
     "text": "39.441 uW (at most 40) at fast temp=0; 9 values from 24.289 to 39.441"}
    {"status": "fail",
     "text": "40.001 uW (at most 40) at fast temp=0; 9 values from 24.289 to 40.001, 1 outside"}
}
edit dac_margin_past_limit vread_dac/report.json {
    {"spec.strobe_margin_dac": 10.9348} {"spec.strobe_margin_dac": 9.999}
    {"status": "pass",
     "text": "10.9348 % (at least 10) at fast temp=0; 9 values from 10.935 to 59.017"}
    {"status": "fail",
     "text": "9.999 % (at least 10) at fast temp=0; 9 values from 9.999 to 59.017, 1 outside"}
}
edit dac_stretch_past_limit vread_dac/report.json {
    {"spec.trim_gain_dac": 20.6507} {"spec.trim_gain_dac": 19.999}
    {stretch row trim_gain_dac, met: 20.6507 % (at least 20) at fast temp=85; 9 values from 20.651 to 173.36}
    {stretch row trim_gain_dac, missed: 19.999 % (at least 20) at fast temp=85; 9 values from 19.999 to 173.36, 1 outside}
}

# the printed v_read of code 0 against lowest_code_v, on and past the tolerance
edit dac_lowest_inside vread_dac/spec/dac/typical_temp_27/run.log {"lowest_code_v = 0.886361" "lowest_code_v = 0.8863616"}
edit dac_lowest_past vread_dac/spec/dac/typical_temp_27/run.log {"lowest_code_v = 0.886361" "lowest_code_v = 0.8863617"}

# the held code of a corner, its run at 0 C or at 85 C apart from the others
edit dac_held_first vread_dac/spec/dac_column/fast_temp_0/command.log {"held_code = 12" "held_code = 13"}
edit dac_held_last vread_dac/spec/dac_column/fast_temp_85/command.log {"held_code = 12" "held_code = 13"}
edit dac_nominal_moves vread_dac/spec/dac_column/fast_temp_85/command.log {"nominal_code = 8" "nominal_code = 7"}

# refused inputs of the DAC
drop dac_no_report vread_dac/report.json
edit dac_other_report vread_dac/report.json {{"name": "vread_dac",} {"name": "read_column",}}
edit dac_garbled_figure vread_dac/report.json {{"spec.read_power_dac": 39.441} {"spec.read_power_dac": "39.4x1"}}
drop dac_no_run_log vread_dac/spec/dac/slow_temp_27/run.log
edit dac_no_code vread_dac/spec/dac/typical_temp_27/run.log {"v(v_read) = 1.04439709e+00\n" ""}
edit dac_garbled_code vread_dac/spec/dac/typical_temp_27/run.log {"9.32842499e-01" "9.32842499e-O1"}
edit dac_no_current vread_dac/spec/dac/fast_temp_27/run.log {"enabled_current_ua = 20.76\n" ""}
drop dac_no_command_log vread_dac/spec/dac_column/slow_temp_85/command.log
edit dac_no_held vread_dac/spec/dac_column/fast_temp_27/command.log {"held_code = 12\n" ""}
edit dac_garbled_held vread_dac/spec/dac_column/fast_temp_27/command.log {"held_code = 12" "held_code = 1x2"}
edit dac_no_held_level vread_dac/spec/dac_column/fast_temp_27/command.log {"held code at 27 C: v_read 1.0468 V," "held code at 28 C: v_read 1.0468 V,"}
edit dac_garbled_held_level vread_dac/spec/dac_column/fast_temp_27/command.log {"held code at 27 C: v_read 1.0468 V," "held code at 27 C: v_read 1.04b8 V,"}
edit dac_no_gain_point vread_dac/spec/values.csv {{trim_gain_dac,slow temp=27,87.7185,%,layout
} {}}
edit dac_garbled_gain vread_dac/spec/values.csv {{trim_gain_dac,fast temp=85,20.6507} {trim_gain_dac,fast temp=85,20.65o7}}
