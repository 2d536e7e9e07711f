* read_replica, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt read_replica vdd_read vss v_read rep_readb body det rep_read
xdriver vss rep_readb v_read rep_b row_driver
xstage vdd_read vss rep_readb v_read rep_a rep_b vss body read_stage
xreference rep_a rep_b vss rppd w=0.5u l=39.11u b=0
xload0 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos w=8u l=4u ng=1 m=1
xload1 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos w=8u l=4u ng=1 m=1
xload2 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos w=8u l=4u ng=1 m=1
xload3 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos w=8u l=4u ng=1 m=1
xload4 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos w=8u l=4u ng=1 m=1
xload5 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos w=8u l=4u ng=1 m=1
xdetector_p detb rep_b vdd_read vdd_read sg13_hv_pmos w=1u l=1u ng=1 m=1
xdetector_n detb rep_b vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
xgate_p1 xgate_upper detb vdd_read vdd_read sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xgate_p2 det rep_readb xgate_upper vdd_read sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xgate_n1 det detb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xgate_n2 det rep_readb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xinverter_p rep_read rep_readb vdd_read vdd_read sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xinverter_n rep_read rep_readb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends read_replica
