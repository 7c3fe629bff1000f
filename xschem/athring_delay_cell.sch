v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay stage} -700 -340 0 0 0.5 0.5 {}
T {cross-coupled pair: W=24 is 0.75 of the diode load, for gain without
latching. 0.85 grew faster but swung wider and lost 15% of frequency at
a given current} 100 -130 0 0 0.3 0.3 {}
T {diode loads: W=32 L=0.35 low Vt set
the output common mode near 1.3 V} -660 -30 0 0 0.3 0.3 {}
T {MOS load caps W=4 L=0.5, about 17 fF, trim the ring into the band plan beside
about 62 fF of drawn wiring; gate oxide tracks the device corner, unlike a MIM
load} 40 140 0 0 0.3 0.3 {}
T {primary pair: W=32 sets the loop gain with the loads;
low Vt keeps the tail above 0.3 V at ss_000C_1v71} 170 390 0 0 0.3 0.3 {}
T {auxiliary pair: W=6.4 is 0.2 of the
primary, for growth from rest in
band 0 at ff_100C_1v71, where the
hot low-Vt loads leave little gain.
0.25 gave no settled swing within 20
ns there (about 36 ns), and the
frequency that 0.2 gives up is taken
back by smaller load caps} -660 110 0 0 0.3 0.3 {}
N -700 -240 1080 -240 {lab=vdd}
N 20 -240 20 -30 {lab=vdd}
N 20 -30 20 0 {lab=vdd}
N 780 -240 780 -30 {lab=vdd}
N 780 -30 780 0 {lab=vdd}
N -280 -240 -280 -30 {lab=vdd}
N -280 -30 -280 0 {lab=vdd}
N 1080 -240 1080 -30 {lab=vdd}
N 1080 -30 1080 0 {lab=vdd}
N -320 0 -320 60 {lab=outp}
N -320 60 -280 60 {lab=outp}
N 1120 0 1120 60 {lab=outn}
N 1080 60 1120 60 {lab=outn}
N -280 30 -280 270 {lab=outp}
N 20 30 20 270 {lab=outp}
N 780 30 780 270 {lab=outn}
N 1080 30 1080 270 {lab=outn}
N -280 250 20 250 {lab=outp}
N 780 250 1080 250 {lab=outn}
N 60 0 100 0 {lab=outn}
N 100 0 100 90 {lab=outn}
N 100 90 780 90 {lab=outn}
N 700 0 740 0 {lab=outp}
N 700 0 700 120 {lab=outp}
N 20 120 700 120 {lab=outp}
N -100 120 -100 180 {lab=vss}
N -100 180 -100 200 {lab=vss}
N 900 120 900 180 {lab=vss}
N 900 180 900 200 {lab=vss}
N -60 150 20 150 {lab=outp}
N 780 150 860 150 {lab=outn}
N 20 330 20 370 {lab=tail}
N 20 370 780 370 {lab=tail}
N 780 330 780 370 {lab=tail}
N 20 300 120 300 {lab=vss}
N -280 300 -180 300 {lab=vss}
N 680 300 780 300 {lab=vss}
N 980 300 1080 300 {lab=vss}
N -700 300 -320 300 {lab=auxp}
N -700 420 -40 420 {lab=inp}
N -40 300 -40 420 {lab=inp}
N -40 300 -20 300 {lab=inp}
N -700 500 840 500 {lab=inn}
N 840 300 840 500 {lab=inn}
N 820 300 840 300 {lab=inn}
N -700 540 1140 540 {lab=auxn}
N 1140 300 1140 540 {lab=auxn}
N 1120 300 1140 300 {lab=auxn}
N 20 220 1400 220 {lab=outp}
N 1080 250 1400 250 {lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 W=32 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 1 {name=M2 W=32 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 300 0 0 {name=M3 W=6.4 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 1 {name=M4 W=6.4 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 0 0 1 {name=M5 W=24 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=M6 W=24 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 0 0 0 {name=M7 W=32 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 1 {name=M8 W=32 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -80 150 0 1 {name=MC1 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 150 0 0 {name=MC2 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 200 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 900 200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -280 330 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1080 330 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 120 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -180 300 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l18 lab=vss}
C {ipin.sym} -700 420 0 0 {name=p_inp lab=inp}
C {ipin.sym} -700 500 0 0 {name=p_inn lab=inn}
C {ipin.sym} -700 300 0 0 {name=p_auxp lab=auxp}
C {ipin.sym} -700 540 0 0 {name=p_auxn lab=auxn}
C {opin.sym} 1400 220 0 0 {name=p_outp lab=outp}
C {opin.sym} 1400 250 0 0 {name=p_outn lab=outn}
C {iopin.sym} -700 620 0 1 {name=p_tail lab=tail}
C {iopin.sym} -700 -240 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -700 660 0 1 {name=p_vss lab=vss}
