v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 -60 180 60 180 {}
L 4 -60 -180 -60 180 {}
L 4 60 -180 60 180 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=b0 dir=in}
L 4 -80 -140 -60 -140 {}
T {b0} -55 -146 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=b1 dir=in}
L 4 -80 -100 -60 -100 {}
T {b1} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=b2 dir=in}
L 4 -80 -60 -60 -60 {}
T {b2} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b3 dir=in}
L 4 -80 -20 -60 -20 {}
T {b3} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=in}
L 4 -80 20 -60 20 {}
T {vbp} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbpc dir=in}
L 4 -80 60 -60 60 {}
T {vbpc} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -142.5 82.5 -137.5 {name=out dir=out}
L 4 60 -140 80 -140 {}
T {out} 55 -146 0 1 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd dir=inout}
L 4 -80 100 -60 100 {}
T {vdd} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vss dir=inout}
L 4 -80 140 -60 140 {}
T {vss} -55 134 0 0 0.2 0.2 {}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -205 0 0 0.25 0.25 {}
