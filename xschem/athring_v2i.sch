v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control voltage to current} -560 -680 0 0 0.5 0.5 {}
T {PMOS mirror, 1:2, mains lvt for headroom at g} -560 -620 0 0 0.3 0.3 {}
T {lvt keeps g high enough for mv} -420 -420 0 0 0.3 0.3 {}
T {replica of the output cascode, low Vt
as the vbpc cascode of the bias mirror} -420 -260 0 0 0.3 0.3 {}
T {twice mp1} 500 -420 0 0 0.3 0.3 {}
T {W=3 vbpc units for 60 uA} 560 -300 0 0 0.3 0.3 {}
T {Degenerated lvt NMOS, slope set by the length of rdeg} -560 -180 0 0 0.3 0.3 {}
T {lvt, W=10 puts 0.5 V near threshold} 120 -160 0 0 0.3 0.3 {}
T {about 20 kOhm, L sets the slope} 110 30 0 0 0.3 0.3 {}
N -560 -500 400 -500 {lab=vdd}
N 0 -500 0 -430 {lab=vdd}
N 0 -430 0 -400 {lab=vdd}
N 400 -500 400 -430 {lab=vdd}
N 400 -430 400 -400 {lab=vdd}
N 40 -400 360 -400 {lab=g}
N 0 -370 0 -310 {lab=p1}
N 400 -370 400 -310 {lab=p2}
N -100 -280 0 -280 {lab=vdd}
N 400 -280 500 -280 {lab=vdd}
N 0 -250 0 -130 {lab=g}
N 0 -200 200 -200 {lab=g}
N 200 -400 200 -200 {lab=g}
N -560 -100 -40 -100 {lab=vctrl}
N 0 -100 100 -100 {lab=vss}
N 0 -70 0 10 {lab=src}
N -560 120 0 120 {lab=vss}
N 0 70 0 120 {lab=vss}
N 400 -250 400 -180 {lab=out}
N 400 -180 900 -180 {lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -100 0 0 {name=mv W=10 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=rdeg W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -400 0 1 {name=mp1 W=12 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -280 0 1 {name=mp1c W=12 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -400 0 0 {name=mp2 W=24 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -280 0 0 {name=mp2c W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 0 -340 0 0 {name=l1 lab=p1}
C {lab_wire.sym} 400 -340 0 1 {name=l2 lab=p2}
C {lab_pin.sym} -100 -280 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 500 -280 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 40 -280 0 1 {name=l5 lab=vbpc}
C {lab_pin.sym} 360 -280 0 0 {name=l6 lab=vbpc}
C {lab_wire.sym} 120 -200 0 1 {name=l7 lab=g}
C {lab_pin.sym} 100 -100 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 0 -30 0 0 {name=l9 lab=src}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=vss}
C {ipin.sym} -560 -100 0 0 {name=p_vctrl lab=vctrl}
C {ipin.sym} -560 -280 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} 900 -180 0 0 {name=p_out lab=out}
C {iopin.sym} -560 -500 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -560 120 0 1 {name=p_vss lab=vss}
