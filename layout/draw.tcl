# drawing helpers of the leaf cells, um

namespace eval draw {
    variable grid 0.005
    variable pins {}

    # contact and gate spacing of the thick-oxide devices
    variable contact 0.16
    variable contact_gap 0.17
    variable diff_cover 0.07
    variable poly_cover 0.07
    variable metal_cover 0.05
    variable gate_to_poly_contact 0.30
}

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {type x0 y0 x1 y1} {
    set x0 [snap $x0]
    set y0 [snap $y0]
    set x1 [snap $x1]
    set y1 [snap $y1]
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $type rectangle $x0 $y0 $x1 $y1"
    }
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

# ring of width between an outer and an inner rectangle
proc draw::ring {type outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    rect $type $ox0 $oy0 $ox1 $iy0
    rect $type $ox0 $iy1 $ox1 $oy1
    rect $type $ox0 $iy0 $ix0 $iy1
    rect $type $ix1 $iy0 $ox1 $iy1
}

proc draw::grow {box amount} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $amount}] [expr {$y0 - $amount}] \
        [expr {$x1 + $amount}] [expr {$y1 + $amount}]]
}

proc draw::center {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# via1 centred on a point, with 0.05 um of metal1 and metal2 around the cut area
proc draw::via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw::via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a column of vias along a vertical metal1/metal2 overlap
proc draw::via1_column {x y0 y1} {
    set count [expr {max(1, int(floor(($y1 - $y0 - 0.3) / 0.5)) + 1)}]
    set span [expr {($count - 1) * 0.5}]
    set start [expr {($y0 + $y1) / 2.0 - $span / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        via1 $x [expr {$start + $index * 0.5}]
    }
}

# thick-oxide transistors in one diffusion strip, gates running in y; the
# channel is w tall, gates are listed left to right as {l side} pairs, where
# side n or s puts the gate contact above or below the diffusion. Returns the
# metal1 boxes of the contact columns (one more than the gates), those of the
# gate contacts, and the diffusion box.
proc draw::chain {kind x y w gates} {
    variable contact
    variable contact_gap
    variable diff_cover
    variable poly_cover
    variable metal_cover
    variable gate_to_poly_contact

    switch -- $kind {
        nmos {set diff hvndiff; set fet hvnfet; set diff_contact hvndc}
        pmos {set diff hvpdiff; set fet hvpfet; set diff_contact hvpdc}
        default {error "unknown device kind $kind"}
    }
    set pitch [expr {2 * $contact_gap + $contact}]
    set top [expr {$y + $w}]
    set pad [expr {$contact + 2 * $poly_cover}]

    # diffusion strip first, so that the gates paint over it
    set length [expr {2 * ($diff_cover + $contact + $contact_gap) - $pitch}]
    foreach gate $gates {
        set length [expr {$length + [lindex $gate 0] + $pitch}]
    }
    set right [expr {$x + $length}]
    rect $diff $x $y $right $top

    set columns {}
    set gate_boxes {}
    set column_x [expr {$x + $diff_cover}]
    foreach gate $gates {
        lassign $gate l side
        lappend columns $column_x
        set gate_x [expr {$column_x + $contact + $contact_gap}]
        rect $fet $gate_x $y [expr {$gate_x + $l}] $top

        set poly_x0 $gate_x
        set poly_x1 [expr {$gate_x + $l}]
        if {$l < $pad} {
            set poly_x0 [expr {$gate_x + $l / 2.0 - $pad / 2.0}]
            set poly_x1 [expr {$gate_x + $l / 2.0 + $pad / 2.0}]
        }
        if {$side eq "n"} {
            set pc_y0 [expr {$top + $gate_to_poly_contact}]
            rect poly $gate_x $top [expr {$gate_x + $l}] $pc_y0
            rect poly $gate_x [expr {$y - 0.18}] [expr {$gate_x + $l}] $y
        } else {
            set pc_y0 [expr {$y - $gate_to_poly_contact - $contact}]
            rect poly $gate_x [expr {$pc_y0 + $contact}] [expr {$gate_x + $l}] $y
            rect poly $gate_x $top [expr {$gate_x + $l}] [expr {$top + 0.18}]
        }
        set pc_y1 [expr {$pc_y0 + $contact}]
        rect poly $poly_x0 [expr {$pc_y0 - $poly_cover}] $poly_x1 [expr {$pc_y1 + $poly_cover}]
        set gx0 [expr {$poly_x0 + $poly_cover}]
        set gx1 [expr {$poly_x1 - $poly_cover}]
        rect pc $gx0 $pc_y0 $gx1 $pc_y1
        set metal [list $gx0 [expr {$pc_y0 - $metal_cover}] $gx1 [expr {$pc_y1 + $metal_cover}]]
        rect m1 {*}$metal
        lappend gate_boxes $metal

        set column_x [expr {$gate_x + $l + $contact_gap}]
    }
    lappend columns $column_x

    set metal_columns {}
    set contact_y0 [expr {$y + $diff_cover}]
    set contact_y1 [expr {$top - $diff_cover}]
    foreach column_x $columns {
        set column_x1 [expr {$column_x + $contact}]
        rect $diff_contact $column_x $contact_y0 $column_x1 $contact_y1
        set metal [list $column_x [expr {$contact_y0 - $metal_cover}] $column_x1 \
            [expr {$contact_y1 + $metal_cover}]]
        rect m1 {*}$metal
        lappend metal_columns $metal
    }
    return [dict create columns $metal_columns gates $gate_boxes diff [list $x $y $right $top]]
}

# substrate or well tap: a diffusion strip with a contact along it
proc draw::tap {kind x0 y0 x1 y1} {
    variable diff_cover
    variable metal_cover
    switch -- $kind {
        p {set diff hvpsd; set diff_contact hvpsc}
        n {set diff hvnsd; set diff_contact hvnsc}
        default {error "unknown tap kind $kind"}
    }
    rect $diff $x0 $y0 $x1 $y1
    set inner [grow [list $x0 $y0 $x1 $y1] -$diff_cover]
    rect $diff_contact {*}$inner
    set metal [grow $inner $metal_cover]
    rect m1 {*}$metal
    return $metal
}

proc draw::pin {name layer box {direction inout} {use signal}} {
    variable pins
    dict set pins $name $box
    lassign $box x0 y0 x1 y1
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
    port $name class $direction
    port $name use $use
}

proc draw::finish {} {
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    if {$count eq ""} {set count 0}
    return $count
}
