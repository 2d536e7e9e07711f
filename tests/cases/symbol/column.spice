* a column of three ports, parameters on the call and on the definition
.subckt read_column vdd_read vss
+ bl w=1
m1 bl vss vss vss nmos
.ends read_column
x1 vdd_read
+ vss bl read_column w=2
.end
