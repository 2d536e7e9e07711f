strobe of read_column under mismatch, row 7 read at 20 kOhm with the replica
vdd vdd_read 0 {vdd}
vbody body 0 {vbody}

* v_read from its bias source through rvread, with cvread on the pin
vsource v_read_source 0 {v_read_bias}
rvread v_read_source v_read {rvread}
cvread v_read 0 {cvread}

* enables held deasserted; row 7 and the replica get their pulse below
vrb0 v_readb0 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vrb1 v_readb1 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vrb2 v_readb2 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vrb3 v_readb3 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vrb4 v_readb4 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vrb5 v_readb5 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vrb6 v_readb6 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vrb7 v_readb7 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vrep rep_readb 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)

* bitline termination and load
vbl termination 0 {vbl}
rbl termination bl {rbl}
cbl bl 0 {cbl}

xdut vdd_read 0 v_read
+ v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7
+ mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7
+ mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7
+ bl body rep_readb strobe read_column

* stored levels, row 7 at 20 kOhm
rlev0 mem_a0 mem_b0 5k
rlev1 mem_a1 mem_b1 6k
rlev2 mem_a2 mem_b2 7k
rlev3 mem_a3 mem_b3 8k
rlev4 mem_a4 mem_b4 9k
rlev5 mem_a5 mem_b5 10k
rlev6 mem_a6 mem_b6 11k
rlev7 mem_a7 mem_b7 20k

.control
set numdgt=8
let supply = @vdd[dc]
set supply = "$&supply"

* settled current at 20 kOhm and the step to 19 kOhm, with the row and the replica asserted
alter vrb7 dc = 0
alter vrep dc = 0
alter rlev7 = 19k
op
let current = -i(vbl)
set current_19k = "$&current"
alter rlev7 = 20k
op
let current = -i(vbl)
set current_20k = "$&current"
alter vrb7 dc = $supply
alter vrep dc = $supply

* the read from rest, both enables falling at 2 ns
alter vrb7 pulse = [ $supply 0 2n 100p 100p 1u 2u ]
alter vrep pulse = [ $supply 0 2n 100p 100p 1u 2u ]
tran 50p 80n 0 50p
let midway = $supply/2
let half_step = abs($current_19k - $current_20k)/2
let miss = abs(-i(vbl) - $current_20k)
meas tran t_assert when v(rep_readb)=midway fall=1
meas tran t_strobe when v(strobe)=midway rise=1

* a current still outside the half-step band at the stop has not settled, so its
* band is moved below zero, where the settling measure finds no crossing and fails
let band = half_step
if miss[length(miss) - 1] ge half_step
  let band = -1
end
meas tran settled when miss=band cross=last from=2n
let settle_ns = (settled - t_assert)*1e9
let strobe_ns = (t_strobe - t_assert)*1e9
let margin_pct = 100*(strobe_ns/settle_ns - 1)
echo "settle_ns = $&settle_ns"
echo "strobe_ns = $&strobe_ns"
echo "margin_pct = $&margin_pct"
.endc
.end
