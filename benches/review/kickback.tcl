#!/usr/bin/env tclsh
# compensation width study of benches/review/kickback.sp over sizing and corner
# tclsh benches/review/kickback.tcl ?JOBS? writes and runs every case under build/review/kickback/;
# with --chosen first, only the sizing of design/sizing.tcl near the sizing tool's rule, under build/review/kickback_chosen/

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set deck [file join $root benches review kickback.sp]
set out [file join $root build review kickback]
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]

set chosen 0
if {[lindex $argv 0] eq "--chosen"} {
    set chosen 1
    set argv [lrange $argv 1 end]
    set out [file join $root build review kickback_chosen]
}
set jobs 5
if {[llength $argv] == 1} {
    set jobs [lindex $argv 0]
} elseif {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/review/kickback.tcl ?--chosen? ?JOBS?"
    exit 2
}
if {![regexp {^[0-9]+$} $jobs] || [scan $jobs %d] < 1 || [scan $jobs %d] > 5} {
    puts stderr "kickback: JOBS must be 1 to 5, not '$jobs'"
    exit 2
}
set jobs [scan $jobs %d]

set sizings {
    probe {mp1_w 2.0 mp1_l 0.5 mn1_w 2.0 mn1_l 2.0 mn2_w 2.0 mn2_l 2.0}
    large {mp1_w 4.0 mp1_l 0.5 mn1_w 8.0 mn1_l 4.0 mn2_w 4.0 mn2_l 4.0}
}
set shared {v_read 0.9 clear_w 1.0 clear_l 0.45 rows 8}
set corners {tt {mos_tt 1.2} ss {mos_ss 1.14} ff {mos_ff 1.26}}
set fractions {}
for {set step 2} {$step <= 20} {incr step} {
    lappend fractions [expr {$step * 0.05}]
}

# finer widths in um where the fastest settling falls off a cliff
set fine {
    probe {1.05 1.15 1.25 1.35 1.45 1.55}
    large {3.0 3.1 3.3 3.4 3.5 3.7 3.8 3.9 4.1 4.2 4.3}
}

# the sizing tool's choice, at 0.30 to 0.50 times MN1's width and at its rule of 0.38 times
if {$chosen} {
    source [file join $root design sizing.tcl]
    set devices {}
    foreach key {mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l} {
        lappend devices $key [dict get $sizing $key]
    }
    set sizings [list chosen $devices]
    dict set shared v_read [dict get $sizing v_read]
    set fractions {0.30 0.35 0.40 0.45 0.50}
    set fine [list chosen [list [dict get $sizing comp_w]]]
}

# smallest width of the kit's KLayout device library (nmosHV_minW), although Magic's generator allows 0.15 um
set comp_w_min 0.30

set figures {settle_ns jump_mv held_mv tail_mv i_settled_ua step_na node_b_v mn1_vgt_v mn1_cgg_read_ff mn1_cgg_idle_ff}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc replace_once {text pattern replacement what} {
    set count [regsub -line -all $pattern $text $replacement result]
    if {$count != 1} {
        error "kickback.sp has $count lines for $what, not 1"
    }
    return $result
}

# case folders
proc prepare {name sizing section vdd variant} {
    global root deck out spiceinit
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder

    set text "set sizing \[dict create \\\n"
    dict for {key value} $sizing {
        append text "    $key $value \\\n"
    }
    append text "\]\n"
    write_file [file join $folder sizing.tcl] $text
    exec tclsh [file join $root bin pausense] netlist [file join $folder sizing.tcl] [file join $folder cells]

    if {$variant ne "width"} {
        set path [file join $folder cells row_driver.spice]
        set kept {}
        set dropped 0
        foreach line [split [read_file $path] \n] {
            if {[string match "xcomp *" $line]} {
                incr dropped
            } else {
                lappend kept $line
            }
        }
        if {$dropped != 1} {
            error "$path holds $dropped compensation devices, not 1"
        }
        write_file $path [join $kept \n]
    }

    set text [read_file $deck]
    set text "v_read kickback of the full column with a replica stand-in, $name\n[string range $text [expr {[string first \n $text] + 1}] end]"
    set text [replace_once $text {^(\.lib \S+cornerMOShv\.lib) mos_\w+$} "\\1 $section" "the corner"]
    set text [replace_once $text {^\.param vdd = \S+$} ".param vdd = $vdd" "vdd"]
    set text [replace_once $text {^\.param vread_ideal = \S+$} ".param vread_ideal = [expr {$variant eq "ideal"}]" "vread_ideal"]
    if {[regsub -line -all {^\.include \.\./\.\./cells/} $text {.include cells/} text] != 4} {
        error "kickback.sp does not include exactly four cells"
    }
    write_file [file join $folder kickback.sp] $text

    # num_threads is set to 1, because ngspice otherwise runs two OpenMP threads whatever OMP_NUM_THREADS says
    file copy -force $spiceinit [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    return $folder
}

# plan
set cases {}
foreach {size devices} $sizings {
    set mn1_w [dict get $devices mn1_w]
    set mn1_l [dict get $devices mn1_l]
    foreach {corner setting} $corners {
        lassign $setting section vdd
        set base [dict merge $devices $shared [dict create comp_w $comp_w_min comp_l $mn1_l]]
        lappend cases [list ${size}_${corner}_ideal $size $corner ideal "" [prepare ${size}_${corner}_ideal $base $section $vdd ideal]]
        lappend cases [list ${size}_${corner}_none $size $corner none "" [prepare ${size}_${corner}_none $base $section $vdd none]]
        set widths {}
        foreach fraction $fractions {
            lappend widths [expr {round($fraction * $mn1_w * 100) / 100.0}]
        }
        foreach width [dict get $fine $size] {
            lappend widths $width
        }
        foreach width [lsort -real -unique $widths] {
            set width [format %.2f $width]
            if {$width < $comp_w_min} {
                continue
            }
            set name ${size}_${corner}_w$width
            dict set base comp_w $width
            lappend cases [list $name $size $corner width $width [prepare $name $base $section $vdd width]]
        }
    }
}

# runs, one thread each
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set planned [llength $cases]
set queue $cases
set running 0
set done 0
set failed {}

proc finish {channel name folder} {
    global running done planned failed
    append ::output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed "$name: ngspice ended with '[string trim [lindex [split $message \n] end]]'"
    }
    write_file [file join $folder kickback.log] $::output($name)
    unset ::output($name)
    incr running -1
    incr done
    puts "$done of $planned runs done"
    launch
}

proc launch {} {
    global queue running jobs done planned
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue case]
        lassign $case name size corner variant width folder
        set here [pwd]
        cd $folder
        set channel [open |[list ngspice -b kickback.sp 2>@1] r]
        cd $here
        fconfigure $channel -blocking 0
        set ::output($name) ""
        fileevent $channel readable [list finish $channel $name $folder]
        incr running
    }
    if {$done == $planned} {
        set ::finished 1
    }
}

launch
vwait ::finished

# figures
proc figures_of {name folder} {
    global figures failed
    set text [read_file [file join $folder kickback.log]]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && $key in $figures} {
            dict set result $key $value
        }
        if {[regexp {^Error} $line]} {
            lappend failed "$name: $line"
        }
    }
    foreach key $figures {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
            lappend failed "$name: no $key"
            dict set result $key ""
        }
    }
    return $result
}

set table [open [file join $out results.tsv] w]
puts $table [join [list case sizing corner variant comp_w {*}$figures] \t]
set results {}
foreach case $cases {
    lassign $case name size corner variant width folder
    set values [figures_of $name $folder]
    dict set results $size $corner $variant $width $values
    set row [list $name $size $corner $variant $width]
    foreach key $figures {
        lappend row [dict get $values $key]
    }
    puts $table [join $row \t]
}
close $table

proc number {value format} {
    if {$value eq ""} {
        return "-"
    }
    return [format $format $value]
}

# summary
proc line {label values} {
    return [format "  %-10s %10s %10s %10s %10s" $label [number [dict get $values settle_ns] %.2f] \
        [number [dict get $values jump_mv] %.2f] [number [dict get $values held_mv] %.3f] \
        [number [dict get $values tail_mv] %.3f]]
}

foreach {size devices} $sizings {
    foreach {corner setting} $corners {
        set ideal [dict get $results $size $corner ideal {}]
        set none [dict get $results $size $corner none {}]
        set swept [dict get $results $size $corner width]
        puts ""
        puts "$size $corner: i_settled [number [dict get $ideal i_settled_ua] %.3f] uA, step [number [dict get $ideal step_na] %.1f] nA"
        puts [format "  %-10s %10s %10s %10s %10s" case settle_ns jump_mv held_mv tail_mv]
        puts [format "  %-10s %10s" ideal [number [dict get $ideal settle_ns] %.2f]]
        puts [line none $none]
        set best ""
        set previous ""
        set balanced {}
        dict for {width values} $swept {
            puts [line "w $width" $values]
            set settle [dict get $values settle_ns]
            if {$settle ne "" && ($best eq "" || $settle < [dict get $swept $best settle_ns])} {
                set best $width
            }
            set tail [dict get $values tail_mv]
            if {$previous ne "" && $tail ne "" && $last_tail < 0 && $tail >= 0} {
                lappend balanced [format %.2f [expr {$previous + ($width - $previous) * $last_tail / ($last_tail - $tail)}]]
            }
            set previous $width
            set last_tail $tail
        }
        if {$best eq ""} {
            puts "  no compensation width settled"
            continue
        }
        set fastest [dict get $swept $best settle_ns]
        set near {}
        dict for {width values} $swept {
            set settle [dict get $values settle_ns]
            if {$settle ne "" && $settle <= 1.1 * $fastest} {
                lappend near $width
            }
        }
        puts "  fastest width $best um ([number $fastest %.2f] ns), within 10 % of it: $near"
        puts "  v_read back at its bias 80 ns after deassertion at about $balanced um"
    }
}

if {[llength $failed] > 0} {
    puts ""
    puts "failures:"
    foreach message $failed {
        puts "  $message"
    }
    exit 1
}
