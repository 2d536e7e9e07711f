* strobe_delay for the kit's KLayout LVS, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt strobe_delay vdd_read vss in rep_read rep_readb out
Mnand_p1 middle in vdd_read vdd_read sg13_hv_pmos W=1u L=0.45u
Mnand_p2 middle rep_read vdd_read vdd_read sg13_hv_pmos W=1u L=0.45u
Mnand_n1 middle in xnand_tail vss sg13_hv_nmos W=1u L=0.45u
Mnand_n2 xnand_tail rep_read vss vss sg13_hv_nmos W=1u L=0.45u
Mnor_p1 xnor_upper middle vdd_read vdd_read sg13_hv_pmos W=2u L=0.45u
Mnor_p2 out rep_readb xnor_upper vdd_read sg13_hv_pmos W=2u L=0.45u
Mnor_n1 out middle vss vss sg13_hv_nmos W=0.5u L=0.45u
Mnor_n2 out rep_readb vss vss sg13_hv_nmos W=0.5u L=0.45u
.ends strobe_delay
