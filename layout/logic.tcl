# static gates of the replica and the strobe chain, um; nmos below and pmos above, and
# cells of this kind abut left to right on shared rails, wells and metal3 tracks

namespace eval logic {
    # strips and taps stay this far inside the cell, so that abutting cells keep their spacing
    variable inset 0.3
    # height of the vss rail in the cell being drawn
    variable base 0
}

proc logic::setup {sizing} {
    variable geometry
    dict with sizing {}

    set nmos_w [expr {max(2 * $logic_n_w, $det_w)}]
    set pmos_w [expr {max(2 * $logic_p_w, $det_w)}]

    # 1.7 um between the strips holds both rows of gate contacts, a metal1 jog
    # between them and the 0.62 um of NWell on either side of its edge
    set nmos_top [expr {0.8 + $nmos_w}]
    set pmos_bottom [expr {$nmos_top + 1.7}]
    set height [expr {$pmos_bottom + $pmos_w + 0.75}]
    set jog [expr {$nmos_top + 0.85}]

    # metal3 tracks at the heights of the gate contacts: rep_read over the nmos
    # contacts, rep_readb over the pmos contacts
    set read_track [list [expr {$nmos_top + 0.23}] [expr {$nmos_top + 0.53}]]
    set readb_track [list [expr {$pmos_bottom - 0.53}] [expr {$pmos_bottom - 0.23}]]

    # the metal1 link from one cell's output to the next one's input, at the pmos contacts
    set link [list [expr {$pmos_bottom - 0.51}] [expr {$pmos_bottom - 0.25}]]

    set geometry [dict create nmos_top $nmos_top pmos_bottom $pmos_bottom height $height \
        jog $jog read_track $read_track readb_track $readb_track link $link]
    return $geometry
}

proc logic::at {y} {
    variable base
    set base $y
}

# a height or a pair of heights of the geometry, in the cell being drawn
proc logic::get {key} {
    variable geometry
    variable base
    set result {}
    foreach value [dict get $geometry $key] {
        lappend result [expr {$base + $value}]
    }
    return $result
}

# length of a strip of gates, as draw::chain draws it
proc logic::length {lengths} {
    set length 0.3
    foreach l $lengths {
        set length [expr {$length + $l + 0.5}]
    }
    return $length
}

# rails with their taps, and the NWell of the pmos row, from x0 to x1
proc logic::rails {x0 x1} {
    variable inset
    variable base
    set height [get height]
    draw::rect m1 $x0 [expr {$base - 0.25}] $x1 [expr {$base + 0.25}]
    draw::rect m1 $x0 [expr {$height - 0.25}] $x1 [expr {$height + 0.25}]
    draw::tap p [expr {$x0 + $inset}] [expr {$base - 0.15}] [expr {$x1 - $inset}] [expr {$base + 0.15}]
    draw::tap n [expr {$x0 + $inset}] [expr {$height - 0.15}] [expr {$x1 - $inset}] [expr {$height + 0.15}]
    draw::rect nwell [expr {$x0 + $inset - 0.62}] [expr {[get pmos_bottom] - 0.62}] \
        [expr {$x1 - $inset + 0.62}] [expr {$height + 0.77}]
}

# an nmos and a pmos strip with the same gates, each gate one poly from the nmos
# contact above its strip to the pmos contact below its strip
proc logic::gate {x nmos_w pmos_w lengths} {
    set nmos_top [get nmos_top]
    set pmos_bottom [get pmos_bottom]
    set nmos_gates {}
    set pmos_gates {}
    foreach l $lengths {
        lappend nmos_gates [list $l n]
        lappend pmos_gates [list $l s]
    }
    set nmos [draw::chain nmos $x [expr {$nmos_top - $nmos_w}] $nmos_w $nmos_gates]
    set pmos [draw::chain pmos $x $pmos_bottom $pmos_w $pmos_gates]
    foreach pad [dict get $nmos gates] other [dict get $pmos gates] l $lengths {
        lassign [draw::center $pad] center
        draw::rect poly [expr {$center - $l / 2.0}] [expr {$nmos_top + 0.3}] \
            [expr {$center + $l / 2.0}] [expr {$pmos_bottom - 0.3}]

        # contacts of short gates grow away from the jog to keep the metal1 area (M1.d)
        lassign $pad x0 y0 x1 y1
        draw::rect m1 $x0 [expr {$y0 - 0.07}] $x1 $y1
        lassign $other x0 y0 x1 y1
        draw::rect m1 $x0 $y0 $x1 [expr {$y1 + 0.07}]
    }
    return [dict create n [dict get $nmos columns] p [dict get $pmos columns] \
        n_gates [dict get $nmos gates] p_gates [dict get $pmos gates] \
        right [expr {$x + [length $lengths]}]]
}

proc logic::to_vss {column} {
    variable base
    lassign $column x0 y0 x1 y1
    draw::rect m1 $x0 $base $x1 $y0
}

proc logic::to_vdd {column} {
    lassign $column x0 y0 x1 y1
    draw::rect m1 $x0 $y1 $x1 [get height]
}

# output of an inverter, nmos and pmos drains one above the other
proc logic::join {nmos pmos} {
    lassign $nmos x0 y0 x1
    draw::rect m1 $x0 $y0 $x1 [lindex $pmos 3]
}

# output from an nmos drain to a pmos drain further right, along the jog
proc logic::jog {nmos pmos} {
    set jog [get jog]
    lassign $nmos nx0 ny0 nx1 ny1
    lassign $pmos px0 py0 px1 py1
    draw::rect m1 $nx0 $ny1 $nx1 [expr {$jog + 0.1}]
    draw::rect m1 $nx0 [expr {$jog - 0.1}] $px1 [expr {$jog + 0.1}]
    draw::rect m1 $px0 [expr {$jog - 0.1}] $px1 $py0
}

# an output on the jog at x into the nmos contact of a gate further right
proc logic::feed {x pad} {
    set jog [get jog]
    lassign $pad gx0 gy0 gx1 gy1
    draw::rect m1 $x [expr {$jog - 0.1}] $gx1 [expr {$jog + 0.1}]
    draw::rect m1 $gx0 $gy0 $gx1 [expr {$jog + 0.1}]
}

# an output from a pmos drain out to the right edge of the cell, on the link
proc logic::link_out {column x1} {
    lassign $column x0
    lassign [get link] y0 y1
    draw::rect m1 $x0 $y0 $x1 $y1
}

# gate contact onto a metal3 track
proc logic::to_track {pad track} {
    lassign [draw::center $pad] x
    lassign [get $track] y0 y1
    row::stack $x [expr {($y0 + $y1) / 2.0}]
}
