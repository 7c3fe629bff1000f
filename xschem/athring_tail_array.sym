v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {fill=false}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 -100 0 -80 0 {}
L 4 60 -100 60 -80 {}
L 4 60 80 60 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=tref dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=gline dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=tail1 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=tail2 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=tail3 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 57.5 -102.5 62.5 -97.5 {name=vdd dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=vss dir=inout}
T {tref} -75 -47 0 0 0.25 0.25 {}
T {gline} -75 33 0 0 0.25 0.25 {}
T {tail1} 75 -47 0 1 0.25 0.25 {}
T {tail2} 75 -7 0 1 0.25 0.25 {}
T {tail3} 75 33 0 1 0.25 0.25 {}
T {en} -75 -7 0 0 0.25 0.25 {}
T {vdd} 60 -76 0 0 0.25 0.25 {hcenter=true}
T {vss} 60 61 0 0 0.25 0.25 {hcenter=true}
T {@symname} -80 -99 0 0 0.25 0.25 {}
T {@name} -80 84 0 0 0.25 0.25 {}
