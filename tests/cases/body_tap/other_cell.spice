* wrong subcircuit
.subckt read_stage a b
.ends
