#!/usr/bin/env tclsh
# checks of the hand-over views

namespace eval views {}

# the lines of a SPICE netlist with continuation lines joined and comments dropped
proc views::spice_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq ""} {
                error "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc views::subckt_ports {path cell} {
    set found {}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {$found ne ""} {
                error "$path defines $cell twice"
            }
            set found [lrange $words 2 end]
            if {$found eq ""} {
                error "$path defines $cell without ports"
            }
        }
    }
    if {$found eq ""} {
        error "$path has no subcircuit $cell"
    }
    return [lsearch -all -inline -not -regexp $found =]
}

# the nodes of the one call of cell in a netlist
proc views::call_ports {path cell} {
    set calls {}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $words 0] 0]] ne "x"} {
            continue
        }
        set words [lsearch -all -inline -not -regexp $words =]
        if {[lindex $words end] eq $cell} {
            lappend calls [lrange $words 1 end-1]
        }
    }
    if {[llength $calls] != 1} {
        error "$path calls $cell [llength $calls] times, not once"
    }
    return [lindex $calls 0]
}

# the first difference of two port lists, or "" when they are equal
proc views::port_difference {wanted called} {
    set count [expr {max([llength $wanted], [llength $called])}]
    for {set index 0} {$index < $count} {incr index} {
        set want [lindex $wanted $index]
        set have [lindex $called $index]
        if {$want ne $have} {
            if {$want eq ""} {
                return "port [expr {$index + 1}] is $have in the call, past the [pausense::count [llength $wanted] port] of the subcircuit"
            }
            if {$have eq ""} {
                return "port [expr {$index + 1}] ($want) is missing from the call, which has [llength $called]"
            }
            return "port [expr {$index + 1}] is $have in the call where the subcircuit has $want"
        }
    }
    return ""
}

# the pin names of an xschem symbol in the order of its pin records, which @pinlist follows
proc views::symbol_pins {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins {}
    foreach line [split $text \n] {
        if {![string match "B 5 *" $line]} {
            continue
        }
        if {![regexp {\{(?:.*\s)?name=(\S+)[\s\}]} $line -> name]} {
            error "$path has a pin without a name: $line"
        }
        lappend pins $name
    }
    if {$pins eq ""} {
        error "$path has no pins"
    }
    return $pins
}

# the testbench netlisted by xschem with the kit's xschemrc into folder; the symbol
# is looked up in the testbench's own folder
proc views::netlist_testbench {testbench folder} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "the kit has no $rcfile"
    }
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }

    # xschem stops without a ~/.xschem folder
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        error "HOME is not set"
    }
    file mkdir [file join $env(HOME) .xschem]

    set testbench [file normalize $testbench]
    set folder [file normalize $folder]
    file mkdir $folder
    set netlist [file join $folder [file rootname [file tail $testbench]].spice]
    file delete -force $netlist
    set env(PDK) ihp-sg13g2

    # xschem 3.4.7 ends a good netlisting in batch mode with status 10
    set status [catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl "append XSCHEM_LIBRARY_PATH :[file dirname $testbench]" \
            -o $folder $testbench 2>@1} output options]
    if {$status && !([lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
            && [lindex [dict get $options -errorcode] 2] == 10)} {
        error "xschem failed on $testbench: $output"
    }
    if {![file readable $netlist]} {
        error "xschem wrote no $netlist: $output"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\*.*IS MISSING.*$} $text missing]} {
        error "xschem could not place every symbol of $testbench ($missing)"
    }
    return $netlist
}

# the symbol check: the testbench's call of cell and the names of the symbol's pins, both
# against the subcircuit in schematic
proc views::check_symbol {testbench schematic cell folder} {
    set wanted [subckt_ports $schematic $cell]
    set netlist [netlist_testbench $testbench $folder]
    set difference [port_difference $wanted [call_ports $netlist $cell]]
    if {$difference ne ""} {
        error "$netlist: $difference"
    }

    # a pin's name is only text to xschem, so names are compared apart
    set symbol [file join [file dirname $testbench] $cell.sym]
    set difference [port_difference $wanted [symbol_pins $symbol]]
    if {$difference ne ""} {
        error "$symbol: [string map {"the call" "the symbol"} $difference]"
    }
    return [llength $wanted]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set usage "usage: tclsh lib/pausense/views.tcl symbol TESTBENCH SCHEMATIC CELL FOLDER, or model OSDI ?INPUT OFFSET?"
    set arguments [lassign $argv command]
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    source [file join $root lib pausense common.tcl]
    if {$command eq "symbol" && [llength $arguments] == 4} {
        if {[catch {views::check_symbol {*}$arguments} result]} {
            puts stderr "symbol: $result"
            exit 1
        }
        puts "symbol: the call of [lindex $arguments 2] names its [pausense::count $result port] in the order of [lindex $arguments 1]"
    } elseif {$command eq "model" && [llength $arguments] in {1 3}} {
        foreach library {spec runs netlist strobe verilog} {
            source [file join $root lib pausense $library.tcl]
        }
        if {[catch {
            set problems [pausense::environment verilog]
            if {$problems ne ""} {
                error [join $problems {, }]
            }
            set spec [spec::load [file join $root spec read_path.tcl]]
            set step [lrange $arguments 1 end]
            if {$step ne "" && ![string is double -strict [lindex $step 1]]} {
                error "the offset of [lindex $step 0] is '[lindex $step 1]', not a number"
            }
            verilog::check $root [lindex $arguments 0] [dict get $spec temperatures] 0.25 $step
        } result]} {
            puts stderr "model: $result"
            exit 1
        }
        puts [join [dict get $result lines] \n]
        set where "[dict get $result point], row [dict get $result row], level [expr {[dict get $result level] + 1}]"
        if {![dict get $result pass]} {
            puts [format "model: worst error %+.3f steps at %s, outside a quarter step" [dict get $result error] $where]
            exit 1
        }
        puts [format "model: worst error %+.3f steps at %s, within a quarter step" [dict get $result error] $where]
    } else {
        puts stderr $usage
        exit 2
    }
}
