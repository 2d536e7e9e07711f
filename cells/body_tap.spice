* body_tap, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt body_tap vdd_read body
.ends body_tap
