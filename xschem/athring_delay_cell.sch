v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {primary pair: W=32 sets the loop gain with the loads; low Vt keeps the tail above 0.3 V at ss_000C_1v71} -40 360 0 0 0.15 0.15 {}
T {auxiliary pair: W=6.4 is 0.2 of the primary, for growth from rest in band 0 at ff_100C_1v71, where the hot low-Vt loads leave little gain. 0.25 gave no settled swing within 20 ns there (about 36 ns), and the frequency that 0.2 gives up is taken back by smaller load caps} 560 360 0 0 0.15 0.15 {}
T {cross-coupled pair: W=24 is 0.75 of the diode load, for gain without latching. 0.85 grew faster but swung wider and lost 15% of frequency at a given current} -40 -80 0 0 0.15 0.15 {}
T {diode loads: W=32 L=0.35 low Vt set the output common mode near 1.3 V} 560 -80 0 0 0.15 0.15 {}
T {MOS load caps W=4 L=0.5, about 17 fF, trim the ring into the band plan beside about 62 fF of drawn wiring; gate oxide tracks the device corner, unlike a MIM load} 1160 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 W=32 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M2 W=32 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 280 300 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 330 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M3 W=6.4 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 580 300 0 0 {name=l10 lab=auxp}
C {lab_pin.sym} 620 330 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M4 W=6.4 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 270 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 880 300 0 0 {name=l14 lab=auxn}
C {lab_pin.sym} 920 330 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 920 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M5 W=24 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M6 W=24 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M7 W=32 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M8 W=32 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MC1 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MC2 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=auxp}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=auxn}
C {opin.sym} 1600 -200 0 0 {name=p5 lab=outp}
C {opin.sym} 1600 -170 0 0 {name=p6 lab=outn}
C {iopin.sym} 1600 -140 0 0 {name=p7 lab=tail}
C {iopin.sym} 1600 -110 0 0 {name=p8 lab=vdd}
C {iopin.sym} 1600 -80 0 0 {name=p9 lab=vss}
