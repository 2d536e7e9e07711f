* read_column, written by pausense netlist from design/sizing.tcl and design/replica.tcl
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
