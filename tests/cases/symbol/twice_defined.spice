.subckt read_column a b
.ends
.subckt read_column a b
.ends
