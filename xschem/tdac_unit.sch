v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=s}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdd}
T {unit source, strong inversion for matching} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=s}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=sel_n}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=out}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vdd}
T {steering pair, lvt for headroom} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l9 lab=s}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 1000 30 0 1 {name=l11 lab=dump}
C {lab_pin.sym} 1000 0 0 1 {name=l12 lab=vdd}
C {ipin.sym} 0 0 0 0 {name=p1 lab=bias}
C {ipin.sym} 0 40 0 0 {name=p2 lab=sel}
C {ipin.sym} 0 80 0 0 {name=p3 lab=sel_n}
C {opin.sym} 0 120 0 0 {name=p4 lab=out}
C {opin.sym} 0 160 0 0 {name=p5 lab=dump}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
