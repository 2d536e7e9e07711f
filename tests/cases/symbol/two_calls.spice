** a testbench that calls the column twice
x1 vdd_read vss bl read_column
x2 vdd_read vss
+ bl read_column
.end
