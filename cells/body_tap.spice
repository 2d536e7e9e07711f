* body_tap, written by cells/netlist.tcl from design/sizing.tcl
.subckt body_tap vdd_read body
.ends body_tap
