strobe of read_column, each row read at 20 kOhm with the replica
vdd vdd_read 0 {vdd}
vbody body 0 {vbody}

* v_read from its bias source through rvread, with cvread on the pin
vsource v_read_source 0 {v_read_bias}
rvread v_read_source v_read {rvread}
cvread v_read 0 {cvread}

* enables held deasserted; the loop below gives one row and the replica their pulse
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

* stored levels, the read row is set to 20 kOhm in turn
rlev0 mem_a0 mem_b0 5k
rlev1 mem_a1 mem_b1 6k
rlev2 mem_a2 mem_b2 7k
rlev3 mem_a3 mem_b3 8k
rlev4 mem_a4 mem_b4 9k
rlev5 mem_a5 mem_b5 10k
rlev6 mem_a6 mem_b6 11k
rlev7 mem_a7 mem_b7 12k

.control
set numdgt=8
let supply = @vdd[dc]
set supply = "$&supply"

foreach index 0 1 2 3 4 5 6 7
  * settled current at 20 kOhm and the step to 19 kOhm, with the row and the replica asserted
  alter vrb$index dc = 0
  alter vrep dc = 0
  alter rlev$index = 19k
  op
  let current = -i(vbl)
  set current_19k = "$&current"
  alter rlev$index = 20k
  op
  let current = -i(vbl)
  set current_20k = "$&current"
  alter vrb$index dc = $supply
  alter vrep dc = $supply

  * the read from rest, both enables falling at 2 ns
  alter vrb$index pulse = [ $supply 0 2n 100p 100p 1u 2u ]
  alter vrep pulse = [ $supply 0 2n 100p 100p 1u 2u ]
  tran 50p 80n 0 50p
  let midway = $supply/2
  let half_step = abs($current_19k - $current_20k)/2
  let miss = abs(-i(vbl) - $current_20k)
  meas tran t_assert when v(rep_readb)=midway fall=1
  meas tran t_strobe when v(strobe)=midway rise=1
  meas tran strobe_idle max v(strobe) from=0 to=2n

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
  echo "row $index"
  echo "settle_ns = $&settle_ns"
  echo "strobe_ns = $&strobe_ns"
  echo "margin_pct = $&margin_pct"
  echo "strobe_idle_v = $&strobe_idle"
  set settle_$index = "$&settle_ns"

  * back to rest, with the row's own level
  alter vrb$index pulse = [ $supply $supply 0 1n 1n 1u 2u ]
  alter vrep pulse = [ $supply $supply 0 1n 1n 1u 2u ]
  let level = (5 + $index)*1000
  alter rlev$index = $&level
end

* row 0 with v_read through rvread, read in the loop, against v_read straight from its source,
* for the kick of the gate charge
let source_resistance = @rvread[resistance]
set source_resistance = "$&source_resistance"
alter vrb0 dc = 0
alter vrep dc = 0
alter rlev0 = 19k
op
let current = -i(vbl)
set current_19k = "$&current"
alter rlev0 = 20k
op
let current = -i(vbl)
set current_20k = "$&current"
alter vrb0 dc = $supply
alter vrep dc = $supply

* this read shows only the settling, so a coarser step will do
alter vrb0 pulse = [ $supply 0 2n 100p 100p 1u 2u ]
alter vrep pulse = [ $supply 0 2n 100p 100p 1u 2u ]
alter rvread = 1m
tran 0.1n 80n 0 0.1n
let midway = $supply/2
let half_step = abs($current_19k - $current_20k)/2
let miss = abs(-i(vbl) - $current_20k)
meas tran t_assert when v(rep_readb)=midway fall=1
let band = half_step
if miss[length(miss) - 1] ge half_step
  let band = -1
end
meas tran settled when miss=band cross=last from=2n
let settle_ns = (settled - t_assert)*1e9
alter rvread = $source_resistance
let kick_ratio = $settle_0/settle_ns
echo "kick_ratio = $&kick_ratio"
.endc
.end
