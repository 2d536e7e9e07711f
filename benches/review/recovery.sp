node B recovery after deassertion, ss 0 C 1.14 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.include ../../cells/bias.spice
.include ../../cells/row_driver.spice
.include ../../cells/read_stage.spice
.temp 0

.param vdd = 1.14
.param vbl = 0.3
.param rbl = 10k
.param t_delay = 1n
.param t_edge = 100p
.param t_read = 40n

* three more MN2 gates on node B, standing in for the replica load
.subckt gate_load node vss
xload1 vss node vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
xload2 vss node vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
xload3 vss node vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends gate_load

vdd vdd_read 0 {vdd}
vread v_read 0 {v_read_bias}
vrb rb 0 dc 0 pulse({vdd} 0 {t_delay} {t_edge} {t_edge} {t_read} 200n)

* 5 kOhm
xdriver1 0 rb v_read b1 row_driver
xstage1 vdd_read 0 rb v_read a1 b1 bl1 0 read_stage
rlevel1 a1 b1 5k
rterm1 bl1 t1 {rbl}
vterm1 t1 0 {vbl}

* 20 kOhm
xdriver2 0 rb v_read b2 row_driver
xstage2 vdd_read 0 rb v_read a2 b2 bl2 0 read_stage
rlevel2 a2 b2 20k
rterm2 bl2 t2 {rbl}
vterm2 t2 0 {vbl}

* 5 kOhm, four MN2 gates on node B
xdriver3 0 rb v_read b3 row_driver
xstage3 vdd_read 0 rb v_read a3 b3 bl3 0 read_stage
xload3 b3 0 gate_load
rlevel3 a3 b3 5k
rterm3 bl3 t3 {rbl}
vterm3 t3 0 {vbl}

* 20 kOhm, four MN2 gates on node B
xdriver4 0 rb v_read b4 row_driver
xstage4 vdd_read 0 rb v_read a4 b4 bl4 0 read_stage
xload4 b4 0 gate_load
rlevel4 a4 b4 20k
rterm4 bl4 t4 {rbl}
vterm4 t4 0 {vbl}

* 5 kOhm, four MN2 gates on node B, no clear device
xstage5 vdd_read 0 rb v_read a5 b5 bl5 0 read_stage
xload5 b5 0 gate_load
rlevel5 a5 b5 5k
rterm5 bl5 t5 {rbl}
vterm5 t5 0 {vbl}

* 20 kOhm, four MN2 gates on node B, no clear device
xstage6 vdd_read 0 rb v_read a6 b6 bl6 0 read_stage
xload6 b6 0 gate_load
rlevel6 a6 b6 20k
rterm6 bl6 t6 {rbl}
vterm6 t6 0 {vbl}

.control
* asserted operating point, MN2 threshold and the step at 20 kOhm
* op takes the dc value of the enable, so the row is asserted there
op
let threshold = @n.xstage2.xmn2.nsg13_hv_nmos[vth]
set v_threshold = "$&threshold"
let current = -i(vterm2)
set i_20k = "$&current"
alter rlevel2 = 19k
op
let step = -i(vterm2) - $i_20k
set i_step = "$&step"
alter rlevel2 = 20k
let step_na = $i_step*1e9
echo "MN2 threshold $v_threshold V, step 19 to 20 kOhm $&step_na nA"
foreach copy 1 2 3 4 5 6
  let node_b = op1.v(b$copy)
  let read_ua = -op1.i(vterm$copy)*1e6
  echo "copy $copy: asserted node B $&node_b V, read current $&read_ua uA"
end

tran 10p 60n 0 10p
let midway = v(vdd_read)[0]/2
meas tran t_release when v(rb)=midway rise=1
let before = t_release - 1n
let tenth_step = $i_step/10
foreach copy 1 2 3 4 5 6
  let read$copy = -i(vterm$copy)
  meas tran held$copy find v(b$copy) at=$&before
  meas tran below$copy when v(b$copy)=$v_threshold fall=last
  meas tran quiet$copy when read$copy=tenth_step fall=last
  let below_ns = (below$copy - t_release)*1e9
  let quiet_ns = (quiet$copy - t_release)*1e9
  let short_mv = (op1.v(b$copy) - held$copy)*1e3
  echo "copy $copy: node B $&short_mv mV short of its operating point 1 ns before deassertion"
  echo "copy $copy: node B below threshold $&below_ns ns, read current below a tenth of a step $&quiet_ns ns after deassertion"
end
.endc
.end
