v_read kickback at row assertion, tt 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../../cells/bias.spice
.include ../../cells/row_driver.spice
.include ../../cells/read_stage.spice
.temp 27

.param vdd = 1.2
.param vbl = 0.3
.param rbl = 10k
.param rlevel = 20k
.param rsource = 20k
.param csource = 0.5p
.param t_delay = 2n
.param t_edge = 100p

* study netlist: MN1 gate held on v_read, node B cleared by an NMOS while deasserted
.subckt reset_row vdd_read vss v_readb v_read mem_a mem_b bl body
xstage vdd_read vss v_readb v_read mem_a mem_b bl body read_stage
xclear mem_b v_readb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends reset_row

vdd vdd_read 0 {vdd}
vread vsrc 0 {v_read_bias}
vrb rb 0 dc 0 pulse({vdd} 0 {t_delay} {t_edge} {t_edge} 100n 200n)

* row driver, v_read from 20 kOhm and 0.5 pF
rsource1 vsrc vr1 {rsource}
csource1 vr1 0 {csource}
xdriver1 vdd_read 0 rb vr1 gate1 row_driver
xstage1 vdd_read 0 rb gate1 a1 b1 bl1 0 read_stage
rlevel1 a1 b1 {rlevel}
rterm1 bl1 t1 {rbl}
vterm1 t1 0 {vbl}

* row driver, ideal v_read
xdriver2 vdd_read 0 rb vsrc gate2 row_driver
xstage2 vdd_read 0 rb gate2 a2 b2 bl2 0 read_stage
rlevel2 a2 b2 {rlevel}
rterm2 bl2 t2 {rbl}
vterm2 t2 0 {vbl}

* node B reset, v_read from 20 kOhm and 0.5 pF
rsource3 vsrc vr3 {rsource}
csource3 vr3 0 {csource}
xrow3 vdd_read 0 rb vr3 a3 b3 bl3 0 reset_row
rlevel3 a3 b3 {rlevel}
rterm3 bl3 t3 {rbl}
vterm3 t3 0 {vbl}

* node B reset, ideal v_read
xrow4 vdd_read 0 rb vsrc a4 b4 bl4 0 reset_row
rlevel4 a4 b4 {rlevel}
rterm4 bl4 t4 {rbl}
vterm4 t4 0 {vbl}

* row driver, two stages asserted together on one source as a row and the replica will be
rsource5 vsrc vr5 {rsource}
csource5 vr5 0 {csource}
xdriver5 vdd_read 0 rb vr5 gate5 row_driver
xstage5 vdd_read 0 rb gate5 a5 b5 bl5 0 read_stage
rlevel5 a5 b5 {rlevel}
rterm5 bl5 t5 {rbl}
vterm5 t5 0 {vbl}
xdriver6 vdd_read 0 rb vr5 gate6 row_driver
xstage6 vdd_read 0 rb gate6 a6 b6 bl6 0 read_stage
rlevel6 a6 b6 {rlevel}
rterm6 bl6 t6 {rbl}
vterm6 t6 0 {vbl}

.control
* settled current, step and v_read sensitivity at 20 kOhm
* op takes the dc value of the enable, so the row is asserted there
op
let current = -i(vterm2)
set i_settled = "$&current"
alter rlevel2 = 19k
op
let step = -i(vterm2) - $i_settled
set i_step = "$&step"
alter rlevel2 = 20k
alter vread dc = 0.901
op
let slope = (-i(vterm2) - $i_settled)/$i_step
alter vread dc = 0.9
let current_ua = $i_settled*1e6
let step_na = $i_step*1e9
echo "settled read current $&current_ua uA, step 19 to 20 kOhm $&step_na nA"
echo "read current moves by $&slope steps per mV of v_read"

tran 10p 50n 0 10p
let midway = v(vdd_read)[0]/2
meas tran t_assert when v(rb)=midway fall=1
let half_step = $i_step/2
let resistance = @rsource1[resistance]
let capacitance = @csource1[capacitance]

foreach copy 1 3 5
  let error = abs(v(vr$copy) - v(vsrc))
  let inflow = (v(vr$copy) - v(vsrc))/resistance
  meas tran peak$copy max error from=2n to=50n
  meas tran back$copy when error=1m cross=last
  meas tran drained$copy integ inflow from=2n to=50n
  let charge_fc = (drained$copy + capacitance*(v(vr$copy)[length(time)-1] - v(vsrc)[0]))*1e15
  let jump_mv = peak$copy*1e3
  let recover_ns = (back$copy - t_assert)*1e9
  echo "copy $copy: v_read jump $&jump_mv mV, back within 1 mV $&recover_ns ns after assertion, charge $&charge_fc fC"
end

foreach copy 1 2 3 4 5
  let read$copy = -i(vterm$copy)
  let miss = abs(read$copy - $i_settled)
  meas tran settle$copy when miss=half_step cross=last
  let settle_ns = (settle$copy - t_assert)*1e9
  echo "copy $copy: settled to half a step $&settle_ns ns after assertion"
  foreach after 3 5 10
    let at = t_assert + $after*1n
    meas tran sample find read$copy at=$&at
    let deviation = (sample - $i_settled)/$i_step
    echo "copy $copy: $after ns after assertion, $&deviation steps from settled"
  end
end
.endc
.end
