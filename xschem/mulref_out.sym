v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 90 130 90 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vdd dir=inout}
L 7 130 -60 150 -60 {}
T {vdd} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vss dir=inout}
L 7 130 -40 150 -40 {}
T {vss} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=vbc dir=in}
L 4 -150 -60 -130 -60 {}
T {vbc} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=r0 dir=in}
L 4 -150 -40 -130 -40 {}
T {r0} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=r1 dir=in}
L 4 -150 -20 -130 -20 {}
T {r1} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=u0 dir=inout}
L 7 130 -20 150 -20 {}
T {u0} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=u1 dir=inout}
L 7 130 0 150 0 {}
T {u1} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=u2 dir=inout}
L 7 130 20 150 20 {}
T {u2} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=u3 dir=inout}
L 7 130 40 150 40 {}
T {u3} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=iout dir=out}
L 4 130 60 150 60 {}
T {iout} 125 56 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vbp_t dir=in}
L 4 -150 0 -130 0 {}
T {vbp_t} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=vbp_s dir=inout}
L 7 130 80 150 80 {}
T {vbp_s} 125 76 0 1 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=cal_en dir=in}
L 4 -150 20 -130 20 {}
T {cal_en} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=pd dir=in}
L 4 -150 40 -130 40 {}
T {pd} -125 36 0 0 0.2 0.2 {}
