v {xschem version=3.4.5 file_version=1.2
* Written by xschem/band_dac_cells.py; run make schematics after editing the writer.
}
G {}
K {}
V {}
S {}
E {}
T {Band DAC} -560 -1240 0 0 0.5 0.5 {}
T {Written by xschem/band_dac_cells.py (make schematics); edit the writer, not this file} -560 -1170 0 0 0.3 0.3 {}
T {Bit inverters} -560 -1100 0 0 0.3 0.3 {}
T {Minimum inverters, at most
8 switch gates each} -140 -900 0 0 0.3 0.3 {}
T {Base, 5 x about 8.1 uA} 300 -1100 0 0 0.3 0.3 {}
T {Switched units, 1 2 4 8 instances of 16 uA} 300 -640 0 0 0.3 0.3 {}
T {Dump diode, like the tref diode} 2500 -640 0 0 0.3 0.3 {}
T {4 x W=8 L=1, holds the
unit drain near tref} 2740 -410 0 0 0.3 0.3 {}
N -320 -960 -340 -960 {}
N -340 -960 -340 -820 {}
N -340 -820 -320 -820 {}
N -280 -930 -280 -850 {}
N -280 -890 -200 -890 {}
N -280 -990 -280 -960 {}
N -280 -990 -280 -1010 {}
N -280 -790 -280 -820 {}
N -280 -790 -280 -770 {}
N -560 -890 -340 -890 {}
N -320 -660 -340 -660 {}
N -340 -660 -340 -520 {}
N -340 -520 -320 -520 {}
N -280 -630 -280 -550 {}
N -280 -590 -200 -590 {}
N -280 -690 -280 -660 {}
N -280 -690 -280 -710 {}
N -280 -490 -280 -520 {}
N -280 -490 -280 -470 {}
N -560 -590 -340 -590 {}
N -320 -360 -340 -360 {}
N -340 -360 -340 -220 {}
N -340 -220 -320 -220 {}
N -280 -330 -280 -250 {}
N -280 -290 -200 -290 {}
N -280 -390 -280 -360 {}
N -280 -390 -280 -410 {}
N -280 -190 -280 -220 {}
N -280 -190 -280 -170 {}
N -560 -290 -340 -290 {}
N -320 -60 -340 -60 {}
N -340 -60 -340 80 {}
N -340 80 -320 80 {}
N -280 -30 -280 50 {}
N -280 10 -200 10 {}
N -280 -90 -280 -60 {}
N -280 -90 -280 -110 {}
N -280 110 -280 80 {}
N -280 110 -280 130 {}
N -560 10 -340 10 {}
N 2580 -400 2560 -400 {}
N 2560 -400 2560 -460 {}
N 2560 -460 2620 -460 {}
N 2620 -430 2620 -480 {}
N 2620 -370 2620 -400 {}
N 2620 -370 2620 -350 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -960 0 0 {name=mip0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -300 -820 0 0 {name=min0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -200 -890 0 1 {name=l1 lab=b0n}
C {lab_pin.sym} -280 -1010 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -280 -770 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -660 0 0 {name=mip1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -300 -520 0 0 {name=min1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -200 -590 0 1 {name=l4 lab=b1n}
C {lab_pin.sym} -280 -710 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -280 -470 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -360 0 0 {name=mip2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -300 -220 0 0 {name=min2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -200 -290 0 1 {name=l7 lab=b2n}
C {lab_pin.sym} -280 -410 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -280 -170 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -60 0 0 {name=mip3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -300 80 0 0 {name=min3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -200 10 0 1 {name=l10 lab=b3n}
C {lab_pin.sym} -280 -110 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -280 130 0 1 {name=l12 lab=vss}
C {athring_dac_base.sym} 500 -900 0 0 {name=xbase[4:0]}
C {lab_pin.sym} 400 -920 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 400 -880 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 600 -920 0 1 {name=l15 lab=out}
C {lab_pin.sym} 560 -980 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 560 -820 0 1 {name=l17 lab=vss}
C {athring_dac_unit.sym} 500 -400 0 0 {name=xu0}
C {lab_pin.sym} 400 -460 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 400 -420 0 0 {name=l19 lab=vbpc}
C {lab_pin.sym} 400 -380 0 0 {name=l20 lab=b0}
C {lab_pin.sym} 400 -340 0 0 {name=l21 lab=b0n}
C {lab_pin.sym} 600 -460 0 1 {name=l22 lab=out}
C {lab_pin.sym} 600 -420 0 1 {name=l23 lab=dump}
C {lab_pin.sym} 560 -520 0 1 {name=l24 lab=vdd}
C {athring_dac_unit.sym} 1000 -400 0 0 {name=xu1[1:0]}
C {lab_pin.sym} 900 -460 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 900 -420 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 900 -380 0 0 {name=l27 lab=b1}
C {lab_pin.sym} 900 -340 0 0 {name=l28 lab=b1n}
C {lab_pin.sym} 1100 -460 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1100 -420 0 1 {name=l30 lab=dump}
C {lab_pin.sym} 1060 -520 0 1 {name=l31 lab=vdd}
C {athring_dac_unit.sym} 1500 -400 0 0 {name=xu2[3:0]}
C {lab_pin.sym} 1400 -460 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 1400 -420 0 0 {name=l33 lab=vbpc}
C {lab_pin.sym} 1400 -380 0 0 {name=l34 lab=b2}
C {lab_pin.sym} 1400 -340 0 0 {name=l35 lab=b2n}
C {lab_pin.sym} 1600 -460 0 1 {name=l36 lab=out}
C {lab_pin.sym} 1600 -420 0 1 {name=l37 lab=dump}
C {lab_pin.sym} 1560 -520 0 1 {name=l38 lab=vdd}
C {athring_dac_unit.sym} 2000 -400 0 0 {name=xu3[7:0]}
C {lab_pin.sym} 1900 -460 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 1900 -420 0 0 {name=l40 lab=vbpc}
C {lab_pin.sym} 1900 -380 0 0 {name=l41 lab=b3}
C {lab_pin.sym} 1900 -340 0 0 {name=l42 lab=b3n}
C {lab_pin.sym} 2100 -460 0 1 {name=l43 lab=out}
C {lab_pin.sym} 2100 -420 0 1 {name=l44 lab=dump}
C {lab_pin.sym} 2060 -520 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -400 0 0 {name=mdump W=32 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -480 0 1 {name=l46 lab=dump}
C {lab_pin.sym} 2620 -350 0 1 {name=l47 lab=vss}
C {ipin.sym} -560 -890 0 0 {name=p_b0 lab=b0}
C {ipin.sym} -560 -590 0 0 {name=p_b1 lab=b1}
C {ipin.sym} -560 -290 0 0 {name=p_b2 lab=b2}
C {ipin.sym} -560 10 0 0 {name=p_b3 lab=b3}
C {ipin.sym} -560 280 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -560 320 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} 3000 -900 0 0 {name=p_out lab=out}
C {iopin.sym} -560 -1060 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -560 400 0 1 {name=p_vss lab=vss}
