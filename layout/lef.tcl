# magic -dnull -noconsole -rcfile <kit magicrc> layout/lef.tcl, from the project's root
# writes build/views/CELL.lef from build/mag/CELL.mag for the column and the DAC

set root [pwd]
set out [file join $root build views]

proc write_lef {root out cell} {
    file mkdir $out
    cd [file join $root build mag]
    load $cell
    set temporary [file join $out $cell.lef.magic]

    # -hide covers everything but the pin shapes with one obstruction a layer
    lef write $temporary -hide
    set channel [open $temporary]
    set text [read $channel]
    close $channel
    file delete $temporary
    set channel [open [file join $out $cell.lef] w]
    puts $channel "# written by make lef (Magic lef write -hide, layout/lef.tcl) from the built $cell; do not edit"
    puts -nonewline $channel $text
    close $channel
}

if {[catch {
    foreach cell {read_column vread_dac} {
        write_lef $root $out $cell
    }
} message]} {
    puts stderr "lef failed: $message"
    exit 1
}
quit -noprompt
