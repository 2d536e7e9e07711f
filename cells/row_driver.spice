* row_driver, written by cells/netlist.tcl from design/sizing.tcl
.subckt row_driver vdd_read vss v_readb v_read mn1_gate
xinvp read v_readb vdd_read vdd_read sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xinvn read v_readb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpull mn1_gate read vdd_read vdd_read sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xpassp mn1_gate v_readb v_read vdd_read sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xpassn mn1_gate read v_read vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends row_driver
