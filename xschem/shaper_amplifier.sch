v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=mirror}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=minus}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {input pair, lvt for headroom at 0.8 v} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 100 0 0 {name=M2 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=first}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=plus}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vss}
T {weak inversion, gm near 60 us} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=M3 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vss}
T {tail, 2 x nbias} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=M4 L=2 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vdd}
T {load diode} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=M5 L=2 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=first}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vdd}
T {load} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=M6 L=2 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=first}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=out}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vdd}
T {second stage, 2 x load density} 2340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M7 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=out}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 220 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l28 lab=vss}
T {output sink, 5 ua} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 320 0 0 {name=C1 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l29 lab=first}
C {lab_pin.sym} 620 350 0 1 {name=l30 lab=zero}
T {miller, 0.6 pf} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 320 0 0 {name=R1 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 290 0 1 {name=l31 lab=zero}
C {lab_pin.sym} 1040 350 0 1 {name=l32 lab=out}
C {lab_pin.sym} 1020 320 0 0 {name=l33 lab=vss}
T {nulling, near 1/gm of m6} 1080 360 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=plus}
C {ipin.sym} -200 140 0 0 {name=p2 lab=minus}
C {opin.sym} -200 180 0 0 {name=p3 lab=out}
C {ipin.sym} -200 220 0 0 {name=p4 lab=nbias}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
