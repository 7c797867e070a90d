v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=8 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=s}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {lvt pair, inputs sit at one vbe} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=M2 L=8 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=s}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=M3 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 1000 30 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 1000 0 0 1 {name=l12 lab=vdd}
T {same density as the core mirror} 1020 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=M4 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 1340 30 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 0 0 0 {name=M5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l17 lab=s}
C {lab_pin.sym} 1640 0 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 1680 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1680 0 0 1 {name=l20 lab=vss}
T {tail, copy of the nt diode} 1700 -60 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {opin.sym} 0 80 0 0 {name=p3 lab=out}
C {ipin.sym} 0 120 0 0 {name=p4 lab=tail}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
