v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {fill=false}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 60 -80 60 -60 {}
L 4 60 60 60 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 57.5 -82.5 62.5 -77.5 {name=vdd dir=inout}
B 5 57.5 77.5 62.5 82.5 {name=vss dir=inout}
T {clk} -75 -27 0 0 0.25 0.25 {}
T {pd} -75 13 0 0 0.25 0.25 {}
T {out} 75 -27 0 1 0.25 0.25 {}
T {vdd} 60 -56 0 0 0.25 0.25 {hcenter=true}
T {vss} 60 41 0 0 0.25 0.25 {hcenter=true}
T {@symname} -80 -79 0 0 0.25 0.25 {}
T {@name} -80 64 0 0 0.25 0.25 {}
