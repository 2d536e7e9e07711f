namespace eval read_replica {}

# kit rppd, upright; returns the centres of the bottom and top contacts. Each head holds
# a single contact (bar 0, CntB.h1) 0.28 um beyond the body, as the kit's generator puts
# it, which leaves exactly the 0.2 um to the SalBlock edge that Rppd.c asks for.
proc read_replica::reference {x y w l} {
    set x0 [expr {$x - $w / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    set body_y0 [expr {$y + 0.28}]
    set body_y1 [expr {$body_y0 + $l}]
    draw::rect pres $x0 $body_y0 $x1 $body_y1
    draw::rect poly $x0 [expr {$y - 0.15}] $x1 $body_y0
    draw::rect poly $x0 $body_y1 $x1 [expr {$body_y1 + 0.43}]
    set top [expr {$body_y1 + 0.28}]
    foreach contact_y [list $y $top] {
        draw::rect pc [expr {$x - 0.08}] [expr {$contact_y - 0.08}] \
            [expr {$x + 0.08}] [expr {$contact_y + 0.08}]
        draw::rect m1 [expr {$x - 0.15}] [expr {$contact_y - 0.15}] \
            [expr {$x + 0.15}] [expr {$contact_y + 0.15}]
    }
    return [list [list $x $y] [list $x $top]]
}

# a row of driver and read stage with the stage's bitline on vss, the rppd from node A
# to node B, gate load on node B, and the detector above them
proc read_replica::draw {sizing driver_width stage_width} {
    dict with sizing {}
    set height [row::get height]
    lassign [row::tracks] gate_y0 gate_y1 gate_y enable_y0 enable_y1 enable_y node_y0 node_y1 node_y

    box 0um 0um 0um 0um
    getcell row_driver child 0 0 parent 0um 0um
    getcell read_stage child 0 0 parent ${driver_width}um 0um
    set width [expr {$driver_width + $stage_width}]

    # bus positions of the row, in this cell
    foreach {name cell} {vdd_read read_stage vss read_stage bl read_stage body read_stage \
            v_read row_driver} {
        set offset [expr {$cell eq "read_stage" ? $driver_width : 0}]
        lassign [dict get [set ${cell}::pins] $name] x0
        set bus($name) [expr {$x0 + 0.15 + $offset}]
    }
    draw::via1 $bus(bl) 0

    # node A: MP1's drain up past the row on metal2, then on metal3 to the rppd
    lassign [dict get $read_stage::pins mem_a] ax0 ay0 ax1 ay1
    set node_a_x [expr {($ax0 + $ax1) / 2.0 + $driver_width}]
    set route_y [expr {$height + 0.9}]
    draw::via1 $node_a_x [expr {$ay1 - 0.15}]
    draw::rect m2 [expr {$node_a_x - 0.15}] [expr {$ay1 - 0.3}] [expr {$node_a_x + 0.15}] $route_y
    draw::via2 $node_a_x $route_y
    set reference_x 1.0
    lassign [lindex [reference $reference_x $route_y $rppd_w $rppd_l] 1] top_x top_y
    row::stack $reference_x $route_y
    draw::rect m3 [expr {$reference_x - 0.15}] [expr {$route_y - 0.15}] \
        [expr {$node_a_x + 0.15}] [expr {$route_y + 0.15}]
    set reference_top [expr {$top_y + 0.15}]

    # gate load in strips inside one NWell, gates down to a metal1 bar on node B
    # and every source and drain up to the strip's tap on vdd_read. Node B rises on
    # metal2 from the driver's node track, where the driver has no metal2 of its own.
    set node_b_riser [expr {$driver_width - 1.5}]
    set well_x0 2.0
    set well_x1 [expr {$width - 0.5}]
    set pitch [expr {$rep_load_l + 0.5}]
    set fit [expr {max(1, int(floor(($well_x1 - $well_x0 - 1.24 - 0.3) / $pitch)))}]
    set strips [expr {($rep_loads + $fit - 1) / $fit}]
    set per_strip [expr {($rep_loads + $strips - 1) / $strips}]
    set strip_x [expr {$well_x0 + 0.62}]
    set strip_y [expr {$height + 1.6 + 0.62}]
    set gate_bars {}
    set taps {}
    set left $rep_loads
    for {set strip 0} {$strip < $strips} {incr strip} {
        set count [expr {min($per_strip, $left)}]
        incr left -$count
        set load [draw::chain pmos $strip_x $strip_y $rep_load_w [lrepeat $count [list $rep_load_l s]]]
        set pads [dict get $load gates]
        lassign [lindex $pads 0] gx0 gy0 gx1 gy1
        set bar [list $gx0 $gy0 [expr {max([lindex $pads end 2], $node_b_riser + 0.15)}] $gy1]
        draw::rect m1 {*}$bar
        lappend gate_bars $bar
        set tap_y [expr {$strip_y + $rep_load_w + 0.6}]
        set tap [draw::tap n $strip_x $tap_y [expr {$well_x1 - 0.62}] [expr {$tap_y + 0.3}]]
        lappend taps $tap
        foreach column [dict get $load columns] {
            lassign $column x0 y0 x1 y1
            draw::rect m1 $x0 $y1 $x1 [lindex $tap 1]
        }
        set strip_y [expr {$tap_y + 0.3 + 0.35 + 0.53}]
    }
    set well_y1 [expr {$tap_y + 0.3 + 0.62}]
    draw::rect nwell $well_x0 [expr {$height + 1.6}] $well_x1 $well_y1

    # inverter, detector and NOR2 in a band of gates above the gate load and the rppd;
    # the strobe chain abuts the band on its right
    set band_x 0.4
    set band_y [expr {max($well_y1, $reference_top) + 2.0}]
    logic::at $band_y
    set inverter [logic::gate [expr {$band_x + 0.3}] $logic_n_w $logic_p_w [list $logic_l]]
    set detector_x [expr {[dict get $inverter right] + 0.6}]
    set detector [logic::gate $detector_x $det_w $det_w [list $det_l]]
    set strap_x [expr {[dict get $detector right] + 0.45}]
    set nor [logic::gate [expr {$strap_x + 0.45}] $logic_n_w [expr {2 * $logic_p_w}] \
        [list $logic_l $logic_l]]
    set band_x1 [expr {[dict get $nor right] + 0.3}]
    logic::rails $band_x $band_x1
    if {$bus(vss) + 0.15 > $band_x1} {
        draw::rect m1 $band_x1 [expr {$band_y - 0.25}] [expr {$bus(vss) + 0.15}] [expr {$band_y + 0.25}]
    }

    # rep_read from rep_readb
    lassign [dict get $inverter n] vss_column read_n
    lassign [dict get $inverter p] vdd_column read_p
    logic::to_vss $vss_column
    logic::to_vdd $vdd_column
    logic::join $read_n $read_p
    logic::to_track [lindex [dict get $inverter p_gates] 0] readb_track
    lassign [logic::get read_track] read_y0 read_y1
    set read_x [lindex $read_n 0]
    row::stack [expr {$read_x + 0.15}] [expr {($read_y0 + $read_y1) / 2.0}]

    # detb from node B
    lassign [dict get $detector n] vss_column detb_n
    lassign [dict get $detector p] vdd_column detb_p
    logic::to_vss $vss_column
    logic::to_vdd $vdd_column
    logic::join $detb_n $detb_p
    set detector_pad [lindex [dict get $detector n_gates] 0]
    lassign [draw::center $detector_pad] node_b_x node_b_y
    draw::via1 $node_b_x $node_b_y

    # det from detb and rep_readb
    lassign [dict get $nor n] vss_column det_n vss_far
    lassign [dict get $nor p] vdd_column upper det_p
    logic::to_vss $vss_column
    logic::to_vss $vss_far
    logic::to_vdd $vdd_column
    logic::jog $det_n $det_p
    logic::feed [lindex $detb_p 0] [lindex [dict get $nor n_gates] 0]
    logic::to_track [lindex [dict get $nor p_gates] 1] readb_track
    logic::link_out $det_p $band_x1

    # rep_readb from the row's enable track up the left edge, rep_read out to the right
    lassign [logic::get readb_track] readb_y0 readb_y1
    draw::rect m3 0.1 $enable_y0 0.4 $readb_y1
    draw::rect m3 0.1 $readb_y0 $band_x1 $readb_y1
    draw::rect m3 $read_x $read_y0 $band_x1 $read_y1

    # node B: from the driver's node track up through the gate load, across to the rppd's
    # top contact and over to the detector; vdd_read crosses above it into the band
    set low_jog [expr {$band_y - 1.35}]
    set high_jog [expr {$band_y - 0.8}]
    draw::via2 $node_b_riser $node_y
    draw::rect m2 [expr {$node_b_riser - 0.15}] $node_y [expr {$node_b_riser + 0.15}] $low_jog
    foreach bar $gate_bars {
        draw::via1 $node_b_riser [lindex [draw::center $bar] 1]
    }
    draw::via1 $top_x $top_y
    draw::rect m2 [expr {$top_x - 0.15}] [expr {$top_y - 0.15}] [expr {$node_b_riser + 0.15}] \
        [expr {$top_y + 0.15}]
    draw::rect m2 [expr {$node_b_x - 0.15}] [expr {$low_jog - 0.15}] [expr {$node_b_riser + 0.15}] \
        [expr {$low_jog + 0.15}]
    draw::rect m2 [expr {$node_b_x - 0.15}] $low_jog [expr {$node_b_x + 0.15}] $node_b_y

    draw::rect m2 [expr {$bus(vdd_read) - 0.15}] $height [expr {$bus(vdd_read) + 0.15}] $high_jog
    foreach tap $taps {
        draw::via1 $bus(vdd_read) [lindex [draw::center $tap] 1]
    }
    set band_top [logic::get height]
    draw::rect m2 [expr {$strap_x - 0.15}] [expr {$high_jog - 0.15}] [expr {$bus(vdd_read) + 0.15}] \
        [expr {$high_jog + 0.15}]
    draw::rect m2 [expr {$strap_x - 0.15}] $high_jog [expr {$strap_x + 0.15}] $band_top
    draw::via1 $strap_x $band_top

    draw::rect m2 [expr {$bus(vss) - 0.15}] $height [expr {$bus(vss) + 0.15}] $band_y
    draw::via1 $bus(vss) $band_y

    # ports; the row's buses keep the positions they have in the column
    lassign [logic::get link] link_y0 link_y1
    draw::pin vdd_read m2 [list [expr {$bus(vdd_read) - 0.15}] [expr {$height - 1.0}] \
        [expr {$bus(vdd_read) + 0.15}] $height] inout power
    foreach name {vss v_read body} use {ground signal signal} {
        draw::pin $name m2 [list [expr {$bus($name) - 0.15}] 0 [expr {$bus($name) + 0.15}] 1.0] \
            inout $use
    }
    draw::pin rep_readb m3 [list 0 $enable_y0 0.5 $enable_y1] input
    draw::pin det m1 [list [expr {$band_x1 - 0.3}] $link_y0 $band_x1 $link_y1] output
    draw::pin rep_read m3 [list [expr {$band_x1 - 0.5}] $read_y0 $band_x1 $read_y1] output
    return [list $width $band_top $band_x1 $band_y]
}
