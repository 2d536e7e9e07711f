v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {read_column.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -150 -120 0 0 {name=p0 sig_type=std_logic lab=vdd_read}
C {lab_pin.sym} -150 120 0 0 {name=p1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 -100 0 0 {name=p2 sig_type=std_logic lab=v_read}
C {lab_pin.sym} -150 -60 0 0 {name=p3 sig_type=std_logic lab=v_readb0}
C {lab_pin.sym} -150 -40 0 0 {name=p4 sig_type=std_logic lab=v_readb1}
C {lab_pin.sym} -150 -20 0 0 {name=p5 sig_type=std_logic lab=v_readb2}
C {lab_pin.sym} -150 0 0 0 {name=p6 sig_type=std_logic lab=v_readb3}
C {lab_pin.sym} -150 20 0 0 {name=p7 sig_type=std_logic lab=v_readb4}
C {lab_pin.sym} -150 40 0 0 {name=p8 sig_type=std_logic lab=v_readb5}
C {lab_pin.sym} -150 60 0 0 {name=p9 sig_type=std_logic lab=v_readb6}
C {lab_pin.sym} -150 80 0 0 {name=p10 sig_type=std_logic lab=v_readb7}
C {lab_pin.sym} 150 -170 0 1 {name=p11 sig_type=std_logic lab=mem_a0}
C {lab_pin.sym} 150 -150 0 1 {name=p12 sig_type=std_logic lab=mem_a1}
C {lab_pin.sym} 150 -130 0 1 {name=p13 sig_type=std_logic lab=mem_a2}
C {lab_pin.sym} 150 -110 0 1 {name=p14 sig_type=std_logic lab=mem_a3}
C {lab_pin.sym} 150 -90 0 1 {name=p15 sig_type=std_logic lab=mem_a4}
C {lab_pin.sym} 150 -70 0 1 {name=p16 sig_type=std_logic lab=mem_a5}
C {lab_pin.sym} 150 -50 0 1 {name=p17 sig_type=std_logic lab=mem_a6}
C {lab_pin.sym} 150 -30 0 1 {name=p18 sig_type=std_logic lab=mem_a7}
C {lab_pin.sym} 150 -10 0 1 {name=p19 sig_type=std_logic lab=mem_b0}
C {lab_pin.sym} 150 10 0 1 {name=p20 sig_type=std_logic lab=mem_b1}
C {lab_pin.sym} 150 30 0 1 {name=p21 sig_type=std_logic lab=mem_b2}
C {lab_pin.sym} 150 50 0 1 {name=p22 sig_type=std_logic lab=mem_b3}
C {lab_pin.sym} 150 70 0 1 {name=p23 sig_type=std_logic lab=mem_b4}
C {lab_pin.sym} 150 90 0 1 {name=p24 sig_type=std_logic lab=mem_b5}
C {lab_pin.sym} 150 110 0 1 {name=p25 sig_type=std_logic lab=mem_b6}
C {lab_pin.sym} 150 130 0 1 {name=p26 sig_type=std_logic lab=mem_b7}
C {lab_pin.sym} 150 150 0 1 {name=p27 sig_type=std_logic lab=bl}
C {lab_pin.sym} -150 100 0 0 {name=p28 sig_type=std_logic lab=body}
C {lab_pin.sym} -150 -80 0 0 {name=p29 sig_type=std_logic lab=rep_readb}
C {lab_pin.sym} 150 170 0 1 {name=p30 sig_type=std_logic lab=strobe}
C {code_shown.sym} -520 -200 0 0 {name=sources only_toplevel=false value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cells/bias.spice
.include ../../cells/body_tap.spice
.include ../../cells/read_stage.spice
.include ../../cells/row_driver.spice
.include ../../cells/read_replica.spice
.include ../../cells/strobe_delay.spice
.include ../../cells/read_column.spice
vdd vdd_read 0 1.2
vss vss 0 0
vr v_read 0 \{v_read_bias\}
vbody body 0 0
vrb0 v_readb0 0 0
vrb1 v_readb1 0 1.2
vrb2 v_readb2 0 1.2
vrb3 v_readb3 0 1.2
vrb4 v_readb4 0 1.2
vrb5 v_readb5 0 1.2
vrb6 v_readb6 0 1.2
vrb7 v_readb7 0 1.2
vrep rep_readb 0 1.2
vbl termination 0 0.3
rbl termination bl 10k
rlev0 mem_a0 mem_b0 5k
rlev1 mem_a1 mem_b1 5k
rlev2 mem_a2 mem_b2 5k
rlev3 mem_a3 mem_b3 5k
rlev4 mem_a4 mem_b4 5k
rlev5 mem_a5 mem_b5 5k
rlev6 mem_a6 mem_b6 5k
rlev7 mem_a7 mem_b7 5k
.control
op
print -i(vbl)
.endc
"}
