* row_driver for the kit's KLayout LVS, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt row_driver vss v_readb v_read mem_b
Mclear mem_b v_readb vss vss sg13_hv_nmos W=1u L=0.45u
Mcomp v_readb v_read v_readb vss sg13_hv_nmos W=2.28u L=6u
.ends row_driver
