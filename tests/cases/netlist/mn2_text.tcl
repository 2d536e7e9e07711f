# MN2 width of abc, which pausense netlist refuses
# widths and lengths in um, voltages in V

set sizing [dict create \
    mp1_w 4     mp1_l 0.5   \
    mn1_w 6     mn1_l 6     \
    mn2_w abc  mn2_l 4     \
    v_read 1.02 \
    clear_w 1 clear_l 0.45 \
    comp_w 2.28 comp_l 6 \
    rows 8]
