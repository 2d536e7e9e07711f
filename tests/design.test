package require tcltest
namespace import ::tcltest::*

# the generated files of the design: a rerun that reaches the same values writes the same
# text, so make size and make strobe on the committed state leave git status clean
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common spec runs device model sim sweep accept size netlist strobe} {
    source [file join $root lib pausense $library.tcl]
}
set spec_path [file join $root spec read_path.tcl]
set spec [spec::load $spec_path]
set scratch [makeDirectory design_cases]

proc text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc written {entry} {
    lassign $entry path first text
    return "$first\n$text"
}

# every value of a file, read back
proc values {path name} {
    netlist::read_dict $path $name
}

test design-1.1 {design/sizing.tcl is what pausense size writes for its values} -body {
    set sizing [values [file join $root design sizing.tcl] sizing]
    expr {[written [size::sizing_file $root $spec_path $sizing]] eq [text [file join $root design sizing.tcl]]}
} -result 1

test design-1.2 {design/replica.tcl is what pausense strobe writes for its values} -body {
    set replica [values [file join $root design replica.tcl] replica]
    expr {[written [strobe::replica_file $root $spec_path $replica]] eq [text [file join $root design replica.tcl]]}
} -result 1

test design-1.3 {each file holds only its own keys} -body {
    list [lsort [dict keys [values [file join $root design sizing.tcl] sizing]]] \
        [lsort [dict keys [values [file join $root design replica.tcl] replica]]]
} -result [list [lsort $netlist::stage_keys] [lsort $netlist::replica_keys]]

test design-1.4 {cells/ holds what pausense netlist writes from the design} -body {
    set out [file join $scratch cells]
    netlist::main $root [list [file join $root design sizing.tcl] $out]
    set differ {}
    foreach path [lsort [glob -directory [file join $root cells] *]] {
        if {[text $path] ne [text [file join $out [file tail $path]]]} {
            lappend differ [file tail $path]
        }
    }
    list [llength [glob -directory $out *]] $differ
} -result {20 {}}

# a search result and a strobe result of one candidate, for the documents
set candidate [dict create sizing {mp1_w 4 mp1_l 0.5 mn1_w 6 mn1_l 6 mn2_w 8 mn2_l 4} vread 1.020 \
    label "batch 1" objective 1.4e-7 area 250.0 \
    predicted {worst 1.5e-7 power 3.8e-5 mn1_spare 0.3 mn2_spare 0.1 sigma_low 3e-8 sigma_high 4e-8
        mean_step 1.5e-7 rows {typical {27 {min_step 1.5e-7}}}} \
    simulated {worst 1.45e-7 nominal 1.5e-7 power 38.0 mn1_spare 0.3 mn2_spare 0.1 ok 1 same_sign 1
        rows {typical {27 {min_step 1.5e-7 power 3.8e-5 mn2_spare 0.1}}}}]
set result [dict create chosen $candidate tried [list $candidate] corrections [size::uncorrected] \
    batches {{number 1 size 1 walked 3 rejected 2 feasible 10 best 1.45e-7 stage_runs 27}} refinements {} \
    mismatch [list [dict create attempt 1 candidate $candidate measured {samples 300 mean 1.5e-7 sigma_low 3e-8
        sigma_high 4e-8 rows {0 80 7 120} worst_row 7 core_seconds 254.2 spacing_low 5.0 spacing_high 3.75
        spacing_ratio_low 1.0 spacing_ratio_high 0.75 floor 3.245 met 1}]] \
    stopped "the walk found no further candidate" total 100 stage_runs 27 budget 856]
set figures {min_step {175.0 fast_85} step_sign {1 typical_27} read_power {37.49 fast_0} standby_current {0.429 fast_85}
    read_time {34.19 slow_0} trim_gain {26.83 fast_0} body_gain {19.90 slow_0} stage_area {284.8 {the layout}}}
set entry [dict create figures $figures candidate $candidate committed 1 refused {} \
    met {trim_gain body_gain stage_area mc_spacing} spacing 3.75]
set limits [accept::limits $root $spec [accept::rows [file join $root signoff read_column.limits.toml]]]
dict set result judged [list $entry]
dict set result chosen_entry $entry
dict set result eligible 0
dict set result limits $limits
dict set result floors [accept::floors $limits $figures]
set point {name typical_0 process tt res typ vdd 1.2 temp 0 locked 1}
set tried {5/4 {kept 1 reason {} least 11.9 slowest 35.3 short {typical_0 -35.0}}}
set all {points {typical_0 {settle 31.4 strobe 35.3 margin 11.9 row 7}} short {typical_0 -35.0}}

# the reports with the clock taken away
proc without_clock {script} {
    rename ::clock ::clock_kept
    proc ::clock {args} {
        error "the report read the clock"
    }
    set failed [catch {uplevel 1 $script} value]
    rename ::clock {}
    rename ::clock_kept ::clock
    list $failed $value
}

test design-2.1 {doc/sizing.md names its command and no date} -body {
    lassign [without_clock {size::report_file $root $spec $spec_path $result}] failed entry
    lassign $entry path first text
    list $failed $first [regexp {Its run swept 100 points} $text] [regexp {`bin/pausense size spec/read_path.tcl`} $text]
} -result {0 {<!-- written by pausense size from spec/read_path.tcl; do not edit -->} 1 1}

test design-2.3 {doc/sizing.md gives the judged candidates, the floors and the mismatch runs with their figures, and no cost, which moves from run to run} -body {
    lassign [lindex [without_clock {size::report_file $root $spec $spec_path $result}] 1] path first text
    list [regexp {Each run holds 300 samples of the column of eight rows at the typical corner and 27 C} $text] \
        [regexp {the target of 3 plus two standard errors of a 300-sample sigma, 3\.245} $text] \
        [regexp -line {^\| 1 \| 4/0\.5 \| 6/6 \| 8/4 \| 1\.02 \| 150\.0 \| 7 \(120 of 300\) \| 30\.0/30\.0 \| 40\.0/40\.0 \| 5\.000 \| 3\.750 \| 1\.000/0\.750 \| yes \|$} $text] \
        [regexp {core-seconds} $text] \
        [regexp -line {^\| batch 1, committed \| 4/0\.5 \| 6/6 \| 8/4 \| 1\.02 \| 175\.0 \| 1 \| 37\.49 \| 0\.429 \| 34\.19 \| 26\.83 \| 19\.90 \| 284\.8 \| trim_gain, body_gain, stage_area, mc_spacing \| 3\.750 \| chosen \|$} $text] \
        [regexp -line {^\| trim_gain \| min 20 \| min 20 \|$} $text]
} -result {1 1 1 0 1 1}

test design-2.2 {doc/strobe.md names its command and no date} -body {
    set crossings [dict create slow_bcs_high {process ss res bcs vdd 1.26}]
    lassign [without_clock {strobe::report $root $spec_path 5/4 $tried $all [list $point] $crossings}] failed entry
    lassign $entry path first text
    list $failed $first [regexp {run of `bin/pausense strobe spec/read_path.tcl`} $text] \
        [regexp {the row strobe_margin_crossings of signoff/read_column_crossings.toml names \(ss with bcs at 1.26 V\)} $text]
} -result {0 {<!-- written by pausense strobe from spec/read_path.tcl; do not edit -->} 1 1}

# first lines of the generated files of the project
test design-3.1 {every generated file names the command that wrote it, and none a date} -body {
    set lines {}
    foreach path [concat [lsort [glob -directory [file join $root cells] *]] \
            [lmap name {design/sizing.tcl design/replica.tcl doc/sizing.md doc/strobe.md doc/trends.md model/params.tcl} {
                file join $root $name
            }]] {
        set channel [open $path]
        gets $channel first
        close $channel
        if {![regexp {written by pausense (netlist|size|strobe|trends|fit) from } $first] \
                || [regexp {\d{4}-\d\d-\d\d} $first]} {
            lappend lines "[pausense::relative $root $path]: $first"
        }
    }
    set lines
} -result {}

cleanupTests
