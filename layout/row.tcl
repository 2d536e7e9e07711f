# geometry that the row driver, the read stage and the tiling share; um

namespace eval row {}

proc row::setup {sizing} {
    variable geometry
    dict with sizing {}

    # rails are centred on the cell edges, so mirrored rows share them
    set rail 0.25

    # pocket of MN2: active area, guard ring, nBuLay. Mirrored rows merge their
    # rings, and the merged band must stay under 2.99 um, because the kit's deck
    # generates nBuLay under wider NWell and that breaks NBL.b between the pockets.
    set ring_inner 0.62
    set buried 1.24
    set ring_outer 2.0
    set tap_band 2.16
    set active_width [expr {$mn2_l + 0.8 + 0.5 + 0.3}]
    set active_height [expr {0.25 + $mn2_w + 0.55}]
    set height [expr {2 * $ring_outer + $active_height}]
    # the row driver needs 7 um however small MN2 is
    set height [expr {max($height, 7.0)}]

    # horizontal metal3 tracks across the row: v_read to MN1's gate, v_readb,
    # and node B back to the clear device at the height of MN2's gate contact
    set gate_track {0.50 0.80}
    set enable_track {1.50 1.80}
    set node_y [expr {$ring_outer + 0.25 + $mn2_w + 0.38}]
    set node_track [list [expr {$node_y - 0.15}] [expr {$node_y + 0.15}]]

    set geometry [dict create rail $rail ring_inner $ring_inner buried $buried \
        ring_outer $ring_outer tap_band $tap_band active_width $active_width active_height $active_height \
        height $height gate_track $gate_track enable_track $enable_track node_track $node_track]
    return $geometry
}

# MN1 in one finger, or in two where it would reach the top rail
proc row::mn1_fingers {sizing} {
    set reach [expr {[dict get [setup $sizing] height] - 1.5}]
    set width [dict get $sizing mn1_w]
    if {$width <= $reach} {
        return 1
    }
    if {$width / 2.0 <= $reach} {
        return 2
    }
    error "MN1 of [format %g $width] um does not fit in two fingers in a row of [format %g [expr {$reach + 1.5}]] um"
}

# width and height of the read stage's drawing, without the overhang of wells and implants
proc row::stage_size {sizing} {
    set geometry [setup $sizing]
    set fingers [mn1_fingers $sizing]
    set mp1_l [dict get $sizing mp1_l]
    set mn1_l [dict get $sizing mn1_l]
    set height [dict get $geometry height]
    if {[dict get $sizing mp1_w] > $height - 2.0} {
        error "MP1 of [format %g [dict get $sizing mp1_w]] um does not fit in a row of [format %g $height] um"
    }
    set width [expr {0.62 + 0.8 + $mp1_l + 0.62 + 0.62 + 0.3 + $fingers * ($mn1_l + 0.5) + 0.62 \
        + [dict get $geometry ring_outer] + [dict get $geometry active_width] + [dict get $geometry tap_band]}]
    return [list $width $height]
}

proc row::get {key} {
    variable geometry
    return [dict get $geometry $key]
}

# bottom, top and middle of the gate track, the enable track and the node track
proc row::tracks {} {
    set result {}
    foreach track {gate_track enable_track node_track} {
        lassign [get $track] y0 y1
        lappend result $y0 $y1 [expr {($y0 + $y1) / 2.0}]
    }
    return $result
}

# via1 and via2 stacked, metal1 to metal3
proc row::stack {x y} {
    draw::via1 $x $y
    draw::via2 $x $y
    draw::rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc row::rails {width} {
    set rail [get rail]
    set height [get height]
    draw::rect m1 0 -$rail $width $rail
    draw::rect m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]
}
