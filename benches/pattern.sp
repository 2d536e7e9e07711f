read pattern of read_column from power-up, with the recovery between reads
.param t_bias = 1n
.param t_rise = 10n
.param t_first = 300n
.param t_edge = 100p
.param t_read = 45n
.param t_gap = 30n
.param t_period = {t_read + t_gap}
.csparam t_stop = {t_first + 8*t_period}
.csparam t_read = {t_read}
.csparam t_edge = {t_edge}

vdd vdd_read 0 {vdd}
vbody body 0 {vbody}

* v_read from its bias source through rvread, with cvread on the pin, and at 0 V with every
* enable deasserted until the bias source comes up
vsource v_read_source 0 dc {v_read_bias} pwl(0 0 {t_bias} 0 {t_bias + t_rise} {v_read_bias})
rvread v_read_source v_read {rvread}
cvread v_read 0 {cvread}

* row k is read from t_first + k*t_period for t_read, times at the middle of each edge
vrb0 v_readb0 0 dc {vdd} pwl(0 {vdd}
+ {t_first + 0*t_period - t_edge/2} {vdd} {t_first + 0*t_period + t_edge/2} 0
+ {t_first + 0*t_period + t_read - t_edge/2} 0 {t_first + 0*t_period + t_read + t_edge/2} {vdd})
vrb1 v_readb1 0 dc {vdd} pwl(0 {vdd}
+ {t_first + 1*t_period - t_edge/2} {vdd} {t_first + 1*t_period + t_edge/2} 0
+ {t_first + 1*t_period + t_read - t_edge/2} 0 {t_first + 1*t_period + t_read + t_edge/2} {vdd})
vrb2 v_readb2 0 dc {vdd} pwl(0 {vdd}
+ {t_first + 2*t_period - t_edge/2} {vdd} {t_first + 2*t_period + t_edge/2} 0
+ {t_first + 2*t_period + t_read - t_edge/2} 0 {t_first + 2*t_period + t_read + t_edge/2} {vdd})
vrb3 v_readb3 0 dc {vdd} pwl(0 {vdd}
+ {t_first + 3*t_period - t_edge/2} {vdd} {t_first + 3*t_period + t_edge/2} 0
+ {t_first + 3*t_period + t_read - t_edge/2} 0 {t_first + 3*t_period + t_read + t_edge/2} {vdd})
vrb4 v_readb4 0 dc {vdd} pwl(0 {vdd}
+ {t_first + 4*t_period - t_edge/2} {vdd} {t_first + 4*t_period + t_edge/2} 0
+ {t_first + 4*t_period + t_read - t_edge/2} 0 {t_first + 4*t_period + t_read + t_edge/2} {vdd})
vrb5 v_readb5 0 dc {vdd} pwl(0 {vdd}
+ {t_first + 5*t_period - t_edge/2} {vdd} {t_first + 5*t_period + t_edge/2} 0
+ {t_first + 5*t_period + t_read - t_edge/2} 0 {t_first + 5*t_period + t_read + t_edge/2} {vdd})
vrb6 v_readb6 0 dc {vdd} pwl(0 {vdd}
+ {t_first + 6*t_period - t_edge/2} {vdd} {t_first + 6*t_period + t_edge/2} 0
+ {t_first + 6*t_period + t_read - t_edge/2} 0 {t_first + 6*t_period + t_read + t_edge/2} {vdd})
vrb7 v_readb7 0 dc {vdd} pwl(0 {vdd}
+ {t_first + 7*t_period - t_edge/2} {vdd} {t_first + 7*t_period + t_edge/2} 0
+ {t_first + 7*t_period + t_read - t_edge/2} 0 {t_first + 7*t_period + t_read + t_edge/2} {vdd})

* the replica is asserted with every row
vrep rep_readb 0 dc {vdd} pwl(0 {vdd}
+ {t_first + 0*t_period - t_edge/2} {vdd} {t_first + 0*t_period + t_edge/2} 0
+ {t_first + 0*t_period + t_read - t_edge/2} 0 {t_first + 0*t_period + t_read + t_edge/2} {vdd}
+ {t_first + 1*t_period - t_edge/2} {vdd} {t_first + 1*t_period + t_edge/2} 0
+ {t_first + 1*t_period + t_read - t_edge/2} 0 {t_first + 1*t_period + t_read + t_edge/2} {vdd}
+ {t_first + 2*t_period - t_edge/2} {vdd} {t_first + 2*t_period + t_edge/2} 0
+ {t_first + 2*t_period + t_read - t_edge/2} 0 {t_first + 2*t_period + t_read + t_edge/2} {vdd}
+ {t_first + 3*t_period - t_edge/2} {vdd} {t_first + 3*t_period + t_edge/2} 0
+ {t_first + 3*t_period + t_read - t_edge/2} 0 {t_first + 3*t_period + t_read + t_edge/2} {vdd}
+ {t_first + 4*t_period - t_edge/2} {vdd} {t_first + 4*t_period + t_edge/2} 0
+ {t_first + 4*t_period + t_read - t_edge/2} 0 {t_first + 4*t_period + t_read + t_edge/2} {vdd}
+ {t_first + 5*t_period - t_edge/2} {vdd} {t_first + 5*t_period + t_edge/2} 0
+ {t_first + 5*t_period + t_read - t_edge/2} 0 {t_first + 5*t_period + t_read + t_edge/2} {vdd}
+ {t_first + 6*t_period - t_edge/2} {vdd} {t_first + 6*t_period + t_edge/2} 0
+ {t_first + 6*t_period + t_read - t_edge/2} 0 {t_first + 6*t_period + t_read + t_edge/2} {vdd}
+ {t_first + 7*t_period - t_edge/2} {vdd} {t_first + 7*t_period + t_edge/2} 0
+ {t_first + 7*t_period + t_read - t_edge/2} 0 {t_first + 7*t_period + t_read + t_edge/2} {vdd})

* bitline termination and load
vbl termination 0 {vbl}
rbl termination bl {rbl}
cbl bl 0 {cbl}

xdut vdd_read 0 v_read
+ v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7
+ mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7
+ mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7
+ bl body rep_readb strobe read_column

* stored pattern, a distant level before every read and one-level neighbours back to back
rlev0 mem_a0 mem_b0 5k
rlev1 mem_a1 mem_b1 20k
rlev2 mem_a2 mem_b2 6k
rlev3 mem_a3 mem_b3 19k
rlev4 mem_a4 mem_b4 12k
rlev5 mem_a5 mem_b5 13k
rlev6 mem_a6 mem_b6 7k
rlev7 mem_a7 mem_b7 18k

.control
set numdgt=10
set width=160
set wr_singlescale
set wr_vecnames
set appendwrite
save v(vdd_read) v(rep_readb) v(strobe) vbl#branch
let supply = @vdd[dc]
set supply = "$&supply"
let bias = @vsource[dc]
set bias = "$&bias"

* level currents of each row, with the row and the replica asserted
echo "* level currents of read_column, written by benches/pattern.sp" > pattern_levels.dat
alter vrep dc = 0
foreach index 0 1 2 3 4 5 6 7
  alter vrb$index dc = 0
  dc rlev$index 5k 20k 1k
  let i_bitline = -i(vbl)
  let row = 0*i_bitline + $index
  wrdata pattern_levels.dat row i_bitline
  alter vrb$index dc = $supply
end
alter vrep dc = $supply

* the pattern from power-up
echo "* read pattern of read_column from power-up, written by benches/pattern.sp" > pattern_reads.dat
tran 200p $&t_stop 0 200p
let supply_v = v(vdd_read)
let enable = v(rep_readb)
let strobe = v(strobe)
let i_bitline = -i(vbl)
wrdata pattern_reads.dat supply_v enable strobe i_bitline

* recovery: row 7 at 20 kOhm read from rest, then after a read of row 0 at 5 kOhm and each gap
alter vsource pulse = [ $bias $bias 0 1n 1n 1u 2u ]
foreach index 0 1 2 3 4 5 6 7
  alter vrb$index pulse = [ $supply $supply 0 1n 1n 1u 2u ]
end
alter vrep pulse = [ $supply $supply 0 1n 1n 1u 2u ]
alter rlev7 = 20k

echo "* recovery of read_column, written by benches/pattern.sp" > pattern_recovery.dat
let start = 2e-9
set start = "$&start"
let low = t_read - t_edge
set low = "$&low"
let stop = start + t_read + 1e-9
alter vrb7 pulse = [ $supply 0 $start $&t_edge $&t_edge $low 1u ]
alter vrep pulse = [ $supply 0 $start $&t_edge $&t_edge $low 1u ]
tran 200p $&stop 0 200p
let gap = 0*time
let supply_v = v(vdd_read)
let enable = v(rep_readb)
let strobe = v(strobe)
let i_bitline = -i(vbl)
wrdata pattern_recovery.dat gap supply_v enable strobe i_bitline

foreach gap_ns 10 15 20 25 30 40
  let period = t_read + $gap_ns*1e-9
  let second = $start + period
  let stop = second + t_read + 1e-9
  alter vrb0 pulse = [ $supply 0 $start $&t_edge $&t_edge $low 1u ]
  alter vrb7 pulse = [ $supply 0 $&second $&t_edge $&t_edge $low 1u ]
  alter vrep pulse = [ $supply 0 $start $&t_edge $&t_edge $low $&period ]
  tran 200p $&stop 0 200p
  let gap = 0*time + $gap_ns
  let supply_v = v(vdd_read)
  let enable = v(rep_readb)
  let strobe = v(strobe)
  let i_bitline = -i(vbl)
  wrdata pattern_recovery.dat gap supply_v enable strobe i_bitline
end
.endc
.end
