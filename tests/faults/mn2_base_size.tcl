# deliberate test bug: MN2 goes back to the document's base size of 0.5/0.5 um in
# design/sizing.tcl of the copy that signoff plants it in, and the netlists and layouts
# are rebuilt from it

set path design/sizing.tcl
set channel [open $path]
set text [read $channel]
close $channel
set count [regsub -line {^(\s*)mn2_w\s+\S+\s+mn2_l\s+\S+(.*)$} $text {\1mn2_w 0.5 mn2_l 0.5\2} text]
if {$count != 1} {
    puts stderr "mn2_base_size: no MN2 line in $path"
    exit 1
}
set channel [open $path w]
puts -nonewline $channel $text
close $channel
exec make netlist layout >@ stdout 2>@ stderr
