v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS buffer input stage (dummy load)} -1300 -720 0 0 0.5 0.5 {}
T {Input stage: NMOS pair with matched PMOS current sources} -1300 -620 0 0 0.3 0.3 {}
T {source bias diode, L=2
as M4 and M5} -1260 -110 0 0 0.3 0.3 {}
T {half a bias unit, 10 uA
for the source bias} -1260 60 0 0 0.3 0.3 {}
T {L=2 for matching: a 5 mV step
here moves the duty 0.4%} -760 -130 0 0 0.3 0.3 {}
T {W=12.5, 0.5 wider than the buffer's pair: the dummy lacks
the buffer's later stages, and this brings its input load
within 0.4 fF of the buffer's at every corner} -760 10 0 0 0.3 0.3 {}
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
T {Dummy load for ring stages 1 and 2: x1p and x1n are left open} 560 -570 0 0 0.3 0.3 {}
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
N -1300 -440 620 -440 {lab=vdd}
N -1300 440 620 440 {lab=vss}
N 620 -230 1080 -230 {lab=x1p}
N 620 230 1080 230 {lab=x1n}
C {sky130_fd_pr/nfet_01v8.sym} -120 190 0 0 {name=M1 W=24 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -320 40 0 0 {name=M2 W=12.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 1 {name=M3 W=12.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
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
C {lab_wire.sym} 900 -230 0 1 {name=l16 lab=x1p}
C {lab_wire.sym} 900 230 0 1 {name=l17 lab=x1n}
C {ipin.sym} -1300 320 0 0 {name=p_inp lab=inp}
C {ipin.sym} -1300 160 0 0 {name=p_inn lab=inn}
C {ipin.sym} -1300 40 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -1300 520 0 0 {name=p_pd lab=pd}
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
