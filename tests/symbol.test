package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases symbol]
foreach library {common views} {
    source [file join $root lib pausense $library.tcl]
}

proc case {name} {
    global cases
    file join $cases $name
}

# the testbench beside a symbol derived from the committed one by a change to its pin records
proc derived {name change} {
    global root
    set folder [makeDirectory symbol_$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root views read_column_tb.sch] $folder
    set channel [open [file join $root views read_column.sym]]
    set lines [split [read $channel] \n]
    close $channel
    set lines [apply $change $lines]
    set channel [open [file join $folder read_column.sym] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $folder
}

proc pin_index {lines port} {
    lsearch -regexp $lines "^B 5 .* .name=$port dir="
}

proc check {folder} {
    global root
    catch {views::check_symbol [file join $folder read_column_tb.sch] \
        [file join $root cells read_column.spice] read_column [file join $folder netlist]} result
    return $result
}

# the committed symbol
test symbol-1.1 {the testbench's call names the schematic's ports in order} -body {
    views::check_symbol [file join $root views read_column_tb.sch] [file join $root cells read_column.spice] \
        read_column [makeDirectory symbol_committed]
} -result 31

test symbol-1.1b {the command line prints the count of ports in order} -body {
    exec [info nameofexecutable] [file join $root lib pausense views.tcl] symbol \
        [file join $root views read_column_tb.sch] [file join $root cells read_column.spice] read_column \
        [makeDirectory symbol_command] 2>@1
} -match glob -result {symbol: the call of read_column names its 31 ports in the order of */cells/read_column.spice}

# faulty symbols
test symbol-1.2 {a symbol without the body pin fails} -body {
    check [derived missing {lines {lreplace $lines [pin_index $lines body] [pin_index $lines body]}}]
} -match glob -result {*read_column_tb.spice: port 29 is rep_readb in the call where the subcircuit has body}

test symbol-1.3 {a symbol with mem_a0 and mem_b0 listed the other way round fails} -body {
    check [derived swapped {lines {
        set first [pin_index $lines mem_a0]
        set second [pin_index $lines mem_b0]
        set a [lindex $lines $first]
        lset lines $first [lindex $lines $second]
        lset lines $second $a
        set lines
    }}]
} -match glob -result {*read_column_tb.spice: port 12 is mem_b0 in the call where the subcircuit has mem_a0}

test symbol-1.4 {a symbol with the names of vdd_read and vss exchanged fails} -body {
    check [derived renamed {lines {
        set first [pin_index $lines vdd_read]
        set second [pin_index $lines vss]
        lset lines $first [string map {name=vdd_read name=vss} [lindex $lines $first]]
        lset lines $second [string map {name=vss name=vdd_read} [lindex $lines $second]]
        set lines
    }}]
} -match glob -result {*read_column.sym: port 1 is vss in the symbol where the subcircuit has vdd_read}

test symbol-1.5 {a symbol that xschem cannot find fails} -body {
    set folder [derived absent {lines {set lines}}]
    file delete [file join $folder read_column.sym]
    check $folder
} -match glob -result {xschem could not place every symbol*}

test symbol-1.6 {a pin record without a name fails} -body {
    check [derived unnamed {lines {
        set index [pin_index $lines bl]
        lset lines $index [string map {name=bl label=bl} [lindex $lines $index]]
        set lines
    }}]
} -match glob -result {*read_column.sym has a pin without a name: *label=bl*}

# port lists
test symbol-2.1 {equal lists} -body {
    views::port_difference {a b c} {a b c}
} -result {}

test symbol-2.2 {a port missing at the end of the call} -body {
    views::port_difference {a b c} {a b}
} -result {port 3 (c) is missing from the call, which has 2}

test symbol-2.3 {a port past the subcircuit's} -body {
    views::port_difference {a b} {a b c}
} -result {port 3 is c in the call, past the 2 ports of the subcircuit}

test symbol-2.4 {two ports swapped, either way round} -body {
    list [views::port_difference {a b c} {b a c}] [views::port_difference {b a c} {a b c}]
} -result {{port 1 is b in the call where the subcircuit has a} {port 1 is a in the call where the subcircuit has b}}

# netlists
test symbol-3.1 {continuation lines and parameters} -body {
    list [views::subckt_ports [case column.spice] read_column] [views::call_ports [case column.spice] read_column]
} -result {{vdd_read vss bl} {vdd_read vss bl}}

test symbol-3.2 {two calls fail} -body {
    views::call_ports [case two_calls.spice] read_column
} -returnCodes error -match glob -result {*calls read_column 2 times, not once}

test symbol-3.3 {no call fails} -body {
    views::call_ports [case no_call.spice] read_column
} -returnCodes error -match glob -result {*calls read_column 0 times, not once}

test symbol-3.4 {a netlist that starts with a continuation line fails} -body {
    views::call_ports [case continued.spice] read_column
} -returnCodes error -match glob -result {*starts with a continuation line}

test symbol-3.5 {a missing netlist fails} -body {
    views::subckt_ports [case absent.spice] read_column
} -returnCodes error -match glob -result {cannot read *absent.spice}

test symbol-3.6 {a subcircuit defined twice fails} -body {
    views::subckt_ports [case twice_defined.spice] read_column
} -returnCodes error -match glob -result {*defines read_column twice}

test symbol-3.7 {a subcircuit without ports fails} -body {
    views::subckt_ports [case no_ports.spice] read_column
} -returnCodes error -match glob -result {*defines read_column without ports}

test symbol-3.8 {a netlist without the subcircuit fails} -body {
    views::subckt_ports [case two_calls.spice] read_column
} -returnCodes error -match glob -result {*has no subcircuit read_column}

cleanupTests
