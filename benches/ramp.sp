supply ramp of read_column from 0 V, every enable following the supply, against the strobe's receiver
.param t_start = 1n
.param t_settle = 100n
.csparam t_start = {t_start}
.csparam t_settle = {t_settle}

* the supply from 0 V, its ramp set for each run below
vdd vdd_read 0 dc {vdd} pwl(0 0 {t_start} 0 {t_start + 10n} {vdd})
vbody body 0 {vbody}

* every enable deasserted, so it follows the supply up
erb0 v_readb0 0 vdd_read 0 1
erb1 v_readb1 0 vdd_read 0 1
erb2 v_readb2 0 vdd_read 0 1
erb3 v_readb3 0 vdd_read 0 1
erb4 v_readb4 0 vdd_read 0 1
erb5 v_readb5 0 vdd_read 0 1
erb6 v_readb6 0 vdd_read 0 1
erb7 v_readb7 0 vdd_read 0 1
erep rep_readb 0 vdd_read 0 1

* v_read from its bias source, which is still at 0 V, through rvread with cvread on the pin
vsource v_read_source 0 0
rvread v_read_source v_read {rvread}
cvread v_read 0 {cvread}

* bitline termination and load
vbl termination 0 {vbl}
rbl termination bl {rbl}
cbl bl 0 {cbl}

xdut vdd_read 0 v_read
+ v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7
+ mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7
+ mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7
+ bl body rep_readb strobe read_column

* stored pattern of the pattern bench
rlev0 mem_a0 mem_b0 5k
rlev1 mem_a1 mem_b1 20k
rlev2 mem_a2 mem_b2 6k
rlev3 mem_a3 mem_b3 19k
rlev4 mem_a4 mem_b4 12k
rlev5 mem_a5 mem_b5 13k
rlev6 mem_a6 mem_b6 7k
rlev7 mem_a7 mem_b7 18k

* receiver of the strobe, an inverter of the chain's gates (logic_p_w, logic_n_w and logic_l of
* design/replica.tcl) on its own supply, which is set before each DC sweep
vreceiver receiver_supply 0 {vdd}
vreceiver_in receiver_in 0 0
xreceiver_p receiver_out receiver_in receiver_supply receiver_supply sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xreceiver_n receiver_out receiver_in 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

.control
set numdgt=8
option noinit
save v(vdd_read) v(strobe) v(receiver_in) v(receiver_out)
let supply = @vdd[dc]
set supply = "$&supply"
set highest = -1
set least = 1e9

* ramps of 10 ns, 100 ns and 1 us, each with a largest step of a hundredth of the ramp
foreach ramp_ns 10 100 1000
  let t_ramp = $ramp_ns * 1e-9
  let t_top = t_start + t_ramp
  let t_stop = t_top + t_settle
  let t_step = t_ramp / 100
  alter vdd pwl = [ 0 0 $&t_start 0 $&t_top $supply ]
  tran $&t_step $&t_stop 0 $&t_step
  meas tran peak max v(strobe)
  meas tran peak_at max_at v(strobe)
  meas tran peak_supply find v(vdd_read) at=peak_at
  meas tran strobe_end find v(strobe) at=$&t_stop
  set peak = "$&peak"
  set peak_supply = "$&peak_supply"
  set strobe_end = "$&strobe_end"

  * switching threshold of the receiver at the supply of the peak, where its output equals its
  * input, found in steps of 10 mV and then of 1 mV around it
  alter vreceiver dc = $peak_supply
  let sweep_top = $peak_supply + 0.0005
  dc vreceiver_in 0 $&sweep_top 10m
  let gap = v(receiver_out) - v(receiver_in)
  meas dc coarse when gap=0
  let sweep_bottom = coarse - 0.01
  let sweep_top = coarse + 0.0105
  dc vreceiver_in $&sweep_bottom $&sweep_top 1m
  let gap = v(receiver_out) - v(receiver_in)
  meas dc threshold when gap=0
  let headroom = threshold - $peak
  echo "ramp of $ramp_ns ns: strobe at most $peak V with the supply at $peak_supply V, receiver threshold $&threshold V there, headroom $&headroom V, strobe $strobe_end V at the stop"
  if $peak > $highest
    set highest = $peak
    set highest_supply = $peak_supply
    set highest_threshold = "$&threshold"
  end
  if headroom < $least
    set least = "$&headroom"
  end
end

* the receiver at the corner's supply
alter vreceiver dc = $supply
let sweep_top = $supply + 0.0005
dc vreceiver_in 0 $&sweep_top 10m
let gap = v(receiver_out) - v(receiver_in)
meas dc coarse when gap=0
let sweep_bottom = coarse - 0.01
let sweep_top = coarse + 0.0105
dc vreceiver_in $&sweep_bottom $&sweep_top 1m
let gap = v(receiver_out) - v(receiver_in)
meas dc threshold_final when gap=0

echo "strobe_ramp_v = $highest"
echo "ramp_supply_v = $highest_supply"
echo "receiver_threshold_v = $highest_threshold"
echo "receiver_threshold_final_v = $&threshold_final"
echo "ramp_headroom_v = $least"
.endc
.end
