namespace eval row_driver {}

# clear device from node B to vss and compensation device on v_read, both on the substrate
proc row_driver::draw {sizing} {
    dict with sizing {}
    lassign [row::tracks] gate_y0 gate_y1 gate_y enable_y0 enable_y1 enable_y node_y0 node_y1 node_y

    # clear device, gate contact below towards the enable track
    set clear_x 0.62
    set strip_y [expr {$enable_y1 + 0.55}]
    set clear [draw::chain nmos $clear_x $strip_y $clear_w [list [list $clear_l s]]]
    lassign [dict get $clear columns] vss_column node_column
    set clear_gate [lindex [dict get $clear gates] 0]
    lassign [dict get $clear diff] cx0 cy0 cx1 cy1

    # compensation device, gate contact above towards v_read
    set comp_x [expr {$cx1 + 0.6}]
    set comp [draw::chain nmos $comp_x $strip_y $comp_w [list [list $comp_l n]]]
    set comp_columns [dict get $comp columns]
    set comp_gate [lindex [dict get $comp gates] 0]
    lassign [dict get $comp diff] kx0 ky0 kx1 ky1

    set bus_x [expr {$kx1 + 0.5}]
    set width [expr {$bus_x + 0.55}]
    set height [row::get height]
    draw::tap p $clear_x -0.15 $kx1 0.15
    draw::rect m1 0 -[row::get rail] $width [row::get rail]

    # vss
    lassign $vss_column x0 y0 x1 y1
    draw::rect m1 $x0 0 $x1 $y0

    # v_readb: clear gate and both compensation columns on one metal1 bar, up to the enable track
    lassign $clear_gate gx0 gy0 gx1 gy1
    lassign [draw::center $clear_gate] enable_x
    draw::rect m1 [expr {$enable_x - 0.15}] $enable_y0 [expr {$enable_x + 0.15}] $gy1
    set last [lindex $comp_columns end]
    draw::rect m1 [expr {$enable_x - 0.15}] $enable_y0 [lindex $last 2] $gy0
    foreach column $comp_columns {
        lassign $column x0 y0 x1 y1
        draw::rect m1 $x0 $enable_y0 $x1 $y0
    }
    row::stack $enable_x $enable_y
    draw::rect m3 0 $enable_y0 $width $enable_y1

    # node B: clear drain up to the node track
    lassign $node_column x0 y0 x1 y1
    set node_x [expr {($x0 + $x1) / 2.0}]
    if {$y1 < $node_y + 0.15} {
        draw::rect m1 $x0 $y1 $x1 [expr {$node_y + 0.15}]
    }
    row::stack $node_x $node_y
    draw::rect m3 [expr {$node_x - 0.15}] $node_y0 $width $node_y1

    # v_read bus, compensation gate and the gate track to MN1
    lassign $comp_gate gx0 gy0 gx1 gy1
    set comp_gate_y [expr {($gy0 + $gy1) / 2.0}]
    draw::rect m1 $gx0 $gy0 [expr {$bus_x + 0.15}] $gy1
    draw::via1 $bus_x $comp_gate_y
    draw::rect m2 [expr {$bus_x - 0.15}] 0 [expr {$bus_x + 0.15}] $height
    draw::via2 $bus_x $gate_y
    draw::rect m3 [expr {$bus_x - 0.15}] $gate_y0 $width $gate_y1

    draw::pin vss m1 [list 0 -0.25 1.0 0.25] inout ground
    draw::pin v_readb m3 [list 0 $enable_y0 0.5 $enable_y1] input
    draw::pin v_read m2 [list [expr {$bus_x - 0.15}] 0 [expr {$bus_x + 0.15}] 1.0] input
    draw::pin mem_b m3 [list [expr {$width - 0.5}] $node_y0 $width $node_y1]
    return [list $width $height]
}
