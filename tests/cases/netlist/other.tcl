# an earlier sizing of the read stage, MN1 8/6 um, MN2 8/6 um and V_READ 0.9 V
# widths and lengths in um, voltages in V

set sizing [dict create \
    mp1_w 4     mp1_l 0.5   \
    mn1_w 8     mn1_l 6     \
    mn2_w 8     mn2_l 6     \
    v_read 0.9 \
    clear_w 1 clear_l 0.45 \
    comp_w 3.04 comp_l 6 \
    rows 8]
