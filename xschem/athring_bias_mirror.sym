v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibias dir=in}
L 4 -80 -40 -60 -40 {}
T {ibias} -55 -46 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbn dir=out}
L 4 60 -40 80 -40 {}
T {vbn} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbp dir=out}
L 4 60 0 80 0 {}
T {vbp} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vbpc dir=out}
L 4 60 40 80 40 {}
T {vbpc} 55 34 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -105 0 0 0.25 0.25 {}
