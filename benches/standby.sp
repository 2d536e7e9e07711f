standby of read_column, every enable deasserted
vdd vdd_read 0 {vdd}
vr v_read 0 {v_read_bias}
vbody body 0 {vbody}

vrb0 v_readb0 0 {vdd}
vrb1 v_readb1 0 {vdd}
vrb2 v_readb2 0 {vdd}
vrb3 v_readb3 0 {vdd}
vrb4 v_readb4 0 {vdd}
vrb5 v_readb5 0 {vdd}
vrb6 v_readb6 0 {vdd}
vrb7 v_readb7 0 {vdd}
vrep rep_readb 0 {vdd}

* bitline termination
vbl termination 0 {vbl}
rbl termination bl {rbl}

xdut vdd_read 0 v_read
+ v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7
+ mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7
+ mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7
+ bl body rep_readb strobe read_column

rlev0 mem_a0 mem_b0 5k
rlev1 mem_a1 mem_b1 5k
rlev2 mem_a2 mem_b2 5k
rlev3 mem_a3 mem_b3 5k
rlev4 mem_a4 mem_b4 5k
rlev5 mem_a5 mem_b5 5k
rlev6 mem_a6 mem_b6 5k
rlev7 mem_a7 mem_b7 5k

.control
set numdgt=10
set width=160
set wr_singlescale
set wr_vecnames

* two operating points, v_read at 0 V and at its bias
let bias = @vr[dc]
dc vr 0 $&bias $&bias
let i_supply = -i(vdd)
let i_bitline = -i(vbl)
print i_supply i_bitline

echo "* standby of read_column, written by benches/standby.sp" > standby.dat
set appendwrite
wrdata standby.dat i_supply i_bitline
.endc
.end
