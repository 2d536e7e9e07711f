#!/usr/bin/env tclsh
# the model's smallest step with MN2 at its base size of 0.5/0.5 um over the points of a
# sweep of pausense size; tclsh benches/review/mn2_base.tcl ?SWEEP_FOLDER?, run from anywhere

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {common spec runs device model sim sweep accept size netlist strobe} {
    source [file join $root lib pausense $library.tcl]
}

if {$argc > 1} {
    puts stderr "usage: tclsh benches/review/mn2_base.tcl ?SWEEP_FOLDER?"
    exit 2
}
set folder [lindex $argv 0]
if {$folder eq ""} {
    set folder [file join $root build pausense size sweep]
}
set slices [lsort [glob -nocomplain -directory $folder slice*.txt]]
if {$slices eq ""} {
    puts stderr "mn2_base: no sweep slices in $folder; make size writes them"
    exit 1
}

set spec [spec::load [file join $root spec read_path.tcl]]
set devices [size::devices $root]
set limit 40e-9
set base {mn2_w 0.5 mn2_l 0.5}

# the signed sizing and its own point of the sweep
set signed [netlist::design $root]
set signed_stage [dict filter $signed key mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l]
set signed_vread [format %.3f [dict get $signed v_read]]
set points {}
set own ""
foreach slice $slices {
    set channel [open $slice]
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string match left_out* $line]} {
            continue
        }
        set point [size::point $line]
        lappend points $point
        if {[size::key [dict get $point sizing]] eq [size::key $signed_stage] && [dict get $point vread] eq $signed_vread} {
            set own $point
        }
    }
    close $channel
}
if {$own eq ""} {
    puts stderr "mn2_base: the sweep holds no point of the signed sizing at $signed_vread V"
    exit 1
}
puts "signed sizing: worst step [format %.1f [expr {1e9 * [dict get $own worst]}]] nA, objective\
    [format %.1f [expr {1e9 * [dict get $own objective]}]] nA, power [format %.2f [dict get $own power]] uW,\
    area [format %.1f [dict get $own area]] um2; with MN2 at 0.5/0.5 the model gives\
    [format %.1f [expr {1e9 * [size::worst_at $devices $spec [dict merge $signed_stage $base] $signed_vread]}]] nA"

# attempt 1: points at least as good as the signed one on the model's figures
set better {}
foreach point $points {
    if {[dict get $point worst] >= [dict get $own worst] && [dict get $point objective] >= [dict get $own objective]
            && [dict get $point power] <= [dict get $own power] && [dict get $point area] <= [dict get $own area]
            && [dict get $point mn1_spare] >= [dict get $own mn1_spare]
            && [dict get $point mn2_spare] >= [dict get $own mn2_spare]} {
        lappend better $point
    }
}
set least ""
foreach point $better {
    set step [size::worst_at $devices $spec [dict merge [dict get $point sizing] $base] [dict get $point vread]]
    if {$step eq ""} {
        continue
    }
    if {$least eq "" || $step < [lindex $least 0]} {
        set least [list $step $point]
    }
}
puts "attempt 1: [llength $better] of [llength $points] points, the signed one among them, are at least as good as the\
    signed one on worst step, objective, power, area and both spares"
if {$least ne ""} {
    lassign $least step point
    puts "  least step with MN2 at 0.5/0.5: [format %.1f [expr {1e9 * $step}]] nA at [size::key [dict get $point sizing]],\
        V_READ [dict get $point vread] V ([expr {$step < $limit ? "under" : "over"}] 40 nA)"
}

# attempt 2: the largest MN2 W/L that the area allows, at the signed first stage
set widest ""
foreach width $sweep::mn2_widths {
    foreach length $sweep::mn2_lengths {
        set stage [dict replace $signed_stage mn2_w $width mn2_l $length]
        set area [model::area $root $stage]
        if {$area eq "" || $area > [dict get $spec area_um2]} {
            continue
        }
        set ratio [expr {double($width) / $length}]
        if {$widest eq "" || $ratio > [lindex $widest 0]} {
            set widest [list $ratio $width $length $area]
        }
    }
}
lassign $widest ratio width length area
set stage [dict replace $signed_stage mn2_w $width mn2_l $length]
puts "attempt 2: MN2 $width/$length (W/L [format %g $ratio], stage [format %.1f $area] um2) gives\
    [format %.1f [expr {1e9 * [size::worst_at $devices $spec $stage $signed_vread]}]] nA, and at 0.5/0.5 the same\
    first stage gives [format %.1f [expr {1e9 * [size::worst_at $devices $spec [dict merge $stage $base] $signed_vread]}]] nA"

# attempt 3: the first stages whose base-size step falls under the limit, and the best
# step that any MN2 of the sweep gives them
set stages [dict create]
foreach point $points {
    set sizing [dict get $point sizing]
    set key [list [dict get $sizing mp1_w] [dict get $sizing mn1_w] [dict get $sizing mn1_l] [dict get $point vread]]
    if {[dict get $point power] > [dict get $spec budget_uw] || [dict get $point mn1_spare] < 0.05
            || [dict get $point mn2_spare] < 0.05} {
        continue
    }
    if {![dict exists $stages $key] || [dict get $point worst] > [dict get $stages $key worst]} {
        dict set stages $key $point
    }
}
set caught 0
set best ""
dict for {key point} $stages {
    set step [size::worst_at $devices $spec [dict merge [dict get $point sizing] $base] [dict get $point vread]]
    if {$step ne "" && $step < $limit} {
        incr caught
        if {$best eq "" || [dict get $point worst] > [dict get $best worst]} {
            set best $point
        }
    }
}
puts "attempt 3: [dict size $stages] first stages meet the sweep's power and spares with some MN2; with MN2 at 0.5/0.5,\
    $caught of them fall under 40 nA"
if {$best ne ""} {
    puts "  the best of those, [size::key [dict get $best sizing]] at [dict get $best vread] V, gives a worst step of\
        [format %.1f [expr {1e9 * [dict get $best worst]}]] nA with its own MN2, [format %.2f [dict get $best power]] uW,\
        [format %.1f [dict get $best area]] um2"
}
