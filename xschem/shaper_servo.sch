v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=sbias}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {tail near 2 na, sets the 7 hz crossover} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=left}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=tail}
T {pair in weak inversion} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=M3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=reference}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=right}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=tail}
T {gate only on vref} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M4 L=8 W=64 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=left}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=left}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vss}
T {64 unit fingers} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M5 L=8 W=64 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=right}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=right}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vss}
T {64 unit fingers} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M6 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=turn}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=left}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vss}
T {one unit: divides gm by 64} 2340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M7 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=servo}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=right}
C {lab_pin.sym} 220 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l28 lab=vss}
T {one unit} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 320 0 0 {name=M8 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 600 320 0 0 {name=l30 lab=turn}
C {lab_pin.sym} 640 350 0 1 {name=l31 lab=turn}
C {lab_pin.sym} 640 320 0 1 {name=l32 lab=vdd}
T {turn-around diode} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=M9 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=turn}
C {lab_pin.sym} 1060 350 0 1 {name=l35 lab=servo}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vdd}
T {sources into the integrator} 1080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 320 0 0 {name=C1 W=158 L=158 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l37 lab=servo}
C {lab_pin.sym} 1460 350 0 1 {name=l38 lab=vss}
T {integrator, 50 pf} 1500 360 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=sense}
C {ipin.sym} -200 140 0 0 {name=p2 lab=reference}
C {opin.sym} -200 180 0 0 {name=p3 lab=servo}
C {ipin.sym} -200 220 0 0 {name=p4 lab=sbias}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
