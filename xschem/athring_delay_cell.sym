v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 70 0 90 {}
L 4 0 -90 0 -70 {}
L 4 30 70 30 90 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=auxp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=auxn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -2.5 87.5 2.5 92.5 {name=tail dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 27.5 87.5 32.5 92.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
T {inp} -55 -47 0 0 0.12 0.12 {}
T {inn} -55 -27 0 0 0.12 0.12 {}
T {auxp} -55 13 0 0 0.12 0.12 {}
T {auxn} -55 33 0 0 0.12 0.12 {}
T {outp} 25 -27 0 0 0.12 0.12 {}
T {outn} 25 13 0 0 0.12 0.12 {}
T {tail} -10 55 0 0 0.12 0.12 {}
T {vdd} -10 -65 0 0 0.12 0.12 {}
T {vss} 22 55 0 0 0.12 0.12 {}
