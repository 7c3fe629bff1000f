v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=tref dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=tail1 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=tail2 dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=tail3 dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -50 0 0 0.2 0.2 {}
T {tref} -55 -37 0 0 0.12 0.12 {}
T {en} -55 23 0 0 0.12 0.12 {}
T {tail1} 25 -37 0 0 0.12 0.12 {}
T {tail2} 25 -7 0 0 0.12 0.12 {}
T {tail3} 25 23 0 0 0.12 0.12 {}
