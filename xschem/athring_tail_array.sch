v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail array} -800 -220 0 0 0.5 0.5 {}
T {reference device and tail units: W=20 L=0.25 each. The width leaves the tail in saturation
at band 15 and ss_000C_1v71, where W=10 lost 5% of frequency; L=0.18 lost 8% to channel-
length modulation} 560 -160 0 0 0.3 0.3 {}
T {each stage tail is 4 separate units of the reference device's size, drawn common-centroid} 560 -70 0 0 0.3 0.3 {}
T {reference device MD: drain on tref, gate on the gate line, which the tail regulator drives so that MD
carries the band and tuning current at the replica's tail voltage} -800 -360 0 0 0.3 0.3 {}
T {EN low: the transmission gate MS, MSP opens and MC clamps the tail gates to vss, so every tail is
off and the ring stops with equal outputs, while the gate line, tref, the DAC and V2I stay at their
operating point} -800 640 0 0 0.3 0.3 {}
T {EN high: the tail gates share charge with the gate line and the regulator restores it. MR (W=4 L=5,
about 0.17 pF) is all the reservoir the loop's second pole allows at band 0} -800 720 0 0 0.3 0.3 {}
T {MS, MSP W=8 in two fingers and MC W=2 at minimum length: the switch's resistance against the 0.6 pF
of the tail gates kept 3 degrees of tuning lag at 2.5 MHz in band 15 at ss_000C_1v71 with W=4. MSP is
needed because the NMOS alone is off with the gate line at 0.9 V on a 1.71 V supply; inverter
at minimum size} -800 800 0 0 0.3 0.3 {}
N -800 20 -540 20 {lab=tref}
N -400 20 120 20 {lab=gline}
N 120 20 120 80 {lab=gline}
N -540 20 -540 80 {lab=tref}
N -580 50 -580 110 {lab=gline}
N -540 110 -540 140 {lab=vss}
N -400 110 -380 110 {lab=gline}
N -400 20 -400 110 {lab=gline}
N -340 80 -340 140 {lab=vss}
N -540 140 -540 180 {lab=vss}
N -540 180 -340 180 {lab=vss}
N -340 140 -340 180 {lab=vss}
N -180 20 -180 80 {lab=gline}
N -180 140 -180 200 {lab=tgate}
N 120 140 120 200 {lab=tgate}
N -180 110 -80 110 {lab=vss}
N 20 110 120 110 {lab=vdd}
N -800 460 -500 460 {lab=en}
N -500 400 -480 400 {lab=en}
N -500 400 -500 520 {lab=en}
N -500 520 -480 520 {lab=en}
N -440 430 -440 490 {lab=en_b}
N -440 370 -440 400 {lab=vdd}
N -440 340 -440 370 {lab=vdd}
N -440 520 -440 550 {lab=vss}
N -440 550 -440 570 {lab=vss}
N -620 250 -620 460 {lab=en}
N -620 250 -240 250 {lab=en}
N -240 110 -240 250 {lab=en}
N -240 110 -220 110 {lab=en}
N -440 460 180 460 {lab=en_b}
N 180 110 180 460 {lab=en_b}
N 160 110 180 110 {lab=en_b}
N 320 200 320 270 {lab=tgate}
N 180 300 280 300 {lab=en_b}
N 320 300 320 330 {lab=vss}
N 320 330 320 350 {lab=vss}
N -180 200 1120 200 {lab=tgate}
N 440 200 440 640 {lab=tgate}
N 580 50 1400 50 {lab=tail1}
N 520 120 540 120 {lab=tgate}
N 520 120 520 200 {lab=tgate}
N 580 50 580 90 {lab=tail1}
N 580 120 580 150 {lab=vss}
N 580 150 580 170 {lab=vss}
N 720 120 740 120 {lab=tgate}
N 720 120 720 200 {lab=tgate}
N 780 50 780 90 {lab=tail1}
N 780 120 780 150 {lab=vss}
N 780 150 780 170 {lab=vss}
N 920 120 940 120 {lab=tgate}
N 920 120 920 200 {lab=tgate}
N 980 50 980 90 {lab=tail1}
N 980 120 980 150 {lab=vss}
N 980 150 980 170 {lab=vss}
N 1120 120 1140 120 {lab=tgate}
N 1120 120 1120 200 {lab=tgate}
N 1180 50 1180 90 {lab=tail1}
N 1180 120 1180 150 {lab=vss}
N 1180 150 1180 170 {lab=vss}
N 440 420 1120 420 {lab=tgate}
N 580 270 1400 270 {lab=tail2}
N 520 340 540 340 {lab=tgate}
N 520 340 520 420 {lab=tgate}
N 580 270 580 310 {lab=tail2}
N 580 340 580 370 {lab=vss}
N 580 370 580 390 {lab=vss}
N 720 340 740 340 {lab=tgate}
N 720 340 720 420 {lab=tgate}
N 780 270 780 310 {lab=tail2}
N 780 340 780 370 {lab=vss}
N 780 370 780 390 {lab=vss}
N 920 340 940 340 {lab=tgate}
N 920 340 920 420 {lab=tgate}
N 980 270 980 310 {lab=tail2}
N 980 340 980 370 {lab=vss}
N 980 370 980 390 {lab=vss}
N 1120 340 1140 340 {lab=tgate}
N 1120 340 1120 420 {lab=tgate}
N 1180 270 1180 310 {lab=tail2}
N 1180 340 1180 370 {lab=vss}
N 1180 370 1180 390 {lab=vss}
N 440 640 1120 640 {lab=tgate}
N 580 490 1400 490 {lab=tail3}
N 520 560 540 560 {lab=tgate}
N 520 560 520 640 {lab=tgate}
N 580 490 580 530 {lab=tail3}
N 580 560 580 590 {lab=vss}
N 580 590 580 610 {lab=vss}
N 720 560 740 560 {lab=tgate}
N 720 560 720 640 {lab=tgate}
N 780 490 780 530 {lab=tail3}
N 780 560 780 590 {lab=vss}
N 780 590 780 610 {lab=vss}
N 920 560 940 560 {lab=tgate}
N 920 560 920 640 {lab=tgate}
N 980 490 980 530 {lab=tail3}
N 980 560 980 590 {lab=vss}
N 980 590 980 610 {lab=vss}
N 1120 560 1140 560 {lab=tgate}
N 1120 560 1120 640 {lab=tgate}
N 1180 490 1180 530 {lab=tail3}
N 1180 560 1180 590 {lab=vss}
N 1180 590 1180 610 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -560 110 0 0 {name=MD W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 120 0 0 {name=MT1 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MT2 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=MT3 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 120 0 0 {name=MT4 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 340 0 0 {name=MT5 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 340 0 0 {name=MT6 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 340 0 0 {name=MT7 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 340 0 0 {name=MT8 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 560 0 0 {name=MT9 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 560 0 0 {name=MT10 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 560 0 0 {name=MT11 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 560 0 0 {name=MT12 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MC W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -460 400 0 0 {name=MIP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -460 520 0 0 {name=MIN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 110 0 0 {name=MS W=8 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 110 0 1 {name=MSP W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -360 110 0 0 {name=MR W=4 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 180 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -80 110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 110 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -440 340 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -440 570 0 1 {name=l5 lab=vss}
C {lab_wire.sym} -200 460 0 1 {name=l6 lab=en_b}
C {lab_pin.sym} 320 350 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 360 200 0 1 {name=l8 lab=tgate}
C {lab_pin.sym} 580 170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 780 170 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 980 170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1180 170 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 580 390 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 780 390 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 980 390 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 390 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 580 610 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 780 610 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 980 610 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 610 0 1 {name=l20 lab=vss}
C {iopin.sym} -800 20 0 1 {name=p_tref lab=tref}
C {iopin.sym} -800 -60 0 1 {name=p_gline lab=gline}
C {lab_pin.sym} -580 50 0 0 {name=lg1 lab=gline}
C {lab_pin.sym} -400 20 0 1 {name=lg2 lab=gline}
C {iopin.sym} 1400 50 0 0 {name=p_tail1 lab=tail1}
C {iopin.sym} 1400 270 0 0 {name=p_tail2 lab=tail2}
C {iopin.sym} 1400 490 0 0 {name=p_tail3 lab=tail3}
C {ipin.sym} -800 460 0 0 {name=p_en lab=en}
C {iopin.sym} -800 -140 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -800 940 0 1 {name=p_vss lab=vss}
