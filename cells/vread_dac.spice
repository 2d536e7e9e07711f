* vread_dac, written by pausense netlist from design/dac.tcl
.subckt vread_dac vdd_read vss en code0 code1 code2 code3 code4 v_read
xenable vdd_read vss en enb gate_inv
xheader0 top enb vdd_read vdd_read sg13_hv_pmos w=2.93u l=0.45u ng=1 m=1
xheader1 top enb vdd_read vdd_read sg13_hv_pmos w=2.93u l=0.45u ng=1 m=1
xheader2 top enb vdd_read vdd_read sg13_hv_pmos w=2.93u l=0.45u ng=1 m=1
xheader3 top enb vdd_read vdd_read sg13_hv_pmos w=2.93u l=0.45u ng=1 m=1
xheader4 top enb vdd_read vdd_read sg13_hv_pmos w=2.93u l=0.45u ng=1 m=1
xheader5 top enb vdd_read vdd_read sg13_hv_pmos w=2.93u l=0.45u ng=1 m=1
xheader6 top enb vdd_read vdd_read sg13_hv_pmos w=2.93u l=0.45u ng=1 m=1
xtop0 top tap31 vss rppd w=1u l=2.05u b=0
xunit31 tap31 tap30 vss rppd w=1u l=1.67u b=0
xunit30 tap30 tap29 vss rppd w=1u l=1.67u b=0
xunit29 tap29 tap28 vss rppd w=1u l=1.67u b=0
xunit28 tap28 tap27 vss rppd w=1u l=1.67u b=0
xunit27 tap27 tap26 vss rppd w=1u l=1.67u b=0
xunit26 tap26 tap25 vss rppd w=1u l=1.67u b=0
xunit25 tap25 tap24 vss rppd w=1u l=1.67u b=0
xunit24 tap24 tap23 vss rppd w=1u l=1.67u b=0
xunit23 tap23 tap22 vss rppd w=1u l=1.67u b=0
xunit22 tap22 tap21 vss rppd w=1u l=1.67u b=0
xunit21 tap21 tap20 vss rppd w=1u l=1.67u b=0
xunit20 tap20 tap19 vss rppd w=1u l=1.67u b=0
xunit19 tap19 tap18 vss rppd w=1u l=1.67u b=0
xunit18 tap18 tap17 vss rppd w=1u l=1.67u b=0
xunit17 tap17 tap16 vss rppd w=1u l=1.67u b=0
xunit16 tap16 tap15 vss rppd w=1u l=1.67u b=0
xunit15 tap15 tap14 vss rppd w=1u l=1.67u b=0
xunit14 tap14 tap13 vss rppd w=1u l=1.67u b=0
xunit13 tap13 tap12 vss rppd w=1u l=1.67u b=0
xunit12 tap12 tap11 vss rppd w=1u l=1.67u b=0
xunit11 tap11 tap10 vss rppd w=1u l=1.67u b=0
xunit10 tap10 tap9 vss rppd w=1u l=1.67u b=0
xunit9 tap9 tap8 vss rppd w=1u l=1.67u b=0
xunit8 tap8 tap7 vss rppd w=1u l=1.67u b=0
xunit7 tap7 tap6 vss rppd w=1u l=1.67u b=0
xunit6 tap6 tap5 vss rppd w=1u l=1.67u b=0
xunit5 tap5 tap4 vss rppd w=1u l=1.67u b=0
xunit4 tap4 tap3 vss rppd w=1u l=1.67u b=0
xunit3 tap3 tap2 vss rppd w=1u l=1.67u b=0
xunit2 tap2 tap1 vss rppd w=1u l=1.67u b=0
xunit1 tap1 tap0 vss rppd w=1u l=1.67u b=0
xbottom0 tap0 lower1 vss rppd w=1u l=18.74u b=0
xbottom1 lower1 lower2 vss rppd w=1u l=18.74u b=0
xbottom2 lower2 lower3 vss rppd w=1u l=18.74u b=0
xbottom3 lower3 lower4 vss rppd w=1u l=18.74u b=0
xbottom4 lower4 lower5 vss rppd w=1u l=18.74u b=0
xbottom5 lower5 lower6 vss rppd w=1u l=18.74u b=0
xbottom6 lower6 lower7 vss rppd w=1u l=18.74u b=0
xbottom7 lower7 lower8 vss rppd w=1u l=18.74u b=0
xbottom8 lower8 lower9 vss rppd w=1u l=18.74u b=0
xbottom9 lower9 bottom vss rppd w=1u l=18.74u b=0
xfooter0 bottom en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xfooter1 bottom en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xfooter2 bottom en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xfooter3 bottom en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xfooter4 bottom en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xfooter5 bottom en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xfooter6 bottom en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xfooter7 bottom en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xfooter8 bottom en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xselector0 v_read selb0 tap0 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector1 v_read selb1 tap1 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector2 v_read selb2 tap2 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector3 v_read selb3 tap3 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector4 v_read selb4 tap4 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector5 v_read selb5 tap5 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector6 v_read selb6 tap6 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector7 v_read selb7 tap7 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector8 v_read selb8 tap8 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector9 v_read selb9 tap9 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector10 v_read selb10 tap10 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector11 v_read selb11 tap11 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector12 v_read selb12 tap12 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector13 v_read selb13 tap13 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector14 v_read selb14 tap14 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector15 v_read selb15 tap15 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector16 v_read selb16 tap16 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector17 v_read selb17 tap17 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector18 v_read selb18 tap18 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector19 v_read selb19 tap19 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector20 v_read selb20 tap20 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector21 v_read selb21 tap21 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector22 v_read selb22 tap22 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector23 v_read selb23 tap23 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector24 v_read selb24 tap24 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector25 v_read selb25 tap25 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector26 v_read selb26 tap26 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector27 v_read selb27 tap27 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector28 v_read selb28 tap28 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector29 v_read selb29 tap29 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector30 v_read selb30 tap30 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xselector31 v_read selb31 tap31 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xpulldown v_read enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcapacitor v_read vss cap_cmim w=18.3u l=18.3u
xdecoder vdd_read vss code0 code1 code2 code3 code4 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 dac_decoder
.ends vread_dac
