bitline load and read-current settling, tt 27 C and ff 0 C 1.26 V
.include ../../cells/bias.spice
.temp 27

.param corner_fast = 0
.param vdd = 1.2
.param vbl = 0.3
.param rbl = 10k
.param t_delay = 1n
.param t_edge = 100p

* a .lib section inside a subcircuit is local to it, so that both corners fit one deck
.subckt column_typical vdd_read vss v_read v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7 mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7 mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7 bl body
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../../cells/row_driver.spice
.include ../../cells/read_stage.spice
.include ../../cells/read_column.spice
xcolumn vdd_read vss v_read v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7 mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7 mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7 bl body read_column
.ends column_typical

.subckt column_fast vdd_read vss v_read v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7 mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7 mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7 bl body
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.include ../../cells/row_driver.spice
.include ../../cells/read_stage.spice
.include ../../cells/read_column.spice
xcolumn vdd_read vss v_read v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7 mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7 mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7 bl body read_column
.ends column_fast

vdd vdd_read 0 {vdd}
vread v_read 0 {v_read_bias}
vrb rb0 0 dc 0 pulse({vdd} 0 {t_delay} {t_edge} {t_edge} 100n 200n)

* row 0 read at 20 kOhm, rows 1 to 7 deasserted
.if (corner_fast == 1)
xdut vdd_read 0 v_read rb0 vdd_read vdd_read vdd_read vdd_read vdd_read vdd_read vdd_read a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 bl 0 column_fast
.else
xdut vdd_read 0 v_read rb0 vdd_read vdd_read vdd_read vdd_read vdd_read vdd_read vdd_read a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 bl 0 column_typical
.endif
rlevel0 a0 b0 20k
rlevel1 a1 b1 5k
rlevel2 a2 b2 5k
rlevel3 a3 b3 5k
rlevel4 a4 b4 5k
rlevel5 a5 b5 5k
rlevel6 a6 b6 5k
rlevel7 a7 b7 5k

cbl bl 0 0
rterm bl term {rbl}
vterm term 0 {vbl}

.control
set corner = "mos_tt, 27 deg, vdd 1.2"
foreach fast 0 1
  if $fast = 1
    set corner = "mos_ff, 0 deg, vdd 1.26"
    alterparam corner_fast = 1
    alterparam vdd = 1.26
    * reset rebuilds the circuit on the other .if branch
    reset
    option temp = 0
  end

  op
  let current = -i(vterm)
  set i_settled = "$&current"
  alter rlevel0 = 19k
  op
  let step = -i(vterm) - $i_settled
  set i_step = "$&step"
  alter rlevel0 = 20k
  let current_ua = $i_settled*1e6
  let step_na = $i_step*1e9
  echo "$corner: settled read current $&current_ua uA, step 19 to 20 kOhm $&step_na nA"

  foreach load 0 20f 100f
    alter cbl = $load
    tran 10p 30n 0 10p
    let midway = v(vdd_read)[0]/2
    meas tran t_assert when v(rb0)=midway fall=1
    let miss = abs(-i(vterm) - $i_settled)
    let half_step = $i_step/2
    meas tran settled when miss=half_step cross=last
    let settle_ns = (settled - t_assert)*1e9
    echo "$corner: cbl $load, settled to half a step $&settle_ns ns after assertion"
  end
  alter cbl = 0
end
.endc
.end
