one read stage at ss 85 C 1.14 V, bitline current behind the termination over the 16 levels
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.include ../../cells/bias.spice
.include ../../cells/row_driver.spice
.include ../../cells/read_stage.spice
.temp 85
.option klu

.param vdd = 1.14
.param vbl = 0.3
.param rbl = 10k

vdd vdd_read 0 {vdd}
vread v_read 0 {v_read_bias}
vrb v_readb 0 0

* selected row, MN2 body at 0 V
xdriver 0 v_readb v_read mem_b row_driver
xstage vdd_read 0 v_readb v_read mem_a mem_b bl 0 read_stage
rlevel mem_a mem_b 5k

* bitline termination
vbl termination 0 {vbl}
rbl termination bl {rbl}

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
dc rlevel 5k 20k 1k
let i_bitline = -i(vbl)
let i_supply = -i(vdd)
let v_node_b = v(mem_b)
let v_bitline = v(bl)
wrdata steps.dat i_bitline v_node_b v_bitline i_supply
.endc
.end
