v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbn dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=vdd dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vss dir=inout}
T {inp} -55 -66 0 0 0.15 0.15 {}
T {inn} -55 -46 0 0 0.15 0.15 {}
T {vbn} -55 -26 0 0 0.15 0.15 {}
T {vdd} 55 -66 0 1 0.15 0.15 {}
T {vss} 55 -46 0 1 0.15 0.15 {}
T {@symname} -40 -105 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
