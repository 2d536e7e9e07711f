* gate_inv, written by pausense netlist from design/dac.tcl
.subckt gate_inv vdd_read vss a y
xp y a vdd_read vdd_read sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xn y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends gate_inv
