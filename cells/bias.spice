* bias of the read path, written by cells/netlist.tcl from design/sizing.tcl
.param v_read_bias = 0.9
