package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
source [file join $root layout port_check.tcl]
set cases [file join $root tests cases body_tap]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch [makeDirectory body_tap_ports]

proc extract {mag {tcl ""}} {
    global root magicrc scratch env
    set env(PORTS_MAG) $mag
    set env(PORTS_CELL) body_tap
    set env(PORTS_OUT) [file join $scratch [clock clicks]]
    array unset env PORTS_TCL
    if {$tcl ne ""} {
        set env(PORTS_TCL) $tcl
    }
    exec magic -dnull -noconsole -rcfile $magicrc [file join $root layout extract_ports.tcl] \
        < /dev/null 2>@1
    set channel [open [file join $env(PORTS_OUT) body_tap.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc check {text} {
    return [port_check::judge [port_check::read $text body_tap] {vdd_read body}]
}

proc check_file {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return [check $text]
}

test built-cell {the built body_tap has vdd_read and body on nets of their own} -body {
    check [extract [file join $root build mag]]
} -result {ports vdd_read body, no device}

test shorted-taps {metal joining the body tap to the ring must fail} -body {
    check [extract [file join $root build mag] [file join $cases short.tcl]]
} -returnCodes error -match glob -result {port * appears 0 times*}

test missing-layout {a folder without body_tap.mag must fail} -body {
    extract [file join $cases]
} -returnCodes error -match glob -result {*no layout*}

test garbled {an unparsed line must fail} -body {
    check_file garbled.spice
} -returnCodes error -match glob -result {unparsed line*}

test other-cell {a netlist without body_tap must fail} -body {
    check_file other_cell.spice
} -returnCodes error -result {no subcircuit body_tap in the netlist}

test device {a device in the tap cell must fail} -body {
    check_file device.spice
} -returnCodes error -result {1 devices, expected none}

test empty-netlist {an empty netlist must fail} -body {
    check ""
} -returnCodes error -result {no subcircuit body_tap in the netlist}

cleanupTests
