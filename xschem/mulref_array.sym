v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -272 0 0 0.2 0.2 {}
P 4 5 130 -260 -130 -260 -130 340 130 340 130 -260 {}
B 5 147.5 -252.5 152.5 -247.5 {name=vdd dir=inout}
L 7 130 -250 150 -250 {}
T {vdd} 125 -254 0 1 0.2 0.2 {}
B 5 -152.5 -252.5 -147.5 -247.5 {name=vbp_dac dir=in}
L 4 -150 -250 -130 -250 {}
T {vbp_dac} -125 -254 0 0 0.2 0.2 {}
B 5 147.5 -232.5 152.5 -227.5 {name=vbp_t dir=inout}
L 7 130 -230 150 -230 {}
T {vbp_t} 125 -234 0 1 0.2 0.2 {}
B 5 147.5 -212.5 152.5 -207.5 {name=dfix dir=inout}
L 7 130 -210 150 -210 {}
T {dfix} 125 -214 0 1 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=d0 dir=inout}
L 7 130 -190 150 -190 {}
T {d0} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=d1 dir=inout}
L 7 130 -170 150 -170 {}
T {d1} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=d2 dir=inout}
L 7 130 -150 150 -150 {}
T {d2} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=d3 dir=inout}
L 7 130 -130 150 -130 {}
T {d3} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=d4 dir=inout}
L 7 130 -110 150 -110 {}
T {d4} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=d5 dir=inout}
L 7 130 -90 150 -90 {}
T {d5} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=rep dir=inout}
L 7 130 -70 150 -70 {}
T {rep} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=u0_0 dir=inout}
L 7 130 -50 150 -50 {}
T {u0_0} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=u0_1 dir=inout}
L 7 130 -30 150 -30 {}
T {u0_1} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=u0_2 dir=inout}
L 7 130 -10 150 -10 {}
T {u0_2} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=u0_3 dir=inout}
L 7 130 10 150 10 {}
T {u0_3} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=u1_0 dir=inout}
L 7 130 30 150 30 {}
T {u1_0} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=u1_1 dir=inout}
L 7 130 50 150 50 {}
T {u1_1} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=u1_2 dir=inout}
L 7 130 70 150 70 {}
T {u1_2} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=u1_3 dir=inout}
L 7 130 90 150 90 {}
T {u1_3} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=u2_0 dir=inout}
L 7 130 110 150 110 {}
T {u2_0} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=u2_1 dir=inout}
L 7 130 130 150 130 {}
T {u2_1} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=u2_2 dir=inout}
L 7 130 150 150 150 {}
T {u2_2} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=u2_3 dir=inout}
L 7 130 170 150 170 {}
T {u2_3} 125 166 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=u3_0 dir=inout}
L 7 130 190 150 190 {}
T {u3_0} 125 186 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=u3_1 dir=inout}
L 7 130 210 150 210 {}
T {u3_1} 125 206 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=u3_2 dir=inout}
L 7 130 230 150 230 {}
T {u3_2} 125 226 0 1 0.2 0.2 {}
B 5 147.5 247.5 152.5 252.5 {name=u3_3 dir=inout}
L 7 130 250 150 250 {}
T {u3_3} 125 246 0 1 0.2 0.2 {}
B 5 147.5 267.5 152.5 272.5 {name=vbp_s0 dir=inout}
L 7 130 270 150 270 {}
T {vbp_s0} 125 266 0 1 0.2 0.2 {}
B 5 147.5 287.5 152.5 292.5 {name=vbp_s1 dir=inout}
L 7 130 290 150 290 {}
T {vbp_s1} 125 286 0 1 0.2 0.2 {}
B 5 147.5 307.5 152.5 312.5 {name=vbp_s2 dir=inout}
L 7 130 310 150 310 {}
T {vbp_s2} 125 306 0 1 0.2 0.2 {}
B 5 147.5 327.5 152.5 332.5 {name=vbp_s3 dir=inout}
L 7 130 330 150 330 {}
T {vbp_s3} 125 326 0 1 0.2 0.2 {}
