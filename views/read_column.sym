v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -190 130 -190 {}
L 4 130 -190 130 190 {}
L 4 130 190 -130 190 {}
L 4 -130 190 -130 -190 {}
L 4 -150 -120 -130 -120 {}
T {vdd_read} -125 -126 0 0 0.2 0.2 {}
L 4 -150 -100 -130 -100 {}
T {v_read} -125 -106 0 0 0.2 0.2 {}
L 4 -150 -80 -130 -80 {}
T {rep_readb} -125 -86 0 0 0.2 0.2 {}
L 4 -150 -60 -130 -60 {}
T {v_readb0} -125 -66 0 0 0.2 0.2 {}
L 4 -150 -40 -130 -40 {}
T {v_readb1} -125 -46 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
T {v_readb2} -125 -26 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {v_readb3} -125 -6 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
T {v_readb4} -125 14 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
T {v_readb5} -125 34 0 0 0.2 0.2 {}
L 4 -150 60 -130 60 {}
T {v_readb6} -125 54 0 0 0.2 0.2 {}
L 4 -150 80 -130 80 {}
T {v_readb7} -125 74 0 0 0.2 0.2 {}
L 4 -150 100 -130 100 {}
T {body} -125 94 0 0 0.2 0.2 {}
L 4 -150 120 -130 120 {}
T {vss} -125 114 0 0 0.2 0.2 {}
L 4 130 -170 150 -170 {}
T {mem_a0} 125 -176 0 1 0.2 0.2 {}
L 4 130 -150 150 -150 {}
T {mem_a1} 125 -156 0 1 0.2 0.2 {}
L 4 130 -130 150 -130 {}
T {mem_a2} 125 -136 0 1 0.2 0.2 {}
L 4 130 -110 150 -110 {}
T {mem_a3} 125 -116 0 1 0.2 0.2 {}
L 4 130 -90 150 -90 {}
T {mem_a4} 125 -96 0 1 0.2 0.2 {}
L 4 130 -70 150 -70 {}
T {mem_a5} 125 -76 0 1 0.2 0.2 {}
L 4 130 -50 150 -50 {}
T {mem_a6} 125 -56 0 1 0.2 0.2 {}
L 4 130 -30 150 -30 {}
T {mem_a7} 125 -36 0 1 0.2 0.2 {}
L 4 130 -10 150 -10 {}
T {mem_b0} 125 -16 0 1 0.2 0.2 {}
L 4 130 10 150 10 {}
T {mem_b1} 125 4 0 1 0.2 0.2 {}
L 4 130 30 150 30 {}
T {mem_b2} 125 24 0 1 0.2 0.2 {}
L 4 130 50 150 50 {}
T {mem_b3} 125 44 0 1 0.2 0.2 {}
L 4 130 70 150 70 {}
T {mem_b4} 125 64 0 1 0.2 0.2 {}
L 4 130 90 150 90 {}
T {mem_b5} 125 84 0 1 0.2 0.2 {}
L 4 130 110 150 110 {}
T {mem_b6} 125 104 0 1 0.2 0.2 {}
L 4 130 130 150 130 {}
T {mem_b7} 125 124 0 1 0.2 0.2 {}
L 4 130 150 150 150 {}
T {bl} 125 144 0 1 0.2 0.2 {}
L 4 130 170 150 170 {}
T {strobe} 125 164 0 1 0.2 0.2 {}
T {@symname} -45 -206 0 0 0.3 0.3 {}
T {@name} -130 -206 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=vdd_read dir=inout}
B 5 -152.5 117.5 -147.5 122.5 {name=vss dir=inout}
B 5 -152.5 -102.5 -147.5 -97.5 {name=v_read dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=v_readb0 dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=v_readb1 dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=v_readb2 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=v_readb3 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=v_readb4 dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=v_readb5 dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=v_readb6 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=v_readb7 dir=in}
B 5 147.5 -172.5 152.5 -167.5 {name=mem_a0 dir=inout}
B 5 147.5 -152.5 152.5 -147.5 {name=mem_a1 dir=inout}
B 5 147.5 -132.5 152.5 -127.5 {name=mem_a2 dir=inout}
B 5 147.5 -112.5 152.5 -107.5 {name=mem_a3 dir=inout}
B 5 147.5 -92.5 152.5 -87.5 {name=mem_a4 dir=inout}
B 5 147.5 -72.5 152.5 -67.5 {name=mem_a5 dir=inout}
B 5 147.5 -52.5 152.5 -47.5 {name=mem_a6 dir=inout}
B 5 147.5 -32.5 152.5 -27.5 {name=mem_a7 dir=inout}
B 5 147.5 -12.5 152.5 -7.5 {name=mem_b0 dir=inout}
B 5 147.5 7.5 152.5 12.5 {name=mem_b1 dir=inout}
B 5 147.5 27.5 152.5 32.5 {name=mem_b2 dir=inout}
B 5 147.5 47.5 152.5 52.5 {name=mem_b3 dir=inout}
B 5 147.5 67.5 152.5 72.5 {name=mem_b4 dir=inout}
B 5 147.5 87.5 152.5 92.5 {name=mem_b5 dir=inout}
B 5 147.5 107.5 152.5 112.5 {name=mem_b6 dir=inout}
B 5 147.5 127.5 152.5 132.5 {name=mem_b7 dir=inout}
B 5 147.5 147.5 152.5 152.5 {name=bl dir=inout}
B 5 -152.5 97.5 -147.5 102.5 {name=body dir=inout}
B 5 -152.5 -82.5 -147.5 -77.5 {name=rep_readb dir=in}
B 5 147.5 167.5 152.5 172.5 {name=strobe dir=out}
