* strobe_delay, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt strobe_delay vdd_read vss in rep_read rep_readb out
xnand_p1 middle in vdd_read vdd_read sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xnand_p2 middle rep_read vdd_read vdd_read sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xnand_n1 middle in xnand_tail vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xnand_n2 xnand_tail rep_read vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xnor_p1 xnor_upper middle vdd_read vdd_read sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xnor_p2 out rep_readb xnor_upper vdd_read sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xnor_n1 out middle vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xnor_n2 out rep_readb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends strobe_delay
