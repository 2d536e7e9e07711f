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

# a dict of row to its entries {where value ...} in level order, from blocks of
# columns that start with the level resistance and the row
proc wrdata::rows {path columns levels rows} {
    set table [dict create]
    foreach block [read $path $columns] {
        set row ""
        foreach entry $block {
            lassign $entry where ohm index
            if {$row eq ""} {
                if {$index != round($index) || $index < 0 || $index >= $rows} {
                    error "$where names row $index, outside 0 to [expr {$rows - 1}]"
                }
                set row [expr {int(round($index))}]
                if {[dict exists $table $row]} {
                    error "$where starts row $row a second time"
                }
                dict set table $row {}
            } elseif {$index != $row} {
                error "$where names row $index inside the block of row $row"
            }

            set position [llength [dict get $table $row]]
            if {$position >= [llength $levels]} {
                error "$where is level [expr {$position + 1}] of row $row, which has only [llength $levels]"
            }
            set expected [lindex $levels $position]
            if {abs($ohm - $expected) > 1e-6 * $expected} {
                error "$where holds level $ohm ohm where $expected ohm belongs"
            }
            dict lappend table $row [list $where {*}[lrange $entry 3 end]]
        }
    }

    if {[dict size $table] != $rows} {
        error "$path holds [dict size $table] rows, not $rows"
    }
    dict for {row entries} $table {
        if {[llength $entries] != [llength $levels]} {
            error "row $row of $path holds [llength $entries] levels, not [llength $levels]"
        }
    }
    return $table
}
