.subckt read_column
.ends
