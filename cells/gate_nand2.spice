* gate_nand2, written by pausense netlist from design/dac.tcl
.subckt gate_nand2 vdd_read vss a b y
xpa y a vdd_read vdd_read sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xpb y b vdd_read vdd_read sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xna y a tail vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xnb tail b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends gate_nand2
