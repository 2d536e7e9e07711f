# written by pausense strobe from spec/read_path.tcl; do not edit
# widths and lengths in um

set replica [dict create \
    rppd_w 0.5 rppd_l 39.11 \
    rep_loads 6 rep_load_w 8 rep_load_l 4 \
    det_w 1 det_l 1 \
    logic_n_w 0.5 logic_p_w 1 logic_l 0.45 \
    chain_stages 3]
