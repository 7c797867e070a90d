v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=18 W=25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=sbias}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {tail near 10 na: five times the gm of the former 1.8 na tail, so what the hold's switches and the amplifier couple onto the integrator moves the baseline a fifth as far in a short tracking window} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=left}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=tail}
T {pair near moderate inversion, sensing the servo's low-pass of sh_out} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=M3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=reference}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=right}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M4 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=left}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=left}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vss}
T {one to one mirrors, gm near 0.13 us} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M5 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=right}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=right}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M6 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=turn}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=left}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M7 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=drive}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=right}
C {lab_pin.sym} 220 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 320 0 0 {name=M8 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 600 320 0 0 {name=l30 lab=turn}
C {lab_pin.sym} 640 350 0 1 {name=l31 lab=turn}
C {lab_pin.sym} 640 320 0 1 {name=l32 lab=vdd}
T {turn-around diode} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=M9 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=turn}
C {lab_pin.sym} 1060 350 0 1 {name=l35 lab=drive}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=drive}
C {lab_pin.sym} 1440 320 0 0 {name=l38 lab=hold_n}
C {lab_pin.sym} 1480 350 0 1 {name=l39 lab=servo}
C {lab_pin.sym} 1480 320 0 1 {name=l40 lab=vss}
T {to the integrator while tracking} 1500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 320 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l41 lab=servo}
C {lab_pin.sym} 1860 320 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 1900 350 0 1 {name=l43 lab=drive}
C {lab_pin.sym} 1900 320 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 320 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l45 lab=drive}
C {lab_pin.sym} 2280 320 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 2320 350 0 1 {name=l47 lab=dummy}
C {lab_pin.sym} 2320 320 0 1 {name=l48 lab=vss}
T {to the dummy node while held} 2340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l49 lab=dummy}
C {lab_pin.sym} 180 540 0 0 {name=l50 lab=hold_n}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=drive}
C {lab_pin.sym} 220 540 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 540 0 0 {name=M14 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l53 lab=copy}
C {lab_pin.sym} 600 540 0 0 {name=l54 lab=servo}
C {lab_pin.sym} 640 570 0 1 {name=l55 lab=follower}
C {lab_pin.sym} 640 540 0 1 {name=l56 lab=vss}
T {follower keeps dummy at the integrator voltage} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=M15 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=dummy}
C {lab_pin.sym} 1020 540 0 0 {name=l58 lab=dummy}
C {lab_pin.sym} 1060 570 0 1 {name=l59 lab=follower}
C {lab_pin.sym} 1060 540 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 540 0 0 {name=M16 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1440 540 0 0 {name=l62 lab=copy}
C {lab_pin.sym} 1480 570 0 1 {name=l63 lab=copy}
C {lab_pin.sym} 1480 540 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 540 0 0 {name=M17 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 510 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1860 540 0 0 {name=l66 lab=copy}
C {lab_pin.sym} 1900 570 0 1 {name=l67 lab=dummy}
C {lab_pin.sym} 1900 540 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 540 0 0 {name=M18 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 510 0 1 {name=l69 lab=follower}
C {lab_pin.sym} 2280 540 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 2320 570 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2320 540 0 1 {name=l72 lab=vss}
T {250 na} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 760 0 0 {name=C1 W=100 L=100 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 730 0 1 {name=l73 lab=servo}
C {lab_pin.sym} 200 790 0 1 {name=l74 lab=vss}
T {integrator, 100 pf in five units, raised with the gm: the crossover stays near 1 khz, and the transconductor's noise on it falls to near half} 240 800 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=sense}
C {ipin.sym} -200 140 0 0 {name=p2 lab=reference}
C {opin.sym} -200 180 0 0 {name=p3 lab=servo}
C {ipin.sym} -200 220 0 0 {name=p4 lab=sbias}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {ipin.sym} -200 340 0 0 {name=p7 lab=nbias}
C {ipin.sym} -200 380 0 0 {name=p8 lab=hold}
C {ipin.sym} -200 420 0 0 {name=p9 lab=hold_n}
