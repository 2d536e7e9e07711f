* row_driver, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt row_driver vss v_readb v_read mem_b
xclear mem_b v_readb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcomp v_readb v_read v_readb vss sg13_hv_nmos w=2.28u l=6u ng=1 m=1
.ends row_driver
