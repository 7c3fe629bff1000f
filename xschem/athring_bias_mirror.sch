v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -720 -700 0 0 0.5 0.5 {}
T {NMOS low-voltage cascode, biased by ibias through rcasn} -720 -640 0 0 0.3 0.3 {}
T {IR drop sets mn1 Vds near 0.3 V} -560 -440 0 0 0.3 0.3 {}
T {cascode, L=0.5 for headroom} -520 -330 0 0 0.3 0.3 {}
T {vbn unit W=4 L=1 at 20 uA} -560 -210 0 0 0.3 0.3 {}
T {PMOS reference branch, 20 uA} 20 -640 0 0 0.3 0.3 {}
T {vbp unit W=8 L=1 at 20 uA} 20 -480 0 0 0.3 0.3 {}
T {vbpc cascode unit W=8 L=0.5} 20 -350 0 0 0.3 0.3 {}
T {IR drop sets mp1 Vsd near 0.25 V} 20 -240 0 0 0.3 0.3 {}
T {no cascode, vbpc is only 0.2 V at ss cold} 20 -90 0 0 0.3 0.3 {}
T {Low-pass filters, pole near 0.5 MHz to cut tail-current noise at 1 MHz} 700 -640 0 0 0.3 0.3 {}
T {3.9 pF to vdd, Vsg holds
on supply noise} 1220 -330 0 0 0.3 0.3 {}
T {about 3.9 pF to vdd} 1220 -160 0 0 0.3 0.3 {}
T {about 82 kOhm
at tt} 820 -270 0 0 0.3 0.3 {}
T {about 82 kOhm
at tt} 820 -150 0 0 0.3 0.3 {}
N -720 -560 1100 -560 {lab=vdd}
N -720 -480 -180 -480 {lab=ibias}
N -180 -480 -180 -450 {lab=ibias}
N -260 -480 -260 -300 {lab=ibias}
N -260 -300 -220 -300 {lab=ibias}
N -180 -390 -180 -330 {lab=vbn}
N -180 -270 -180 -210 {lab=n1}
N -180 -300 -80 -300 {lab=vss}
N -180 -180 -180 -150 {lab=vss}
N -180 -360 0 -360 {lab=vbn}
N 0 -360 0 -20 {lab=vbn}
N 0 -20 1540 -20 {lab=vbn}
N -140 -180 0 -180 {lab=vbn}
N 0 -100 360 -100 {lab=vbn}
N -720 40 -180 40 {lab=vss}
N -180 -150 -180 40 {lab=vss}
N 400 -560 400 -490 {lab=vdd}
N 400 -490 400 -460 {lab=vdd}
N 400 -430 400 -370 {lab=p1}
N 400 -340 500 -340 {lab=vdd}
N 400 -310 400 -250 {lab=pb}
N 400 -280 560 -280 {lab=pb}
N 560 -280 700 -280 {lab=pb}
N 560 -460 560 -280 {lab=pb}
N 440 -460 560 -460 {lab=pb}
N 400 -190 400 -130 {lab=pc}
N 400 -160 700 -160 {lab=pc}
N 320 -160 400 -160 {lab=pc}
N 320 -340 320 -160 {lab=pc}
N 320 -340 360 -340 {lab=pc}
N 400 -100 400 -70 {lab=vss}
N 400 -70 400 -50 {lab=vss}
N 700 -220 1540 -220 {lab=vbp}
N 1100 -250 1100 -220 {lab=vbp}
N 1100 -560 1100 -310 {lab=vdd}
N 700 -100 1540 -100 {lab=vbpc}
N 1100 -180 1100 -160 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -180 -420 0 0 {name=rcasn W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=mn1c W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -160 -180 0 1 {name=mn1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 420 -460 0 1 {name=mp1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 380 -340 0 0 {name=mp1c W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 400 -220 0 0 {name=rcasp W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=mn2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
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
C {lab_pin.sym} 380 -220 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 620 -160 0 1 {name=l8 lab=pc}
C {lab_pin.sym} 400 -50 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 680 -250 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 680 -130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1100 -180 0 1 {name=l12 lab=vdd}
C {ipin.sym} -720 -480 0 0 {name=p_ibias lab=ibias}
C {opin.sym} 1540 -20 0 0 {name=p_vbn lab=vbn}
C {opin.sym} 1540 -220 0 0 {name=p_vbp lab=vbp}
C {opin.sym} 1540 -100 0 0 {name=p_vbpc lab=vbpc}
C {iopin.sym} -720 -560 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -720 40 0 1 {name=p_vss lab=vss}
