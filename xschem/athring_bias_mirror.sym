v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {fill=false}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 80 -100 80 -80 {}
L 4 80 80 80 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ibias dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=pd dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=vbn dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vbp dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vbpc dir=out}
B 5 117.5 77.5 122.5 82.5 {name=pb dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=vdd dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
T {ibias} -95 -47 0 0 0.25 0.25 {}
T {pd} -95 33 0 0 0.25 0.25 {}
T {vbn} 95 -47 0 1 0.25 0.25 {}
T {vbp} 95 -7 0 1 0.25 0.25 {}
T {vbpc} 95 33 0 1 0.25 0.25 {}
T {pb} 95 73 0 1 0.25 0.25 {}
T {vdd} 80 -76 0 0 0.25 0.25 {hcenter=true}
T {vss} 80 61 0 0 0.25 0.25 {hcenter=true}
T {@symname} -100 -99 0 0 0.25 0.25 {}
T {@name} -100 84 0 0 0.25 0.25 {}
