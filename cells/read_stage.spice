* read_stage, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt read_stage vdd_read vss v_readb v_read mem_a mem_b bl body
xmp1 mem_a v_readb vdd_read vdd_read sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xmn1 mem_b v_read vss vss sg13_hv_nmos w=6u l=6u ng=1 m=1
xmn2 bl mem_b vss body sg13_hv_nmos w=8u l=4u ng=1 m=1
.ends read_stage
