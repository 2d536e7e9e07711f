namespace eval read_stage {}

# MP1 in its own NWell, MN1 on the substrate, MN2 in the body_tap pocket
proc read_stage::draw {sizing} {
    dict with sizing {}
    set height [row::get height]
    lassign [row::tracks] gate_y0 gate_y1 gate_y enable_y0 enable_y1 enable_y node_y0 node_y1 node_y

    # MP1, gate contact below towards the enable track
    set mp1_x 0.62
    set mp1_y 1.41
    set mp1 [draw::chain pmos $mp1_x $mp1_y $mp1_w [list [list $mp1_l s]]]
    lassign [dict get $mp1 columns] mp1_source mp1_drain
    lassign [dict get $mp1 diff] px0 py0 px1 py1
    set well_x1 [expr {$px1 + 0.62}]
    draw::rect nwell 0 [expr {$py0 - 0.62}] $well_x1 [expr {$height + 0.77}]
    draw::tap n $px0 [expr {$height - 0.15}] $px1 [expr {$height + 0.15}]
    lassign $mp1_source sx0 sy0 sx1 sy1
    draw::rect m1 $sx0 $sy1 $sx1 $height

    set mp1_gate [lindex [dict get $mp1 gates] 0]
    lassign [draw::center $mp1_gate] mp1_gate_x
    lassign $mp1_gate gx0 gy0 gx1 gy1
    draw::rect m1 [expr {$mp1_gate_x - 0.15}] $gy0 [expr {$mp1_gate_x + 0.15}] [expr {$enable_y + 0.15}]
    row::stack $mp1_gate_x $enable_y
    draw::pin mem_a m1 $mp1_drain

    # MN1 with its substrate tap under the vss rail; two fingers share the vss column
    set fingers [row::mn1_fingers $sizing]
    set mn1_x [expr {$well_x1 + 0.62}]
    set mn1_y 1.0
    set mn1 [draw::chain nmos $mn1_x $mn1_y [expr {$mn1_w / $fingers}] \
        [lrepeat $fingers [list $mn1_l s]]]
    lassign [dict get $mn1 columns] node_b_column mn1_source node_b_far
    lassign [dict get $mn1 diff] nx0 ny0 nx1 ny1
    draw::tap p $nx0 -0.15 $nx1 0.15
    lassign $mn1_source sx0 sy0 sx1 sy1
    set mn1_gate [lindex [dict get $mn1 gates] 0]
    lassign $mn1_gate gx0 gy0 gx1 gy1
    if {$fingers == 1} {
        draw::rect m1 $sx0 0 $sx1 $sy0
    } else {
        lassign [lindex [dict get $mn1 gates] end] hx0 hy0 hx1 hy1
        draw::rect m1 $gx0 $gy0 $hx1 $gy1
        draw::via1_column [expr {$sx0 + 0.08}] $sy0 $sy1
    }
    set mn1_gate_x [expr {$gx0 + 0.15}]
    draw::rect m1 $gx0 [expr {$gate_y - 0.15}] [expr {$gx0 + 0.3}] $gy1
    row::stack $mn1_gate_x $gate_y

    # pocket and MN2, gate contact above towards node B
    set pocket_x [expr {$nx1 + 0.62}]
    set ring_outer [row::get ring_outer]
    box ${pocket_x}um 0um ${pocket_x}um 0um
    getcell body_tap child 0 0 parent ${pocket_x}um 0um
    set mn2_x [expr {$pocket_x + $ring_outer}]
    set mn2_y [expr {$ring_outer + 0.25}]
    set mn2 [draw::chain nmos $mn2_x $mn2_y $mn2_w [list [list $mn2_l n]]]
    lassign [dict get $mn2 columns] mn2_source mn2_drain
    set mn2_gate [lindex [dict get $mn2 gates] 0]
    lassign $mn2_source sx0 sy0 sx1 sy1
    draw::rect m1 $sx0 0 $sx1 $sy0

    # node B on the metal3 track from MN1's drain columns to MN2's gate, so that MN1 may
    # reach above MN2's gate contact; the stack at MN2's gate sits 0.05 um off its centre
    # to keep 0.21 um of metal2 from the bitline bus at MN2's shortest length
    lassign $mn2_gate gx0 gy0 gx1 gy1
    set columns [list $node_b_column]
    if {$node_b_far ne ""} {
        lappend columns $node_b_far
    }
    foreach column $columns {
        lassign $column bx0 by0 bx1 by1
        set column_x [expr {($bx0 + $bx1) / 2.0}]
        if {$by1 < $node_y + 0.15} {
            draw::rect m1 $bx0 $by1 $bx1 [expr {$node_y + 0.15}]
        }
        row::stack $column_x $node_y
    }
    lassign $node_b_column bx0 by0 bx1 by1
    set node_x [expr {($bx0 + $bx1) / 2.0}]
    draw::pin mem_b m1 [list [expr {$node_x - 0.15}] [expr {$node_y - 0.15}] \
        [expr {$node_x + 0.15}] [expr {$node_y + 0.15}]]
    set gate_x [expr {($gx0 + $gx1) / 2.0 - 0.05}]
    row::stack $gate_x $node_y
    draw::rect m3 0 $node_y0 [expr {$gate_x + 0.15}] $node_y1

    # vertical metal2 buses
    set width [expr {$pocket_x + $ring_outer + [row::get active_width] + [row::get tap_band]}]
    row::rails $width
    draw::rect m2 0.2 0 0.5 $height
    draw::via1 0.35 $height
    lassign $mn1_source sx0
    set vss_x [expr {$sx0 + 0.08}]
    draw::rect m2 [expr {$vss_x - 0.15}] 0 [expr {$vss_x + 0.15}] $height
    draw::via1 $vss_x 0

    lassign $mn2_drain dx0 dy0 dx1 dy1
    set bl_x [expr {($dx0 + $dx1) / 2.0}]
    draw::rect m2 [expr {$bl_x - 0.15}] 0 [expr {$bl_x + 0.15}] $height
    draw::via1_column $bl_x $dy0 $dy1
    set body_x [expr {$pocket_x + $ring_outer + [row::get active_width] - 0.15}]
    draw::rect m2 [expr {$body_x - 0.15}] 0 [expr {$body_x + 0.15}] $height
    draw::via1_column $body_x $dy0 $dy1

    # ports
    draw::pin vdd_read m2 [list 0.2 [expr {$height - 1.0}] 0.5 $height] inout power
    draw::pin vss m2 [list [expr {$vss_x - 0.15}] 0 [expr {$vss_x + 0.15}] 1.0] inout ground
    draw::pin v_readb m3 [list 0 $enable_y0 0.5 $enable_y1] input
    draw::pin v_read m3 [list 0 $gate_y0 0.5 $gate_y1] input
    draw::pin bl m2 [list [expr {$bl_x - 0.15}] 0 [expr {$bl_x + 0.15}] 1.0] output
    draw::pin body m2 [list [expr {$body_x - 0.15}] 0 [expr {$body_x + 0.15}] 1.0]
    draw::rect m3 0 $enable_y0 [expr {$mp1_gate_x + 0.15}] $enable_y1
    draw::rect m3 0 $gate_y0 [expr {$mn1_gate_x + 0.15}] $gate_y1
    return [list $width $height]
}
