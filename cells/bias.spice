* bias of the read path, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.param v_read_bias = 1.01
