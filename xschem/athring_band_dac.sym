v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -140 80 140 {fill=false}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 80 -100 100 -100 {}
L 4 60 -160 60 -140 {}
L 4 60 140 60 160 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=b0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=b1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=vbpc dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=out dir=out}
B 5 57.5 -162.5 62.5 -157.5 {name=vdd dir=inout}
B 5 57.5 157.5 62.5 162.5 {name=vss dir=inout}
T {b0} -75 -107 0 0 0.25 0.25 {}
T {b1} -75 -67 0 0 0.25 0.25 {}
T {b2} -75 -27 0 0 0.25 0.25 {}
T {b3} -75 13 0 0 0.25 0.25 {}
T {vbp} -75 53 0 0 0.25 0.25 {}
T {vbpc} -75 93 0 0 0.25 0.25 {}
T {out} 75 -107 0 1 0.25 0.25 {}
T {vdd} 60 -136 0 0 0.25 0.25 {hcenter=true}
T {vss} 60 121 0 0 0.25 0.25 {hcenter=true}
T {@symname} -80 -159 0 0 0.25 0.25 {}
T {@name} -80 144 0 0 0.25 0.25 {}
