# a DAC with a top bar of two segments and a bottom bar of three
# widths and lengths in um

set dac [dict create \
    unit_w 1.0 unit_l 1.5 \
    top_segments 2 top_l 3.0 \
    bottom_segments 3 bottom_l 16.0 \
    header_w 12.0 header_l 0.45 header_fingers 4 \
    footer_w 6.0 footer_l 0.45 footer_fingers 6 \
    selector_w 4.0 selector_l 0.5 \
    pulldown_w 1 pulldown_l 0.45 \
    cout_w 18.3 cout_l 18.3 \
    gate_n_w 0.5 gate_p_w 1 gate_l 0.45 \
]
