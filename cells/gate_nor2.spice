* gate_nor2, written by pausense netlist from design/dac.tcl
.subckt gate_nor2 vdd_read vss a b y
xpa upper a vdd_read vdd_read sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xpb y b upper vdd_read sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xna y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends gate_nor2
