v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2} -400 -560 0 0 0.5 0.5 {}
T {TSPC flip-flop, positive edge, qb fed back to D} -400 -480 0 0 0.3 0.3 {}
T {series pull-up} 200 -270 0 0 0.3 0.3 {}
T {4 GHz at ss_100C} 200 -150 0 0 0.3 0.3 {}
T {minimum: discharges a only} 140 10 0 0 0.3 0.3 {}
T {precharges b} 740 -270 0 0 0.3 0.3 {}
T {evaluates b} 800 -150 0 0 0.3 0.3 {}
T {evaluates b} 740 10 0 0 0.3 0.3 {}
T {drives D and M10, M11} 1340 -300 0 0 0.3 0.3 {}
T {holds qb while
clk low} 1400 -150 0 0 0.3 0.3 {}
T {holds qb while clk low} 1340 10 0 0 0.3 0.3 {}
T {next stage clk} 1920 -280 0 0 0.3 0.3 {}
T {next stage clk} 1920 -140 0 0 0.3 0.3 {}
N 20 -290 20 -260 {lab=vdd}
N 20 -320 20 -290 {lab=vdd}
N 620 -290 620 -260 {lab=vdd}
N 620 -320 620 -290 {lab=vdd}
N 1220 -290 1220 -260 {lab=vdd}
N 1220 -320 1220 -290 {lab=vdd}
N 1820 -300 1820 -270 {lab=vdd}
N 1820 -330 1820 -300 {lab=vdd}
N 20 20 20 50 {lab=vss}
N 20 50 20 80 {lab=vss}
N 620 20 620 50 {lab=vss}
N 620 50 620 80 {lab=vss}
N 1220 20 1220 50 {lab=vss}
N 1220 50 1220 80 {lab=vss}
N 1820 -130 1820 -100 {lab=vss}
N 1820 -100 1820 -70 {lab=vss}
N 20 -140 120 -140 {lab=vdd}
N 620 -140 720 -140 {lab=vss}
N 1220 -140 1320 -140 {lab=vss}
N 20 -230 20 -170 {lab=a1}
N 20 -110 20 -10 {lab=a}
N 620 -230 620 -170 {lab=b}
N 620 -110 620 -10 {lab=b1}
N 1220 -230 1220 -170 {lab=qb}
N 1220 -110 1220 -10 {lab=q1}
N -400 140 1120 140 {lab=clk}
N -80 -140 -80 140 {lab=clk}
N -80 -140 -20 -140 {lab=clk}
N 520 -260 520 140 {lab=clk}
N 520 -260 580 -260 {lab=clk}
N 520 20 580 20 {lab=clk}
N 1120 -140 1120 140 {lab=clk}
N 1120 -140 1180 -140 {lab=clk}
N 20 -60 560 -60 {lab=a}
N 560 -140 560 -60 {lab=a}
N 560 -140 580 -140 {lab=a}
N 620 -200 1160 -200 {lab=b}
N 1160 -260 1180 -260 {lab=b}
N 1160 -260 1160 20 {lab=b}
N 1160 20 1180 20 {lab=b}
N 1760 -270 1780 -270 {lab=qb}
N 1760 -270 1760 -130 {lab=qb}
N 1760 -130 1780 -130 {lab=qb}
N 1820 -240 1820 -160 {lab=out}
N 1220 -200 1760 -200 {lab=qb}
N 1640 -360 1640 -200 {lab=qb}
N -60 -360 1640 -360 {lab=qb}
N -60 -360 -60 20 {lab=qb}
N -60 20 -20 20 {lab=qb}
N -60 -260 -20 -260 {lab=qb}
N 1820 -200 2200 -200 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -270 0 0 {name=M10 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -130 0 0 {name=M11 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -320 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 620 -320 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 1220 -320 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1820 -330 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 620 80 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1220 80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1820 -70 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 -140 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 720 -140 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1320 -140 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 20 -200 0 1 {name=l12 lab=a1}
C {lab_wire.sym} 620 -60 0 1 {name=l13 lab=b1}
C {lab_wire.sym} 1220 -60 0 1 {name=l14 lab=q1}
C {lab_wire.sym} 200 -60 0 1 {name=l15 lab=a}
C {lab_wire.sym} 800 -200 0 1 {name=l16 lab=b}
C {lab_wire.sym} 1400 -200 0 1 {name=l17 lab=qb}
C {ipin.sym} -400 140 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 300 0 0 {name=p_pd lab=pd}
C {opin.sym} 2200 -200 0 0 {name=p_out lab=out}
C {iopin.sym} -400 -420 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -400 240 0 1 {name=p_vss lab=vss}
T {Power-down: qb held high, so that with clk low every node is driven (a low, b high, out low)} -400 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 480 0 0 {name=mpi W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -360 480 0 0 {name=l61 lab=pd}
C {lab_pin.sym} -320 450 0 1 {name=l62 lab=vdd}
N -320 480 -320 450 {lab=vdd}
C {lab_pin.sym} -320 510 0 1 {name=l63 lab=pdb}
T {minimum inverter} -280 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 600 0 0 {name=mni W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -360 600 0 0 {name=l64 lab=pd}
C {lab_pin.sym} -320 570 0 1 {name=l65 lab=pdb}
N -320 600 -320 630 {lab=vss}
C {lab_pin.sym} -320 630 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=mhold W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 480 0 0 {name=l67 lab=pdb}
C {lab_pin.sym} 320 450 0 1 {name=l68 lab=vdd}
N 320 480 320 450 {lab=vdd}
C {lab_pin.sym} 320 510 0 1 {name=l69 lab=qb}
T {minimum, adds under 1 fF on qb} 360 460 0 0 0.3 0.3 {}
