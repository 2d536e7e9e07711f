namespace eval strobe_delay {}

# one stage of the strobe chain: NAND2 of in and rep_read, then NOR2 with rep_readb;
# in enters on the left edge and out leaves on the right edge at the same height
proc strobe_delay::draw {sizing} {
    dict with sizing {}
    set lengths [list $logic_l $logic_l]
    logic::at 0

    set nand [logic::gate 0.3 [expr {2 * $logic_n_w}] $logic_p_w $lengths]
    set nor_x [expr {[dict get $nand right] + 0.6}]
    set nor [logic::gate $nor_x $logic_n_w [expr {2 * $logic_p_w}] $lengths]
    set width [expr {[dict get $nor right] + 0.3}]
    logic::rails 0 $width

    # nand: nmos in series to vss, pmos in parallel
    lassign [dict get $nand n] middle_n tail nand_vss
    lassign [dict get $nand p] nand_vdd middle_p nand_vdd_far
    logic::to_vss $nand_vss
    logic::to_vdd $nand_vdd
    logic::to_vdd $nand_vdd_far
    logic::jog $middle_n $middle_p

    # nor: nmos in parallel, pmos in series from vdd_read
    lassign [dict get $nor n] nor_vss out_n nor_vss_far
    lassign [dict get $nor p] nor_vdd upper out_p
    logic::to_vss $nor_vss
    logic::to_vss $nor_vss_far
    logic::to_vdd $nor_vdd
    logic::jog $out_n $out_p
    logic::feed [lindex $middle_p 0] [lindex [dict get $nor n_gates] 0]

    # in and out on the link, rep_read and rep_readb on their tracks
    lassign [logic::get link] link_y0 link_y1
    lassign [lindex [dict get $nand p_gates] 0] gx0 gy0 gx1 gy1
    draw::rect m1 0 $link_y0 $gx1 $link_y1
    logic::link_out $out_p $width
    logic::to_track [lindex [dict get $nand n_gates] 1] read_track
    logic::to_track [lindex [dict get $nor p_gates] 1] readb_track
    foreach track {read_track readb_track} {
        lassign [logic::get $track] y0 y1
        draw::rect m3 0 $y0 $width $y1
    }

    set height [logic::get height]
    lassign [logic::get read_track] read_y0 read_y1
    lassign [logic::get readb_track] readb_y0 readb_y1
    draw::pin vdd_read m1 [list 0 [expr {$height - 0.25}] 0.5 [expr {$height + 0.25}]] inout power
    draw::pin vss m1 [list 0 -0.25 0.5 0.25] inout ground
    draw::pin in m1 [list 0 $link_y0 0.3 $link_y1] input
    draw::pin rep_read m3 [list 0 $read_y0 0.5 $read_y1] input
    draw::pin rep_readb m3 [list 0 $readb_y0 0.5 $readb_y1] input
    draw::pin out m1 [list [expr {$width - 0.3}] $link_y0 $width $link_y1] output
    return [list $width $height]
}
