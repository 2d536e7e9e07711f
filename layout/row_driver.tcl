namespace eval row_driver {}

# inverter, pull-up to vdd_read and a transmission gate from v_read onto mn1_gate
proc row_driver::draw {sizing} {
    dict with sizing {}
    set height [row::get height]
    lassign [row::tracks] gate_y0 gate_y1 gate_y enable_y0 enable_y1 enable_y

    # PMOS strip: read | vdd_read | mn1_gate | v_read
    set pmos_x 1.62
    set pmos_y 5.0
    set pmos [draw::chain pmos $pmos_x $pmos_y $drv_wp \
        [list [list $drv_lp s] [list $drv_lp n] [list $drv_lp s]]]
    lassign [dict get $pmos columns] read_column vdd_column gate_column v_read_column
    lassign [dict get $pmos gates] enable_left pull_gate enable_right
    lassign [dict get $pmos diff] px0 py0 px1 py1

    # NMOS inverter below the read column, pass device below mn1_gate
    set nmos_y 2.1
    set inverter_x [expr {[lindex $read_column 0] + 0.23 - (0.8 + $drv_ln)}]
    set inverter [draw::chain nmos $inverter_x $nmos_y $drv_wn [list [list $drv_ln s]]]
    lassign [dict get $inverter columns] vss_column inverter_drain
    set inverter_gate [lindex [dict get $inverter gates] 0]
    set pass_x [expr {[lindex $gate_column 0] - 0.07}]
    set pass [draw::chain nmos $pass_x $nmos_y $drv_wn [list [list $drv_ln n]]]
    lassign [dict get $pass columns] pass_drain pass_source
    set pass_gate [lindex [dict get $pass gates] 0]
    lassign [dict get $pass diff] qx0 qy0 qx1 qy1

    set width [expr {max($px1, $qx1) + 0.68}]
    draw::rect nwell [expr {$px0 - 0.62}] [expr {$py0 - 0.62}] $width [expr {$height + 0.77}]
    draw::tap n $px0 [expr {$height - 0.15}] $px1 [expr {$height + 0.15}]
    draw::tap p $inverter_x -0.15 $qx1 0.15
    row::rails $width

    # supplies
    lassign $vdd_column x0 y0 x1 y1
    draw::rect m1 $x0 $y1 $x1 $height
    lassign $vss_column x0 y0 x1 y1
    draw::rect m1 $x0 0 $x1 $y0

    # read: inverter drain up to the PMOS read column, over to both read gates
    lassign $read_column rx0 ry0 rx1 ry1
    lassign $inverter_drain x0 y0 x1 y1
    draw::rect m1 $rx0 $y1 $rx1 $ry0
    lassign $pass_gate gx0 gy0 gx1 gy1
    draw::rect m1 $rx0 $gy0 $gx1 $gy1
    lassign [draw::center $pull_gate] pull_x pull_y
    lassign [draw::center $read_column] read_x read_y
    draw::via1 $pull_x $pull_y
    draw::via1 $read_x $read_y
    draw::rect m2 [expr {$read_x - 0.15}] [expr {$read_y - 0.15}] [expr {$read_x + 0.15}] [expr {$pull_y + 0.15}]
    draw::rect m2 [expr {$read_x - 0.15}] [expr {$pull_y - 0.15}] [expr {$pull_x + 0.15}] [expr {$pull_y + 0.15}]

    # v_readb: enable track up to the PMOS gates and the inverter gate
    lassign [draw::center $enable_left] enable_x
    lassign $enable_left ex0 ey0 ex1 ey1
    lassign $enable_right fx0 fy0 fx1 fy1
    draw::rect m1 $ex0 $ey0 $fx1 $ey1
    draw::via1 $enable_x [expr {($ey0 + $ey1) / 2.0}]
    draw::rect m2 [expr {$enable_x - 0.15}] $enable_y0 [expr {$enable_x + 0.15}] $ey1
    row::stack $enable_x $enable_y
    lassign $inverter_gate ix0 iy0 ix1 iy1
    draw::rect m1 $ix0 $enable_y0 [expr {$enable_x + 0.15}] $iy1
    draw::rect m3 0 $enable_y0 $width $enable_y1

    # mn1_gate: PMOS column and pass drain down to the gate track
    lassign [draw::center $gate_column] output_x output_y
    draw::via1 $output_x $output_y
    lassign [draw::center $pass_drain] drain_x drain_y
    draw::via1 $drain_x $drain_y
    draw::rect m2 [expr {$output_x - 0.15}] $gate_y0 [expr {$output_x + 0.15}] [expr {$output_y + 0.15}]
    draw::rect m2 [expr {$drain_x - 0.15}] [expr {$drain_y - 0.15}] [expr {$output_x + 0.15}] [expr {$drain_y + 0.15}]
    draw::via2 $output_x $gate_y
    draw::rect m3 [expr {$output_x - 0.15}] $gate_y0 $width $gate_y1

    # v_read bus over the PMOS and NMOS source columns
    lassign [draw::center $v_read_column] v_read_x v_read_y
    lassign [draw::center $pass_source] source_x source_y
    draw::via1 $v_read_x $v_read_y
    draw::via1 $source_x $source_y
    set bus_x [expr {($v_read_x + $source_x) / 2.0}]
    draw::rect m2 [expr {$bus_x - 0.15}] 0 [expr {$bus_x + 0.15}] $height

    draw::pin vdd_read m1 [list 0 [expr {$height - 0.25}] 1.0 [expr {$height + 0.25}]] inout power
    draw::pin vss m1 [list 0 -0.25 1.0 0.25] inout ground
    draw::pin v_readb m3 [list 0 $enable_y0 0.5 $enable_y1] input
    draw::pin v_read m2 [list [expr {$bus_x - 0.15}] 0 [expr {$bus_x + 0.15}] 1.0] input
    draw::pin mn1_gate m3 [list [expr {$width - 0.5}] $gate_y0 $width $gate_y1] output
    return [list $width $height]
}
