v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vbp dir=in}
L 4 -80 -80 -60 -80 {}
T {vbp} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vbpc dir=in}
L 4 -80 -40 -60 -40 {}
T {vbpc} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel dir=in}
L 4 -80 0 -60 0 {}
T {sel} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=seln dir=in}
L 4 -80 40 -60 40 {}
T {seln} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=out dir=out}
L 4 60 -80 80 -80 {}
T {out} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=dump dir=out}
L 4 60 -40 80 -40 {}
T {dump} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
L 4 -80 80 -60 80 {}
T {vdd} -55 74 0 0 0.2 0.2 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -40 -145 0 0 0.25 0.25 {}
