* read_replica for the kit's KLayout LVS, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt row_driver vss v_readb v_read mem_b
Mclear mem_b v_readb vss vss sg13_hv_nmos W=1u L=0.45u
Mcomp v_readb v_read v_readb vss sg13_hv_nmos W=2.28u L=6u
.ends row_driver
.subckt read_stage vdd_read vss v_readb v_read mem_a mem_b bl body
Mmp1 mem_a v_readb vdd_read vdd_read sg13_hv_pmos W=4u L=0.5u
Mmn1 mem_b v_read vss vss sg13_hv_nmos W=6u L=6u
Mmn2 bl mem_b vss body sg13_hv_nmos W=8u L=4u
.ends read_stage
.subckt read_replica vdd_read vss v_read rep_readb body det rep_read
xdriver vss rep_readb v_read rep_b row_driver
xstage vdd_read vss rep_readb v_read rep_a rep_b vss body read_stage
Rreference rep_a rep_b vss rppd w=0.5u l=39.11u b=0
Mload0 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos W=8u L=4u
Mload1 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos W=8u L=4u
Mload2 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos W=8u L=4u
Mload3 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos W=8u L=4u
Mload4 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos W=8u L=4u
Mload5 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos W=8u L=4u
Mdetector_p detb rep_b vdd_read vdd_read sg13_hv_pmos W=1u L=1u
Mdetector_n detb rep_b vss vss sg13_hv_nmos W=1u L=1u
Mgate_p1 xgate_upper detb vdd_read vdd_read sg13_hv_pmos W=2u L=0.45u
Mgate_p2 det rep_readb xgate_upper vdd_read sg13_hv_pmos W=2u L=0.45u
Mgate_n1 det detb vss vss sg13_hv_nmos W=0.5u L=0.45u
Mgate_n2 det rep_readb vss vss sg13_hv_nmos W=0.5u L=0.45u
Minverter_p rep_read rep_readb vdd_read vdd_read sg13_hv_pmos W=1u L=0.45u
Minverter_n rep_read rep_readb vss vss sg13_hv_nmos W=0.5u L=0.45u
.ends read_replica
