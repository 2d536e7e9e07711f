* vread_dac for the kit's KLayout LVS, written by pausense netlist from design/dac.tcl
.subckt gate_inv vdd_read vss a y
Mp y a vdd_read vdd_read sg13_hv_pmos W=1u L=0.45u
Mn y a vss vss sg13_hv_nmos W=0.5u L=0.45u
.ends gate_inv
.subckt gate_nor2 vdd_read vss a b y
Mpa upper a vdd_read vdd_read sg13_hv_pmos W=2u L=0.45u
Mpb y b upper vdd_read sg13_hv_pmos W=2u L=0.45u
Mna y a vss vss sg13_hv_nmos W=0.5u L=0.45u
Mnb y b vss vss sg13_hv_nmos W=0.5u L=0.45u
.ends gate_nor2
.subckt gate_nor3 vdd_read vss a b c y
Mpa upper a vdd_read vdd_read sg13_hv_pmos W=3u L=0.45u
Mpb middle b upper vdd_read sg13_hv_pmos W=3u L=0.45u
Mpc y c middle vdd_read sg13_hv_pmos W=3u L=0.45u
Mna y a vss vss sg13_hv_nmos W=0.5u L=0.45u
Mnb y b vss vss sg13_hv_nmos W=0.5u L=0.45u
Mnc y c vss vss sg13_hv_nmos W=0.5u L=0.45u
.ends gate_nor3
.subckt gate_nand2 vdd_read vss a b y
Mpa y a vdd_read vdd_read sg13_hv_pmos W=1u L=0.45u
Mpb y b vdd_read vdd_read sg13_hv_pmos W=1u L=0.45u
Mna y a tail vss sg13_hv_nmos W=1u L=0.45u
Mnb tail b vss vss sg13_hv_nmos W=1u L=0.45u
.ends gate_nand2
.subckt dac_decoder vdd_read vss code0 code1 code2 code3 code4 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31
xinvert0 vdd_read vss code0 codeb0 gate_inv
xinvert1 vdd_read vss code1 codeb1 gate_inv
xinvert2 vdd_read vss code2 codeb2 gate_inv
xinvert3 vdd_read vss code3 codeb3 gate_inv
xinvert4 vdd_read vss code4 codeb4 gate_inv
xlow0 vdd_read vss code0 code1 low0 gate_nor2
xlow1 vdd_read vss codeb0 code1 low1 gate_nor2
xlow2 vdd_read vss code0 codeb1 low2 gate_nor2
xlow3 vdd_read vss codeb0 codeb1 low3 gate_nor2
xhigh0 vdd_read vss code2 code3 code4 high0 gate_nor3
xhigh1 vdd_read vss codeb2 code3 code4 high1 gate_nor3
xhigh2 vdd_read vss code2 codeb3 code4 high2 gate_nor3
xhigh3 vdd_read vss codeb2 codeb3 code4 high3 gate_nor3
xhigh4 vdd_read vss code2 code3 codeb4 high4 gate_nor3
xhigh5 vdd_read vss codeb2 code3 codeb4 high5 gate_nor3
xhigh6 vdd_read vss code2 codeb3 codeb4 high6 gate_nor3
xhigh7 vdd_read vss codeb2 codeb3 codeb4 high7 gate_nor3
xselect0 vdd_read vss low0 high0 selb0 gate_nand2
xselect1 vdd_read vss low1 high0 selb1 gate_nand2
xselect2 vdd_read vss low2 high0 selb2 gate_nand2
xselect3 vdd_read vss low3 high0 selb3 gate_nand2
xselect4 vdd_read vss low0 high1 selb4 gate_nand2
xselect5 vdd_read vss low1 high1 selb5 gate_nand2
xselect6 vdd_read vss low2 high1 selb6 gate_nand2
xselect7 vdd_read vss low3 high1 selb7 gate_nand2
xselect8 vdd_read vss low0 high2 selb8 gate_nand2
xselect9 vdd_read vss low1 high2 selb9 gate_nand2
xselect10 vdd_read vss low2 high2 selb10 gate_nand2
xselect11 vdd_read vss low3 high2 selb11 gate_nand2
xselect12 vdd_read vss low0 high3 selb12 gate_nand2
xselect13 vdd_read vss low1 high3 selb13 gate_nand2
xselect14 vdd_read vss low2 high3 selb14 gate_nand2
xselect15 vdd_read vss low3 high3 selb15 gate_nand2
xselect16 vdd_read vss low0 high4 selb16 gate_nand2
xselect17 vdd_read vss low1 high4 selb17 gate_nand2
xselect18 vdd_read vss low2 high4 selb18 gate_nand2
xselect19 vdd_read vss low3 high4 selb19 gate_nand2
xselect20 vdd_read vss low0 high5 selb20 gate_nand2
xselect21 vdd_read vss low1 high5 selb21 gate_nand2
xselect22 vdd_read vss low2 high5 selb22 gate_nand2
xselect23 vdd_read vss low3 high5 selb23 gate_nand2
xselect24 vdd_read vss low0 high6 selb24 gate_nand2
xselect25 vdd_read vss low1 high6 selb25 gate_nand2
xselect26 vdd_read vss low2 high6 selb26 gate_nand2
xselect27 vdd_read vss low3 high6 selb27 gate_nand2
xselect28 vdd_read vss low0 high7 selb28 gate_nand2
xselect29 vdd_read vss low1 high7 selb29 gate_nand2
xselect30 vdd_read vss low2 high7 selb30 gate_nand2
xselect31 vdd_read vss low3 high7 selb31 gate_nand2
.ends dac_decoder
.subckt vread_dac vdd_read vss en code0 code1 code2 code3 code4 v_read
xenable vdd_read vss en enb gate_inv
Mheader0 top enb vdd_read vdd_read sg13_hv_pmos W=2.93u L=0.45u
Mheader1 top enb vdd_read vdd_read sg13_hv_pmos W=2.93u L=0.45u
Mheader2 top enb vdd_read vdd_read sg13_hv_pmos W=2.93u L=0.45u
Mheader3 top enb vdd_read vdd_read sg13_hv_pmos W=2.93u L=0.45u
Mheader4 top enb vdd_read vdd_read sg13_hv_pmos W=2.93u L=0.45u
Mheader5 top enb vdd_read vdd_read sg13_hv_pmos W=2.93u L=0.45u
Mheader6 top enb vdd_read vdd_read sg13_hv_pmos W=2.93u L=0.45u
Rtop0 top tap31 vss rppd w=1u l=2.05u b=0
Runit31 tap31 tap30 vss rppd w=1u l=1.67u b=0
Runit30 tap30 tap29 vss rppd w=1u l=1.67u b=0
Runit29 tap29 tap28 vss rppd w=1u l=1.67u b=0
Runit28 tap28 tap27 vss rppd w=1u l=1.67u b=0
Runit27 tap27 tap26 vss rppd w=1u l=1.67u b=0
Runit26 tap26 tap25 vss rppd w=1u l=1.67u b=0
Runit25 tap25 tap24 vss rppd w=1u l=1.67u b=0
Runit24 tap24 tap23 vss rppd w=1u l=1.67u b=0
Runit23 tap23 tap22 vss rppd w=1u l=1.67u b=0
Runit22 tap22 tap21 vss rppd w=1u l=1.67u b=0
Runit21 tap21 tap20 vss rppd w=1u l=1.67u b=0
Runit20 tap20 tap19 vss rppd w=1u l=1.67u b=0
Runit19 tap19 tap18 vss rppd w=1u l=1.67u b=0
Runit18 tap18 tap17 vss rppd w=1u l=1.67u b=0
Runit17 tap17 tap16 vss rppd w=1u l=1.67u b=0
Runit16 tap16 tap15 vss rppd w=1u l=1.67u b=0
Runit15 tap15 tap14 vss rppd w=1u l=1.67u b=0
Runit14 tap14 tap13 vss rppd w=1u l=1.67u b=0
Runit13 tap13 tap12 vss rppd w=1u l=1.67u b=0
Runit12 tap12 tap11 vss rppd w=1u l=1.67u b=0
Runit11 tap11 tap10 vss rppd w=1u l=1.67u b=0
Runit10 tap10 tap9 vss rppd w=1u l=1.67u b=0
Runit9 tap9 tap8 vss rppd w=1u l=1.67u b=0
Runit8 tap8 tap7 vss rppd w=1u l=1.67u b=0
Runit7 tap7 tap6 vss rppd w=1u l=1.67u b=0
Runit6 tap6 tap5 vss rppd w=1u l=1.67u b=0
Runit5 tap5 tap4 vss rppd w=1u l=1.67u b=0
Runit4 tap4 tap3 vss rppd w=1u l=1.67u b=0
Runit3 tap3 tap2 vss rppd w=1u l=1.67u b=0
Runit2 tap2 tap1 vss rppd w=1u l=1.67u b=0
Runit1 tap1 tap0 vss rppd w=1u l=1.67u b=0
Rbottom0 tap0 lower1 vss rppd w=1u l=18.74u b=0
Rbottom1 lower1 lower2 vss rppd w=1u l=18.74u b=0
Rbottom2 lower2 lower3 vss rppd w=1u l=18.74u b=0
Rbottom3 lower3 lower4 vss rppd w=1u l=18.74u b=0
Rbottom4 lower4 lower5 vss rppd w=1u l=18.74u b=0
Rbottom5 lower5 lower6 vss rppd w=1u l=18.74u b=0
Rbottom6 lower6 lower7 vss rppd w=1u l=18.74u b=0
Rbottom7 lower7 lower8 vss rppd w=1u l=18.74u b=0
Rbottom8 lower8 lower9 vss rppd w=1u l=18.74u b=0
Rbottom9 lower9 bottom vss rppd w=1u l=18.74u b=0
Mfooter0 bottom en vss vss sg13_hv_nmos W=1u L=0.45u
Mfooter1 bottom en vss vss sg13_hv_nmos W=1u L=0.45u
Mfooter2 bottom en vss vss sg13_hv_nmos W=1u L=0.45u
Mfooter3 bottom en vss vss sg13_hv_nmos W=1u L=0.45u
Mfooter4 bottom en vss vss sg13_hv_nmos W=1u L=0.45u
Mfooter5 bottom en vss vss sg13_hv_nmos W=1u L=0.45u
Mfooter6 bottom en vss vss sg13_hv_nmos W=1u L=0.45u
Mfooter7 bottom en vss vss sg13_hv_nmos W=1u L=0.45u
Mfooter8 bottom en vss vss sg13_hv_nmos W=1u L=0.45u
Mselector0 v_read selb0 tap0 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector1 v_read selb1 tap1 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector2 v_read selb2 tap2 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector3 v_read selb3 tap3 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector4 v_read selb4 tap4 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector5 v_read selb5 tap5 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector6 v_read selb6 tap6 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector7 v_read selb7 tap7 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector8 v_read selb8 tap8 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector9 v_read selb9 tap9 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector10 v_read selb10 tap10 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector11 v_read selb11 tap11 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector12 v_read selb12 tap12 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector13 v_read selb13 tap13 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector14 v_read selb14 tap14 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector15 v_read selb15 tap15 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector16 v_read selb16 tap16 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector17 v_read selb17 tap17 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector18 v_read selb18 tap18 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector19 v_read selb19 tap19 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector20 v_read selb20 tap20 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector21 v_read selb21 tap21 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector22 v_read selb22 tap22 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector23 v_read selb23 tap23 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector24 v_read selb24 tap24 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector25 v_read selb25 tap25 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector26 v_read selb26 tap26 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector27 v_read selb27 tap27 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector28 v_read selb28 tap28 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector29 v_read selb29 tap29 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector30 v_read selb30 tap30 vdd_read sg13_lv_pmos W=5u L=0.5u
Mselector31 v_read selb31 tap31 vdd_read sg13_lv_pmos W=5u L=0.5u
Mpulldown v_read enb vss vss sg13_hv_nmos W=1u L=0.45u
Ccapacitor v_read vss cap_cmim w=18.3u l=18.3u
xdecoder vdd_read vss code0 code1 code2 code3 code4 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 dac_decoder
.ends vread_dac
