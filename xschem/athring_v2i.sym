v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vctrl dir=in}
L 4 -80 -60 -60 -60 {}
T {vctrl} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbpc dir=in}
L 4 -80 -20 -60 -20 {}
T {vbpc} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=out dir=out}
L 4 60 -60 80 -60 {}
T {out} 55 -66 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 54 0 0 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} -40 -125 0 0 0.25 0.25 {}
