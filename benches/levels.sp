levels of read_column, one dc sweep of the level resistor a row
vdd vdd_read 0 {vdd}
vr v_read 0 {v_read_bias}
vbody body 0 {vbody}

* enables, all deasserted until the sweep of their row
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

* stored levels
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
set appendwrite
let supply = @vdd[dc]

* the echo truncates an older levels.dat, which every wrdata below appends to
echo "* levels of read_column, written by benches/levels.sp" > levels.dat

foreach index 0 1 2 3 4 5 6 7
  alter vrb$index dc=0
  dc rlev$index 5k 20k 1k
  let i_bitline = -i(vbl)
  let i_supply = -i(vdd)
  let v_supply = 0*i_supply + supply
  let row = 0*i_supply + $index
  echo "row $index"
  print row v_supply i_supply i_bitline
  wrdata levels.dat row v_supply i_supply i_bitline
  alter vrb$index dc=$&supply
end
.endc
.end
