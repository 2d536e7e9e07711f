# reads a flat extracted netlist and judges a cell that holds no device

namespace eval port_check {}

proc port_check::read {text cell} {
    set ports ""
    set devices 0
    set found 0
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set ports [lrange $words 2 end]
                set found 1
                set inside 1
            }
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^[xrcmdq]} $keyword]} {
            incr devices
        } elseif {$inside || [string index $keyword 0] ne "."} {
            error "unparsed line: $line"
        }
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    return [dict create ports $ports devices $devices]
}

# every expected port present once, on a net of its own, and no device
proc port_check::judge {result expected} {
    set ports [dict get $result ports]
    foreach port $expected {
        set count [llength [lsearch -all -exact $ports $port]]
        if {$count != 1} {
            error "port $port appears $count times, expected once on its own net"
        }
    }
    if {[llength $ports] != [llength $expected]} {
        error "ports $ports, expected $expected"
    }
    if {[dict get $result devices] != 0} {
        error "[dict get $result devices] devices, expected none"
    }
    return "ports $ports, no device"
}
