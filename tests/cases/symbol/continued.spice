+ vdd_read vss bl read_column
x1 vdd_read
.end
