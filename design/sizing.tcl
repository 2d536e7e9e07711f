# probe sizing of the read path; it holds until pausense size writes this file
# widths and lengths in um, voltages in V

set sizing [dict create \
    mp1_w 2.0  mp1_l 0.5 \
    mn1_w 2.0  mn1_l 2.0 \
    mn2_w 2.0  mn2_l 2.0 \
    v_read 0.9 \
    drv_wn 1.0 drv_ln 0.45 \
    drv_wp 1.0 drv_lp 0.4 \
    rows 8]
