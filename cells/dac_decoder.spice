* dac_decoder, written by pausense netlist from design/dac.tcl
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
