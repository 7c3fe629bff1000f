v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -720 -700 0 0 0.5 0.5 {}
T {NMOS low-voltage cascode, biased by ibias through rcasn} -720 -640 0 0 0.3 0.3 {}
T {27 squares: IR drop sets mn1 Vds 50 mV
above Vdsat at the hot corners} -560 -440 0 0 0.3 0.3 {}
T {cascode W=32 L=0.5: low Vdsat, so that
mn2c fits under pb at ss cold} -560 -340 0 0 0.3 0.3 {}
T {vbn unit W=8 L=1 at 20 uA, Vdsat
0.12 V at ss cold} -560 -210 0 0 0.3 0.3 {}
T {PMOS reference branch, 20 uA} 20 -640 0 0 0.3 0.3 {}
T {vbp unit W=8 L=1 at 20 uA} 20 -480 0 0 0.3 0.3 {}
T {vbpc cascode W=8 L=0.5, low Vt: its Vsg
sits 0.3 V under mp1's, which sets mp1 Vsd} 20 -350 0 0 0.3 0.3 {}
T {vbpc taken from pb: every
drop here comes off mn2c} 20 -240 0 0 0.3 0.3 {}
T {copy cascode as mn1c, holds mn2
at mn1's Vds} 20 -90 0 0 0.3 0.3 {}
T {copy as mn1} 20 60 0 0 0.3 0.3 {}
T {Low-pass filters, pole near 0.5 MHz to cut tail-current noise at 1 MHz} 700 -640 0 0 0.3 0.3 {}
T {3.9 pF to vdd, Vsg holds
on supply noise} 1220 -330 0 0 0.3 0.3 {}
T {about 3.9 pF to vdd} 1220 -160 0 0 0.3 0.3 {}
T {about 82 kOhm
at tt} 820 -270 0 0 0.3 0.3 {}
T {about 82 kOhm
at tt} 820 -150 0 0 0.3 0.3 {}
N -720 -560 1100 -560 {lab=vdd}
N -400 -480 -180 -480 {lab=in}
N -180 -480 -180 -450 {lab=in}
N -260 -480 -260 -300 {lab=in}
N -260 -300 -220 -300 {lab=in}
N -180 -390 -180 -330 {lab=vbn}
N -180 -270 -180 -210 {lab=n1}
N -180 -300 -80 -300 {lab=vss}
N -180 -180 -180 -150 {lab=vss}
N -180 -360 0 -360 {lab=vbn}
N 0 -360 0 -20 {lab=vbn}
N 0 -20 1540 -20 {lab=vbn}
N -140 -180 0 -180 {lab=vbn}
N -720 40 -180 40 {lab=vss}
N -180 -150 -180 40 {lab=vss}
N 400 -560 400 -490 {lab=vdd}
N 400 -490 400 -460 {lab=vdd}
N 400 -430 400 -370 {lab=p1}
N 400 -340 500 -340 {lab=vdd}
N 400 -310 400 -130 {lab=pb}
N 400 -280 560 -280 {lab=pb}
N 560 -280 700 -280 {lab=pb}
N 560 -460 560 -280 {lab=pb}
N 440 -460 560 -460 {lab=pb}
N 400 -160 700 -160 {lab=pb}
N 320 -160 400 -160 {lab=pb}
N 320 -340 320 -160 {lab=pb}
N 320 -340 360 -340 {lab=pb}
N 400 -70 400 70 {lab=n2}
N 400 100 400 130 {lab=vss}
N 700 -220 1540 -220 {lab=vbp}
N 1100 -250 1100 -220 {lab=vbp}
N 1100 -560 1100 -310 {lab=vdd}
N 700 -100 1540 -100 {lab=vbpc}
N 1100 -180 1100 -160 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -180 -420 0 0 {name=rcasn W=1 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=mn1c W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -160 -180 0 1 {name=mn1 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 420 -460 0 1 {name=mp1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -340 0 0 {name=mp1c W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=mn2c W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=mn2 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 700 -250 0 0 {name=rfiltp W=0.35 L=82 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -280 2 0 {name=cfiltp model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 -130 0 0 {name=rfiltc W=0.35 L=82 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -130 2 0 {name=cfiltc model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -420 0 0 {name=l1 lab=vss}
C {lab_wire.sym} -180 -240 0 1 {name=l2 lab=n1}
C {lab_pin.sym} -80 -300 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 400 -400 0 1 {name=l4 lab=p1}
C {lab_pin.sym} 500 -340 0 1 {name=l5 lab=vdd}
C {lab_wire.sym} 620 -280 0 1 {name=l6 lab=pb}
C {lab_pin.sym} 400 130 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 360 -100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 400 -100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 360 100 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} -400 -480 0 0 {name=l14 lab=in}
C {lab_wire.sym} 400 40 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 680 -250 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 680 -130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1100 -180 0 1 {name=l12 lab=vdd}
C {ipin.sym} -720 -480 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -720 -400 0 0 {name=p_pd lab=pd}
C {opin.sym} 1540 -20 0 0 {name=p_vbn lab=vbn}
C {opin.sym} 1540 -220 0 0 {name=p_vbp lab=vbp}
C {opin.sym} 1540 -100 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} 1540 60 0 0 {name=p_pb lab=pb}
T {pb, the reference branch's own gate line before its filter: the tail regulator's
amplifier takes its tail from it, so that the regulator wakes with the mirror
and not 0.3 us later with the filtered lines} 1200 120 0 0 0.3 0.3 {}
C {iopin.sym} -720 -560 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -720 40 0 1 {name=p_vss lab=vss}
T {Power-down: IBIAS parked at vss, bias lines to their off rails} -720 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -660 260 0 0 {name=mpi W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -680 260 0 0 {name=l21 lab=pd}
C {lab_pin.sym} -640 230 0 1 {name=l22 lab=vdd}
N -640 260 -640 230 {lab=vdd}
C {lab_pin.sym} -640 290 0 1 {name=l23 lab=pdb}
T {minimum inverter} -600 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -660 380 0 0 {name=mni W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -680 380 0 0 {name=l24 lab=pd}
C {lab_pin.sym} -640 350 0 1 {name=l25 lab=pdb}
N -640 380 -640 410 {lab=vss}
C {lab_pin.sym} -640 410 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 260 0 0 {name=msw W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -340 260 0 0 {name=l27 lab=pd}
C {lab_pin.sym} -300 230 0 1 {name=l28 lab=ibias}
C {lab_pin.sym} -300 290 0 1 {name=l29 lab=in}
C {lab_pin.sym} -300 260 0 1 {name=l30 lab=vdd}
T {low Vt: full Vsg with
ibias near 1 V at ss cold} -260 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 380 0 0 {name=mpark W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -340 380 0 0 {name=l31 lab=pd}
C {lab_pin.sym} -300 350 0 1 {name=l32 lab=ibias}
N -300 380 -300 410 {lab=vss}
C {lab_pin.sym} -300 410 0 1 {name=l33 lab=vss}
T {takes the 20 uA at
under 50 mV} -260 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 380 0 0 {name=mnoff W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 380 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 60 350 0 1 {name=l35 lab=vbn}
N 60 380 60 410 {lab=vss}
C {lab_pin.sym} 60 410 0 1 {name=l36 lab=vss}
T {discharges vbn} 100 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 260 0 0 {name=mpoff W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 260 0 0 {name=l37 lab=pdb}
C {lab_pin.sym} 60 230 0 1 {name=l38 lab=vdd}
N 60 260 60 230 {lab=vdd}
C {lab_pin.sym} 60 290 0 1 {name=l39 lab=vbp}
T {charges the filter caps} 100 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=mcoff W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 260 0 0 {name=l40 lab=pdb}
C {lab_pin.sym} 380 230 0 1 {name=l41 lab=vdd}
N 380 260 380 230 {lab=vdd}
C {lab_pin.sym} 380 290 0 1 {name=l42 lab=vbpc}
T {as mpoff} 420 240 0 0 0.3 0.3 {}
