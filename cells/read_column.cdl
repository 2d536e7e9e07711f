* read_column for the kit's KLayout LVS, written by pausense netlist from design/sizing.tcl and design/replica.tcl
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
.subckt read_column vdd_read vss v_read v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7 mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7 mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7 bl body rep_readb strobe
xdriver0 vss v_readb0 v_read mem_b0 row_driver
xstage0 vdd_read vss v_readb0 v_read mem_a0 mem_b0 bl body read_stage
xdriver1 vss v_readb1 v_read mem_b1 row_driver
xstage1 vdd_read vss v_readb1 v_read mem_a1 mem_b1 bl body read_stage
xdriver2 vss v_readb2 v_read mem_b2 row_driver
xstage2 vdd_read vss v_readb2 v_read mem_a2 mem_b2 bl body read_stage
xdriver3 vss v_readb3 v_read mem_b3 row_driver
xstage3 vdd_read vss v_readb3 v_read mem_a3 mem_b3 bl body read_stage
xdriver4 vss v_readb4 v_read mem_b4 row_driver
xstage4 vdd_read vss v_readb4 v_read mem_a4 mem_b4 bl body read_stage
xdriver5 vss v_readb5 v_read mem_b5 row_driver
xstage5 vdd_read vss v_readb5 v_read mem_a5 mem_b5 bl body read_stage
xdriver6 vss v_readb6 v_read mem_b6 row_driver
xstage6 vdd_read vss v_readb6 v_read mem_a6 mem_b6 bl body read_stage
xdriver7 vss v_readb7 v_read mem_b7 row_driver
xstage7 vdd_read vss v_readb7 v_read mem_a7 mem_b7 bl body read_stage
xreplica vdd_read vss v_read rep_readb body det rep_read read_replica
xchain1 vdd_read vss det rep_read rep_readb chain1 strobe_delay
xchain2 vdd_read vss chain1 rep_read rep_readb chain2 strobe_delay
xchain3 vdd_read vss chain2 rep_read rep_readb strobe strobe_delay
.ends read_column
