v {xschem version=3.4.5 file_version=1.2
* Written by xschem/band_dac_cells.py; run make schematics after editing the writer.
}
G {}
K {}
V {}
S {}
E {}
T {Band DAC base unit} -560 -620 0 0 0.5 0.5 {}
T {Written by xschem/band_dac_cells.py (make schematics); edit the writer, not this file} -560 -550 0 0 0.3 0.3 {}
T {0.35 of the vbp unit} 140 -370 0 0 0.3 0.3 {}
T {0.35 of the vbpc unit, low Vt as
the mirror cascode} 200 -250 0 0 0.3 0.3 {}
T {always on, same drop as the unit switch} 200 -110 0 0 0.3 0.3 {}
T {base_w sets the base unit current, 2.8 um for 8.1 uA} -560 140 0 0 0.3 0.3 {}
N -560 -480 20 -480 {}
N 20 -480 20 -390 {}
N 20 -390 20 -360 {}
N -560 -360 -20 -360 {}
N 20 -330 20 -270 {}
N -560 -240 -20 -240 {}
N 20 -240 120 -240 {}
N 20 -210 20 -130 {}
N 20 -100 120 -100 {}
N 20 -70 20 0 {}
N 20 0 500 0 {}
C {devices/code_shown.sym} -560 200 0 0 {name=width only_toplevel=false value=".param base_w=2.8"}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=mu W=base_w L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=mc W=base_w L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -240 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=mso W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l3 lab=vdd}
C {lab_wire.sym} 20 -300 0 1 {name=l4 lab=a}
C {lab_wire.sym} 20 -170 0 1 {name=l5 lab=d}
C {ipin.sym} -560 -360 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -560 -240 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} 500 0 0 0 {name=p_out lab=out}
C {iopin.sym} -560 -480 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -560 80 0 1 {name=p_vss lab=vss}
