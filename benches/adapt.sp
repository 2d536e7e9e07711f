adapt of read_column, every row swept over v_read and over the MN2 body
vdd vdd_read 0 {vdd}
vr v_read 0 {v_read_bias}
vbody body 0 {vbody}

* enables, all deasserted until the sweeps of their row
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
set width=200
set wr_singlescale
set wr_vecnames
set appendwrite
let supply = @vdd[dc]
let nominal = @vr[dc]

* v_read from 100 mV under its bias up to the supply; the stop lies just over the supply so
* that rounding in the sweep cannot drop a setting at the supply
let lowest = nominal - 0.1
let highest = supply + 1e-6

* the echo truncates an older adapt.dat, which every wrdata below appends to
echo "* adapt of read_column, written by benches/adapt.sp" > adapt.dat

* each search is one nested sweep, the level inside and the setting outside, which carries
* the solution from one setting to the next instead of solving every setting from scratch
foreach index 0 1 2 3 4 5 6 7
  alter vrb$index dc=0

  * search 0: v_read in steps of 10 mV, body at 0 V
  alter vbody dc=0
  dc rlev$index 5k 20k 1k vr $&lowest $&highest 0.01
  let i_bitline = -i(vbl)
  let i_supply = -i(vdd)
  let v_supply = v(vdd_read)
  let row = 0*i_supply + $index
  let search = 0*i_supply
  let v_read = v(v_read)
  let v_body = v(body)
  wrdata adapt.dat row search v_read v_body v_supply i_supply i_bitline

  * search 1: body from -0.3 V to +0.3 V in steps of 50 mV, v_read at its bias
  alter vr dc=$&nominal
  dc rlev$index 5k 20k 1k vbody -0.3 0.300001 0.05
  let i_bitline = -i(vbl)
  let i_supply = -i(vdd)
  let v_supply = v(vdd_read)
  let row = 0*i_supply + $index
  let search = 0*i_supply + 1
  let v_read = v(v_read)
  let v_body = v(body)
  wrdata adapt.dat row search v_read v_body v_supply i_supply i_bitline

  alter vbody dc=0
  alter vrb$index dc=$&supply
end
.endc
.end
