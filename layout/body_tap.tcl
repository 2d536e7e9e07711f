namespace eval body_tap {}

# isolated p-well of MN2: nBuLay, NWell guard ring tied to vdd_read, P+ tap to body
# the cell origin is the outer corner of the ring; the active area starts at ring_outer

proc body_tap::draw {sizing} {
    dict with sizing {}
    set ring_outer [row::get ring_outer]
    set width [expr {$ring_outer + [row::get active_width] + [row::get tap_band]}]
    set height [row::get height]
    set active [list $ring_outer $ring_outer [expr {$width - [row::get tap_band]}] \
        [expr {$height - $ring_outer}]]
    lassign $active ax0 ay0 ax1 ay1

    # nBuLay reaches further on the right, so that the ring tap lies over it
    lassign [draw::grow $active [row::get buried]] bx0 by0 bx1 by1
    draw::rect dnwell $bx0 $by0 [expr {$ax1 + 1.6}] $by1
    draw::ring nwell [list 0 0 $width $height] [draw::grow $active [row::get ring_inner]]

    # ring tap in the right band, strapped to the top rail
    set strip [list [expr {$ax1 + 1.24}] [expr {$ay0 - 1.2}] [expr {$ax1 + 1.54}] [expr {$ay1 + 1.2}]]
    set metal [draw::tap n {*}$strip]
    lassign $metal mx0 my0 mx1 my1
    draw::rect m1 $mx0 $my0 $mx1 $height
    draw::pin vdd_read m1 [list $mx0 $my0 $mx1 [expr {$my0 + 1.0}]] inout power

    # body tap beside MN2's drain, at least 0.9 um tall to keep the pSD area rule (pSD.k)
    set diff_y0 [expr {$ay0 + 0.25}]
    set metal [draw::tap p [expr {$ax1 - 0.3}] $diff_y0 $ax1 [expr {$diff_y0 + max($mn2_w, 0.9)}]]
    draw::pin body m1 $metal
    return [list $width $height]
}
