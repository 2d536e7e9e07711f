** a testbench whose call names another cell
x1 vdd_read vss bl read_stage
.end
