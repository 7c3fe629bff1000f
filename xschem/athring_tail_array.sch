v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode and tail units: W=20 L=0.25 each. The width leaves the tail in saturation at band 15 and ss_000C_1v71, where W=10 lost 5% of frequency; L=0.18 lost 8% to channel-length modulation} -40 -160 0 0 0.15 0.15 {}
T {each stage tail is 4 separate units of the diode's size, drawn common-centroid} -40 -130 0 0 0.15 0.15 {}
T {EN low: the transmission gate MS, MSP opens and MC clamps the tail gates to vss, so every tail is off and the ring stops with equal outputs, while tref, the DAC and V2I stay at their operating point} -40 420 0 0 0.15 0.15 {}
T {EN high: the tail gates take their charge from MR at once, so the tails start within a nanosecond instead of waiting for the band current to charge them. MR (W=20 L=5, about 0.85 pF of gate oxide) also filters tref} -40 450 0 0 0.15 0.15 {}
T {MS, MSP W=4 and MC W=2 at minimum length: under 1 kOhm against the 0.6 pF of the tail gates. MSP is needed because the NMOS alone is off with tref at 0.9 V on a 1.71 V supply at ss_000C_1v71; inverter at minimum size} -40 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT1 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=tail1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=tgate}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT2 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=tgate}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT3 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=tail1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=tgate}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT4 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=tail1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=tgate}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MT5 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l21 lab=tail2}
C {lab_pin.sym} 180 150 0 0 {name=l22 lab=tgate}
C {lab_pin.sym} 220 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MT6 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l25 lab=tail2}
C {lab_pin.sym} 380 150 0 0 {name=l26 lab=tgate}
C {lab_pin.sym} 420 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MT7 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l29 lab=tail2}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=tgate}
C {lab_pin.sym} 620 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MT8 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l33 lab=tail2}
C {lab_pin.sym} 780 150 0 0 {name=l34 lab=tgate}
C {lab_pin.sym} 820 180 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MT9 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l37 lab=tail3}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=tgate}
C {lab_pin.sym} 220 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MT10 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l41 lab=tail3}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=tgate}
C {lab_pin.sym} 420 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT11 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l45 lab=tail3}
C {lab_pin.sym} 580 300 0 0 {name=l46 lab=tgate}
C {lab_pin.sym} 620 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MT12 W=20 L=0.25 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l49 lab=tail3}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=tgate}
C {lab_pin.sym} 820 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MC W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l53 lab=tgate}
C {lab_pin.sym} -20 550 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 20 580 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MIP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l58 lab=en}
C {lab_pin.sym} 320 530 0 1 {name=l59 lab=en_b}
C {lab_pin.sym} 320 500 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MIN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l61 lab=en_b}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=en}
C {lab_pin.sym} 320 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MS W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l65 lab=tref}
C {lab_pin.sym} 580 550 0 0 {name=l66 lab=en}
C {lab_pin.sym} 620 580 0 1 {name=l67 lab=tgate}
C {lab_pin.sym} 620 550 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 550 0 0 {name=MSP W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 520 0 1 {name=l73 lab=tref}
C {lab_pin.sym} 730 550 0 0 {name=l74 lab=en_b}
C {lab_pin.sym} 770 580 0 1 {name=l75 lab=tgate}
C {lab_pin.sym} 770 550 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MR W=20 L=5 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 880 550 0 0 {name=l70 lab=tref}
C {lab_pin.sym} 920 580 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 550 0 1 {name=l72 lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=tref}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=tail1}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=tail2}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=tail3}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=en}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vss}
