#!/usr/bin/env tclsh
# the mismatch acceptance of pausense size alone, on one sizing file;
# tclsh benches/sizing/acceptance.tcl ?SIZING ?FIRST_SEED??, run from anywhere

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {common spec runs device model sim sweep accept size netlist strobe} {
    source [file join $root lib pausense $library.tcl]
}

if {$argc > 2} {
    puts stderr "usage: tclsh benches/sizing/acceptance.tcl ?SIZING ?FIRST_SEED??"
    exit 2
}
lassign $argv path seed
if {$path eq ""} {
    set path [file join $root design sizing.tcl]
}
if {$seed ne ""} {
    if {[catch {pausense::decimal $seed integer} first] || $first < 1} {
        puts stderr "acceptance: the first seed is '$seed', not a positive whole number"
        exit 2
    }
    set size::mismatch_seed $first
}

if {[catch {
    set spec [spec::load [file join $root spec read_path.tcl]]
    set sizing [netlist::read_sizing $path [file join $root design replica.tcl]]
    set stage [dict filter $sizing key mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l]
    set vread [format %.3f [dict get $sizing v_read]]
    lassign [size::sigmas [size::devices $root] $spec $stage $vread] sigma_low sigma_high
    set candidate [dict create sizing $stage vread $vread \
        predicted [dict create sigma_low $sigma_low sigma_high $sigma_high]]
    set folder [file join $root build pausense acceptance]
    set measured [size::accept $spec $candidate [size::mismatch $root $spec $candidate $folder]]
} message]} {
    puts stderr "acceptance: $message"
    exit 1
}

puts "[pausense::relative $root $path], seeds $size::mismatch_seed to\
    [expr {$size::mismatch_seed + $size::mismatch_samples - 1}], runs in [pausense::relative $root $folder]"
puts [format "mean smallest step %.2f nA, worst row %s (%d of %d samples)" [expr {1e9 * [dict get $measured mean]}] \
    [dict get $measured worst_row] [dict get $measured rows [dict get $measured worst_row]] [dict get $measured samples]]
foreach end {low high} level [list [lindex [dict get $spec levels] 0] [lindex [dict get $spec levels] end]] {
    puts [format "%g kOhm: sigma %.2f nA (predicted %.2f nA), spacing %.3f" [expr {$level / 1000.0}] \
        [expr {1e9 * [dict get $measured sigma_$end]}] [expr {1e9 * [dict get $candidate predicted sigma_$end]}] \
        [dict get $measured spacing_$end]]
}
set cost [dict get $measured core_seconds]
puts [format "floor %.3f, %s; %s" [dict get $measured floor] [expr {[dict get $measured met] ? "met" : "not met"}] \
    [expr {$cost eq "" ? "cost not measured" : [format "%.0f core-seconds" $cost]}]]
exit [expr {[dict get $measured met] ? 0 : 3}]
