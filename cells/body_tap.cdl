* body_tap for the kit's KLayout LVS, written by pausense netlist from design/sizing.tcl and design/replica.tcl
.subckt body_tap vdd_read body
.ends body_tap
