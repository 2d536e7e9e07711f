# magic -dnull -noconsole -rcfile <kit magicrc> layout/lef.tcl, from the project's root
# writes build/views/read_column.lef from build/mag/read_column.mag

set root [pwd]
set out [file join $root build views]

proc write_lef {root out} {
    file mkdir $out
    cd [file join $root build mag]
    load read_column
    set temporary [file join $out read_column.lef.magic]

    # -hide covers everything but the pin shapes with one obstruction a layer
    lef write $temporary -hide
    set channel [open $temporary]
    set text [read $channel]
    close $channel
    file delete $temporary
    set channel [open [file join $out read_column.lef] w]
    puts $channel "# written by make lef (Magic lef write -hide, layout/lef.tcl) from the built read_column; do not edit"
    puts -nonewline $channel $text
    close $channel
}

if {[catch {write_lef $root $out} message]} {
    puts stderr "lef failed: $message"
    exit 1
}
quit -noprompt
