v_read kickback of the full column with a replica stand-in, tt 27 C 1.2 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../../cells/bias.spice
.include ../../cells/row_driver.spice
.include ../../cells/read_stage.spice
.include ../../cells/read_column.spice
.temp 27

.param vdd = 1.2
.param vbl = 0.3
.param rbl = 10k
.param cbl = 100f
.param rvread = 20k
.param cvread = 0.5p
.param vread_ideal = 0
.param t_delay = 2n
.param t_edge = 100p
.param t_read = 100n

vdd vdd_read 0 {vdd}
vrb rb0 0 dc 0 pulse({vdd} 0 {t_delay} {t_edge} {t_edge} {t_read} 1u)
vrep rep_readb 0 dc 0 pulse({vdd} 0 {t_delay} {t_edge} {t_edge} {t_read} 1u)

* v_read source
.if (vread_ideal == 1)
vread v_read 0 {v_read_bias}
.else
vread source 0 {v_read_bias}
rvread source v_read {rvread}
cvread v_read 0 {cvread}
.endif

* row 0 read at 20 kOhm, rows 1 to 7 deasserted
xcolumn vdd_read 0 v_read rb0 vdd_read vdd_read vdd_read vdd_read vdd_read vdd_read vdd_read a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 bl 0 read_column
rlevel0 a0 b0 20k
rlevel1 a1 b1 5k
rlevel2 a2 b2 7k
rlevel3 a3 b3 9k
rlevel4 a4 b4 11k
rlevel5 a5 b5 13k
rlevel6 a6 b6 15k
rlevel7 a7 b7 17k
cbl bl 0 {cbl}
rterm bl term {rbl}
vterm term 0 {vbl}

* replica stand-in on its own enable and termination
xrep_driver 0 rep_readb v_read rep_b row_driver
xrep_stage vdd_read 0 rep_readb v_read rep_a rep_b rep_bl 0 read_stage
rrep_level rep_a rep_b 20k
rrep_term rep_bl rep_term {rbl}
vrep_term rep_term 0 {vbl}

.control
* settled current and step at 20 kOhm
* op takes the dc value of the enables, so row 0 and the stand-in are asserted there
op
let current = -i(vterm)
set i_settled = "$&current"
let bias = v(v_read)
set v_bias = "$&bias"
let read_vgt = @n.xcolumn.xstage0.xmn1.nsg13_hv_nmos[vgt]
let read_cgg = @n.xcolumn.xstage0.xmn1.nsg13_hv_nmos[cgg]*1e15
let idle_cgg = @n.xcolumn.xstage1.xmn1.nsg13_hv_nmos[cgg]*1e15
let node_b = v(b0)
echo "node_b_v = $&node_b"
echo "mn1_vgt_v = $&read_vgt"
echo "mn1_cgg_read_ff = $&read_cgg"
echo "mn1_cgg_idle_ff = $&idle_cgg"
alter rlevel0 = 19k
op
let step = -i(vterm) - $i_settled
set i_step = "$&step"
alter rlevel0 = 20k
let i_settled_ua = $i_settled*1e6
let step_na = $i_step*1e9
echo "i_settled_ua = $&i_settled_ua"
echo "step_na = $&step_na"
echo "v_read_bias = $v_bias"

tran 10p 200n 0 10p
let midway = v(vdd_read)[0]/2
meas tran t_assert when v(rb0)=midway fall=1
meas tran t_release when v(rb0)=midway rise=1
* the window closes 1 ns before the release, because the current and v_read start to move on the rising edge
let window = t_release - 1n
let half_step = $i_step/2
let miss = abs(-i(vterm) - $i_settled)
meas tran settled when miss=half_step cross=last from=$&t_assert to=$&window
let offset = v(v_read) - $v_bias
meas tran high max offset from=$&t_assert to=$&window
meas tran low min offset from=$&t_assert to=$&window
let early = t_assert + 20n
meas tran held find offset at=$&early
let late = t_release + 80n
meas tran tail find offset at=$&late
let settle_ns = (settled - t_assert)*1e9
let jump_mv = high*1e3
if abs(low) > abs(high)
  let jump_mv = low*1e3
end
let held_mv = held*1e3
let tail_mv = tail*1e3
echo "settle_ns = $&settle_ns"
echo "jump_mv = $&jump_mv"
echo "held_mv = $&held_mv"
echo "tail_mv = $&tail_mv"
.endc
.end
