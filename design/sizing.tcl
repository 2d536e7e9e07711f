# probe sizing of the read path; it holds until pausense size writes this file
# widths and lengths in um, voltages in V

set sizing [dict create \
    mp1_w 2.0  mp1_l 0.5 \
    mn1_w 2.0  mn1_l 2.0 \
    mn2_w 2.0  mn2_l 2.0 \
    v_read 0.9 \
    clear_w 1.0 clear_l 0.45 \
    comp_w 0.76 comp_l 2.0 \
    rows 8]
