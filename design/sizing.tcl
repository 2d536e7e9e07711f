# written by pausense size from spec/read_path.tcl; do not edit
# widths and lengths in um, voltages in V

set sizing [dict create \
    mp1_w 4     mp1_l 0.5   \
    mn1_w 6     mn1_l 6     \
    mn2_w 8     mn2_l 4     \
    v_read 1.01 \
    clear_w 1 clear_l 0.45 \
    comp_w 2.28 comp_l 6 \
    rows 8]
