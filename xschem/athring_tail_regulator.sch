v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail regulator} -1000 -640 0 0 0.5 0.5 {}
T {Replica of a stage at a quarter of a tail unit} -1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -420 0 0 {name=MRP W=17.5 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -680 -450 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -720 -420 0 0 {name=l2 lab=vrd}
C {lab_pin.sym} -680 -390 0 1 {name=l3 lab=vrd}
C {lab_pin.sym} -680 -420 0 1 {name=l4 lab=vdd}
T {load as the stage loads (low Vt, L=0.35), two and a half times a side's
share, which puts V_rep near the running ring's mean tail voltage (at
three times, within 45 mV at tt and ss_000C_1v71, bands 0 and 15) and
leaves the least supply pushing in band 15 at tt} -640 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -260 0 0 {name=MRN W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -680 -290 0 1 {name=l5 lab=vrd}
C {lab_pin.sym} -720 -260 0 0 {name=l6 lab=vrd}
C {lab_pin.sym} -680 -230 0 1 {name=l7 lab=vrep}
C {lab_pin.sym} -680 -260 0 1 {name=l8 lab=vss}
T {input, an eighth of a side's pairs (32 + 6.4),
gate at the replica's own output} -640 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -100 0 0 {name=MRT W=5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -680 -130 0 1 {name=l9 lab=vrep}
C {lab_pin.sym} -720 -100 0 0 {name=l10 lab=gline}
C {lab_pin.sym} -680 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -680 -100 0 1 {name=l12 lab=vss}
T {one finger of a tail unit: I_ref / 4} -640 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -100 0 0 {name=MSU W=0.42 L=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -880 -130 0 1 {name=l13 lab=amps}
C {lab_pin.sym} -920 -100 0 0 {name=l14 lab=tref}
C {lab_pin.sym} -880 -70 0 1 {name=l15 lab=gline}
C {lab_pin.sym} -880 -100 0 1 {name=l16 lab=vss}
T {start-up: with the gate line at 0 V, tref sits at VDD and the replica
floats above the pair's input range, so neither input conducts. Gated by
tref, this device then feeds the amplifier's tail current to the gate line.
In regulation tref is below the gate line plus a threshold, so it is off} -1000 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -700 80 0 0 {name=RF W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 50 0 1 {name=l17 lab=vrep}
C {lab_pin.sym} -700 110 0 1 {name=l18 lab=vrepf}
C {lab_pin.sym} -720 80 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 80 0 0 {name=MCF W=10 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -480 50 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -520 80 0 0 {name=l21 lab=vrepf}
C {lab_pin.sym} -480 110 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -480 80 0 1 {name=l23 lab=vdd}
T {about 100 kOhm and 0.9 pF, a pole near 2 MHz. The replica path
is positive feedback (a higher gate line lowers V_rep), and
unfiltered it left band 0 with no phase margin} -460 50 0 0 0.3 0.3 {}
T {Amplifier: low Vt PMOS pair, gate line driven from aout} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -420 0 0 {name=MAT W=32 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -450 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 80 -420 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 120 -390 0 1 {name=l26 lab=amps}
C {lab_pin.sym} 120 -420 0 1 {name=l27 lab=vdd}
T {four units of the bias mirror's unfiltered PMOS line (pb at the
VCO level), 80 uA: sources twice band 0's I_ref while the gate
line slews, and wakes with the mirror, ahead of the filtered lines} 160 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=MA1 W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -290 0 1 {name=l28 lab=amps}
C {lab_pin.sym} -20 -260 0 0 {name=l29 lab=tref}
C {lab_pin.sym} 20 -230 0 1 {name=l30 lab=vmir}
C {lab_pin.sym} 20 -260 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -260 0 0 {name=MA2 W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -290 0 1 {name=l32 lab=amps}
C {lab_pin.sym} 180 -260 0 0 {name=l33 lab=vrepf}
C {lab_pin.sym} 220 -230 0 1 {name=l34 lab=aout}
C {lab_pin.sym} 220 -260 0 1 {name=l35 lab=vdd}
T {low Vt for inputs of 0.25 to 1.1 V at 1.71 V,
L=1 for matching} 260 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MAL1 W=12 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l36 lab=vmir}
C {lab_pin.sym} -20 -100 0 0 {name=l37 lab=vmir}
C {lab_pin.sym} 20 -70 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MAL2 W=12 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -130 0 1 {name=l40 lab=aout}
C {lab_pin.sym} 180 -100 0 0 {name=l41 lab=vmir}
C {lab_pin.sym} 220 -70 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l43 lab=vss}
T {W=12 L=2: vmir near 0.78 V, the middle of the
gate line's range, for little systematic offset} 260 -110 0 0 0.3 0.3 {}
T {Miller capacitor, gate line to tref} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -420 0 0 {name=CM model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -450 0 1 {name=l44 lab=tref}
C {lab_pin.sym} 760 -390 0 1 {name=l45 lab=zm}
T {0.8 pF: crossover 41 to 117 MHz, phase margin
at least 84 degrees on the extracted core} 820 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 760 -260 0 0 {name=RZ W=1 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -290 0 1 {name=l46 lab=zm}
C {lab_pin.sym} 760 -230 0 1 {name=l47 lab=gline}
C {lab_pin.sym} 740 -260 0 0 {name=l48 lab=vss}
T {about 4 kOhm: with 1.4 kOhm the gate line's dip when EN rises
reached tref through CM, turned the amplifier the wrong way and
delayed start-up in band 0 at ss_000C_1v71 past 40 ns} 820 -290 0 0 0.3 0.3 {}
T {Gate line held at vss without bias} 700 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 60 0 0 {name=MDP W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 740 60 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 780 90 0 1 {name=l51 lab=pdg}
C {lab_pin.sym} 780 60 0 1 {name=l52 lab=vdd}
T {about 1 uA} 820 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 220 0 0 {name=MDN W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 190 0 1 {name=l53 lab=pdg}
C {lab_pin.sym} 740 220 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 780 250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 780 220 0 1 {name=l56 lab=vss}
T {a quarter of a vbn unit holds pdg low while the bias
runs; vbn falls with IBIAS absent or PD high} 820 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 380 0 0 {name=MPD W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 350 0 1 {name=l57 lab=gline}
C {lab_pin.sym} 740 380 0 0 {name=l58 lab=pdg}
C {lab_pin.sym} 780 410 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 780 380 0 1 {name=l60 lab=vss}
T {minimum width: it only holds the line's charge} 820 370 0 0 0.3 0.3 {}
C {iopin.sym} -1000 240 0 1 {name=p_tref lab=tref}
C {opin.sym} -1000 280 0 1 {name=p_aout lab=aout}
C {iopin.sym} -1000 320 0 1 {name=p_gline lab=gline}
C {ipin.sym} -1000 360 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -1000 400 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} -1000 440 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 480 0 1 {name=p_vss lab=vss}
