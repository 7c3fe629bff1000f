v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS buffer} -1300 -720 0 0 0.5 0.5 {}
T {Input stage: NMOS pair with matched PMOS current sources} -1300 -620 0 0 0.3 0.3 {}
T {source bias diode, L=2
as M4 and M5} -1260 -110 0 0 0.3 0.3 {}
T {half a bias unit, 10 uA
for the source bias} -1260 60 0 0 0.3 0.3 {}
T {L=2 for matching: a 5 mV step
here moves the duty 0.4%} -760 -130 0 0 0.3 0.3 {}
T {W=12 for offset under mismatch,
about 13 fF per input} -760 10 0 0 0.3 0.3 {}
T {matches M4} 120 -220 0 0 0.3 0.3 {}
T {matches M2} 190 40 0 0 0.3 0.3 {}
T {3 bias units of W=8, 60 uA} -80 262 0 0 0.3 0.3 {}
T {First inverters, self-biased by R1 and R2: pp and pn sit at the trip point} 560 -620 0 0 0.3 0.3 {}
T {twice minimum, for
trip-point matching} 720 -330 0 0 0.3 0.3 {}
T {same trip point as M8, M9} 720 -170 0 0 0.3 0.3 {}
T {about 20 kOhm at 350 Ohm
per square: x1p swings
about 1.2 V at tt} 720 -100 0 0 0.3 0.3 {}
T {matches M6} 720 150 0 0 0.3 0.3 {}
T {matches M7} 720 290 0 0 0.3 0.3 {}
T {matches R1} 880 110 0 0 0.3 0.3 {}
T {as M6, M7: twice minimum for matching} 1320 -330 0 0 0.3 0.3 {}
T {W=3.1 against M19's 1.65: the two trip points
sit apart, which centres the duty near 50%} 1320 -170 0 0 0.3 0.3 {}
T {matches M8} 1320 150 0 0 0.3 0.3 {}
T {narrower than M9, see M9} 1320 290 0 0 0.3 0.3 {}
T {Cross-coupled pair: x2p and x2n cross at mid-supply} 1560 -620 0 0 0.3 0.3 {}
T {half the strength
of M18} 1760 -90 0 0 0.3 0.3 {}
T {half the strength
of M19} 1760 50 0 0 0.3 0.3 {}
T {matches M20} 2160 -90 0 0 0.3 0.3 {}
T {matches M21} 2160 50 0 0 0.3 0.3 {}
T {divider clk and 20 fF. No copy
on x2n, which centres the duty} 2520 -330 0 0 0.3 0.3 {}
T {divider clk and 20 fF, doubled with M8, M9} 2520 -170 0 0 0.3 0.3 {}
N -880 -440 -880 -130 {lab=vdd}
N -880 -130 -880 -100 {lab=vdd}
N -880 -70 -880 10 {lab=vbp}
N -920 -100 -920 -40 {lab=vbp}
N -920 -40 -880 -40 {lab=vbp}
N -1300 40 -920 40 {lab=vbn}
N -880 40 -880 70 {lab=vss}
N -880 70 -880 90 {lab=vss}
N -300 -440 -300 -130 {lab=vdd}
N -300 -130 -300 -100 {lab=vdd}
N 100 -440 100 -130 {lab=vdd}
N 100 -130 100 -100 {lab=vdd}
N -300 -70 -300 10 {lab=pn}
N 100 -70 100 10 {lab=pp}
N -300 40 -200 40 {lab=vss}
N 0 40 100 40 {lab=vss}
N -300 70 -300 110 {lab=tail}
N -300 110 100 110 {lab=tail}
N 100 70 100 110 {lab=tail}
N -100 110 -100 160 {lab=tail}
N -100 190 -100 220 {lab=vss}
N -100 220 -100 240 {lab=vss}
N -1300 160 -360 160 {lab=inn}
N -360 40 -360 160 {lab=inn}
N -360 40 -340 40 {lab=inn}
N -1300 320 160 320 {lab=inp}
N 160 40 160 320 {lab=inp}
N 140 40 160 40 {lab=inp}
N 560 -300 580 -300 {lab=pp}
N 560 -300 560 -160 {lab=pp}
N 560 -160 580 -160 {lab=pp}
N 620 -270 620 -190 {lab=x1p}
N 620 -440 620 -330 {lab=vdd}
N 620 -330 620 -300 {lab=vdd}
N 620 -160 620 -130 {lab=vss}
N 620 -130 620 -110 {lab=vss}
N 560 160 580 160 {lab=pn}
N 560 160 560 300 {lab=pn}
N 560 300 580 300 {lab=pn}
N 620 190 620 270 {lab=x1n}
N 620 130 620 160 {lab=vdd}
N 620 110 620 130 {lab=vdd}
N 620 330 620 440 {lab=vss}
N 620 300 620 330 {lab=vss}
N 100 -50 300 -50 {lab=pp}
N 300 -230 300 -50 {lab=pp}
N 300 -230 560 -230 {lab=pp}
N -300 -10 380 -10 {lab=pn}
N 380 -10 380 230 {lab=pn}
N 380 230 560 230 {lab=pn}
N 540 -20 1080 -20 {lab=pp}
N 540 -230 540 -20 {lab=pp}
N 520 20 1080 20 {lab=pn}
N 520 20 520 230 {lab=pn}
N 1160 -300 1180 -300 {lab=x1p}
N 1160 -300 1160 -160 {lab=x1p}
N 1160 -160 1180 -160 {lab=x1p}
N 1220 -270 1220 -190 {lab=x2p}
N 1220 -330 1220 -300 {lab=vdd}
N 1220 -160 1220 -130 {lab=vss}
N 1160 160 1180 160 {lab=x1n}
N 1160 160 1160 300 {lab=x1n}
N 1160 300 1180 300 {lab=x1n}
N 1220 190 1220 270 {lab=x2n}
N 1220 130 1220 160 {lab=vdd}
N 1220 300 1220 330 {lab=vss}
N 1560 -80 1580 -80 {lab=x2p}
N 1560 -80 1560 60 {lab=x2p}
N 1560 60 1580 60 {lab=x2p}
N 1620 -50 1620 30 {lab=x2n}
N 1620 -110 1620 -80 {lab=vdd}
N 1960 -80 1980 -80 {lab=x2n}
N 1960 -80 1960 60 {lab=x2n}
N 1960 60 1980 60 {lab=x2n}
N 2020 -50 2020 30 {lab=x2p}
N 2020 -110 2020 -80 {lab=vdd}
N 2360 -300 2380 -300 {lab=x2p}
N 2360 -300 2360 -160 {lab=x2p}
N 2360 -160 2380 -160 {lab=x2p}
N 2420 -270 2420 -190 {lab=out}
N 2420 -330 2420 -300 {lab=vdd}
N 2420 -160 2420 -130 {lab=vss}
N -1300 -440 2420 -440 {lab=vdd}
N -1300 440 1220 440 {lab=vss}
N 620 -230 1160 -230 {lab=x1p}
N 620 230 1160 230 {lab=x1n}
N 1220 -440 1220 -330 {lab=vdd}
N 1220 -130 1220 -110 {lab=vss}
N 2420 -440 2420 -330 {lab=vdd}
N 2420 -130 2420 -110 {lab=vss}
N 1220 110 1220 130 {lab=vdd}
N 1220 330 1220 440 {lab=vss}
N 1220 -230 2360 -230 {lab=x2p}
N 1220 230 1960 230 {lab=x2n}
N 1620 -130 1620 -110 {lab=vdd}
N 2020 -130 2020 -110 {lab=vdd}
N 1560 -230 1560 -80 {lab=x2p}
N 1620 -10 1740 -10 {lab=x2n}
N 1740 -10 1740 230 {lab=x2n}
N 1960 60 1960 230 {lab=x2n}
N 2020 -10 2140 -10 {lab=x2p}
N 2140 -230 2140 -10 {lab=x2p}
N 2420 -230 2900 -230 {lab=out}
C {sky130_fd_pr/nfet_01v8.sym} -120 190 0 0 {name=M1 W=24 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -320 40 0 0 {name=M2 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 1 {name=M3 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -900 40 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -900 -100 0 0 {name=M13 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -320 -100 0 0 {name=M4 W=16 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 120 -100 0 1 {name=M5 W=16 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M6 W=4.48 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M7 W=2.24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 -50 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=M16 W=4.48 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M17 W=2.24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 50 2 0 {name=R2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} -880 -10 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -880 90 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -340 -100 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 140 -100 0 1 {name=l4 lab=vbp}
C {lab_pin.sym} -200 40 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 0 40 0 0 {name=l6 lab=vss}
C {lab_wire.sym} -200 110 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -140 190 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} -100 240 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 -110 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 110 0 1 {name=l11 lab=vdd}
C {lab_wire.sym} 360 -230 0 1 {name=l12 lab=pp}
C {lab_wire.sym} 440 230 0 1 {name=l13 lab=pn}
C {lab_pin.sym} 1060 -50 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1100 50 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M8 W=4.48 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=M9 W=3.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M18 W=4.48 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M19 W=1.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -80 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -80 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M10 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -160 0 0 {name=M11 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 900 -230 0 1 {name=l16 lab=x1p}
C {lab_wire.sym} 900 230 0 1 {name=l17 lab=x1n}
C {lab_pin.sym} 1220 -110 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2420 -110 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 110 0 1 {name=l20 lab=vdd}
C {lab_wire.sym} 1300 -230 0 1 {name=l21 lab=x2p}
C {lab_wire.sym} 1300 230 0 1 {name=l22 lab=x2n}
C {lab_pin.sym} 1620 -130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 -130 0 1 {name=l25 lab=vdd}
C {ipin.sym} -1300 320 0 0 {name=p_inp lab=inp}
C {ipin.sym} -1300 160 0 0 {name=p_inn lab=inn}
C {ipin.sym} -1300 40 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -1300 520 0 0 {name=p_pd lab=pd}
C {opin.sym} 2900 -230 0 0 {name=p_out lab=out}
C {iopin.sym} -1300 -440 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1300 440 0 1 {name=p_vss lab=vss}
C {lab_pin.sym} 1080 -80 0 1 {name=l61 lab=f1p}
C {lab_pin.sym} 1080 80 0 1 {name=l62 lab=f1n}
T {Power-down: feedback opened, pp and pn parked high. The stopped ring holds both pair gates
at vdd, so the pair joins pp and pn and they can't be parked apart.} 560 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=mpi W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 640 0 0 {name=l63 lab=pd}
C {lab_pin.sym} 640 610 0 1 {name=l64 lab=vdd}
N 640 640 640 610 {lab=vdd}
C {lab_pin.sym} 640 670 0 1 {name=l65 lab=pdb}
T {minimum inverter} 680 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 760 0 0 {name=mni W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 760 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 640 730 0 1 {name=l67 lab=pdb}
N 640 760 640 790 {lab=vss}
C {lab_pin.sym} 640 790 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=mfn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 640 0 0 {name=l69 lab=pdb}
C {lab_pin.sym} 1020 610 0 1 {name=l70 lab=x1p}
C {lab_pin.sym} 1020 670 0 1 {name=l71 lab=f1p}
C {lab_pin.sym} 1020 640 0 1 {name=l72 lab=vss}
T {switch in R1, about 1 kOhm
against 20 kOhm} 1060 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 760 0 0 {name=mfp1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 760 0 0 {name=l73 lab=pd}
C {lab_pin.sym} 1020 730 0 1 {name=l74 lab=x1p}
C {lab_pin.sym} 1020 790 0 1 {name=l75 lab=f1p}
C {lab_pin.sym} 1020 760 0 1 {name=l76 lab=vdd}
T {as mfn1, twice as wide} 1060 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=mfn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 640 0 0 {name=l77 lab=pdb}
C {lab_pin.sym} 1420 610 0 1 {name=l78 lab=x1n}
C {lab_pin.sym} 1420 670 0 1 {name=l79 lab=f1n}
C {lab_pin.sym} 1420 640 0 1 {name=l80 lab=vss}
T {matches mfn1} 1460 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 760 0 0 {name=mfp2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 760 0 0 {name=l81 lab=pd}
C {lab_pin.sym} 1420 730 0 1 {name=l82 lab=x1n}
C {lab_pin.sym} 1420 790 0 1 {name=l83 lab=f1n}
C {lab_pin.sym} 1420 760 0 1 {name=l84 lab=vdd}
T {matches mfp1} 1460 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=mpp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 640 0 0 {name=l85 lab=pdb}
C {lab_pin.sym} 1820 610 0 1 {name=l86 lab=vdd}
N 1820 640 1820 610 {lab=vdd}
C {lab_pin.sym} 1820 670 0 1 {name=l87 lab=pp}
T {minimum, only holds pp
with the tail off} 1860 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 760 0 0 {name=mpn W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 760 0 0 {name=l88 lab=pdb}
C {lab_pin.sym} 1820 730 0 1 {name=l89 lab=vdd}
N 1820 760 1820 730 {lab=vdd}
C {lab_pin.sym} 1820 790 0 1 {name=l90 lab=pn}
T {minimum, as mpp} 1860 740 0 0 0.3 0.3 {}
T {Power-down: x2p and x2n are both high, so the
cross-coupled pair loses its pull-downs} 2900 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 640 0 0 {name=mfoot1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 640 0 0 {name=l91 lab=pdb}
C {lab_pin.sym} 2920 610 0 1 {name=l92 lab=s21}
N 2920 640 2920 670 {lab=vss}
C {lab_pin.sym} 2920 670 0 1 {name=l93 lab=vss}
T {eight times M21, so that it
takes little of its drop} 2960 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 760 0 0 {name=mfoot2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 760 0 0 {name=l94 lab=pdb}
C {lab_pin.sym} 2920 730 0 1 {name=l95 lab=s23}
N 2920 760 2920 790 {lab=vss}
C {lab_pin.sym} 2920 790 0 1 {name=l96 lab=vss}
T {matches mfoot1} 2960 740 0 0 0.3 0.3 {}
C {lab_pin.sym} 1620 60 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1620 90 0 1 {name=l98 lab=s21}
C {lab_pin.sym} 2020 60 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2020 90 0 1 {name=l100 lab=s23}
