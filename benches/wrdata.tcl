# tables that ngspice's wrdata writes with wr_vecnames; each header line opens a block

namespace eval wrdata {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# returns the blocks, each a list of rows {where value ...}, where names the file and line
proc wrdata::read {path columns} {
    variable number
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {$text eq ""} {
        error "$path is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "$path ends inside a line, so it was cut short"
    }

    set blocks {}
    set count 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr count
        set where "$path line $count"
        if {[string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq $columns} {
            lappend blocks {}
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$where is not a header or a data line: '$line'"
        }
        if {$blocks eq ""} {
            error "$where comes before the first header"
        }
        foreach field $fields {
            if {![regexp $number $field] || abs($field) > 1.7976931348623157e308} {
                error "$where holds '$field', which is not a number"
            }
        }
        set block [lindex $blocks end]
        lappend block [list $where {*}$fields]
        lset blocks end $block
    }
    return $blocks
}
