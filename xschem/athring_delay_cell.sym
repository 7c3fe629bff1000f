v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {fill=false}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 0 100 0 120 {}
L 4 60 -120 60 -100 {}
L 4 60 100 60 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=auxp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=auxn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
B 5 -2.5 117.5 2.5 122.5 {name=tail dir=inout}
B 5 57.5 -122.5 62.5 -117.5 {name=vdd dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=vss dir=inout}
T {inp} -75 -67 0 0 0.25 0.25 {}
T {inn} -75 -27 0 0 0.25 0.25 {}
T {auxp} -75 13 0 0 0.25 0.25 {}
T {auxn} -75 53 0 0 0.25 0.25 {}
T {outp} 75 -67 0 1 0.25 0.25 {}
T {outn} 75 -27 0 1 0.25 0.25 {}
T {tail} 0 81 0 0 0.25 0.25 {hcenter=true}
T {vdd} 60 -96 0 0 0.25 0.25 {hcenter=true}
T {vss} 60 81 0 0 0.25 0.25 {hcenter=true}
T {@symname} -80 -119 0 0 0.25 0.25 {}
T {@name} -80 104 0 0 0.25 0.25 {}
