# written by pausense dac from signoff/vread_dac.limits.toml; do not edit
# widths and lengths in um; bars are rppd segments in series, units one a code step

set dac [dict create \
    unit_w 1.0 \
    unit_l 1.670 \
    top_segments 1 \
    top_l 2.050 \
    bottom_segments 10 \
    bottom_l 18.740 \
    header_w 20.510 \
    header_l 0.45 \
    header_fingers 7 \
    footer_w 9.000 \
    footer_l 0.45 \
    footer_fingers 9 \
    selector_w 5.0 \
    selector_l 0.5 \
    pulldown_w 1 \
    pulldown_l 0.45 \
    cout_w 18.3 \
    cout_l 18.3 \
    gate_n_w 0.5 \
    gate_p_w 1 \
    gate_l 0.45 \
]
