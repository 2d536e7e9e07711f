* read_stage for the kit's KLayout LVS, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt read_stage vdd_read vss v_readb v_read mem_a mem_b bl body
Mmp1 mem_a v_readb vdd_read vdd_read sg13_hv_pmos W=4u L=0.5u
Mmn1 mem_b v_read vss vss sg13_hv_nmos W=6u L=6u
Mmn2 bl mem_b vss body sg13_hv_nmos W=8u L=4u
.ends read_stage
