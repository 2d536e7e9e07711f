# written by pausense strobe from spec/read_path.tcl; do not edit
# widths and lengths in um, voltages in V

set sizing [dict create \
    mp1_w 4     mp1_l 0.5   \
    mn1_w 6     mn1_l 6     \
    mn2_w 8     mn2_l 4     \
    v_read 1.02 \
    clear_w 1 clear_l 0.45 \
    comp_w 2.28 comp_l 6 \
    rows 8 \
    rppd_w 0.5 rppd_l 39.11 \
    rep_loads 5 rep_load_w 8 rep_load_l 4 \
    det_w 1 det_l 1 \
    logic_n_w 0.5 logic_p_w 1 logic_l 0.45 \
    chain_stages 4]
