v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=16 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=t}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=fb}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=t}
T {own well, low input level; 256 um2 each for offset, long so that the pair stays saturated at ff and 125 c} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M2 L=16 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=t}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=g}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=t}
T {mirror load, 32 um2 each, its mismatch counts as much as the pair's} 1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M3 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 1000 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=M4 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l13 lab=g}
C {lab_pin.sym} 1300 0 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 1340 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 0 0 0 {name=M5 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1640 0 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 1680 30 0 1 {name=l19 lab=t}
C {lab_pin.sym} 1680 0 0 1 {name=l20 lab=vdd}
T {tail, one unit source} 1700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=5 W=178 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=g}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {sinks all 35.5 unit currents at exactly the density of m3, so g sits at d1 and the offset does not move when the pair's gain falls hot} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C1 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l25 lab=out}
C {lab_pin.sym} 300 430 0 0 {name=l26 lab=g}
T {miller compensation} 340 340 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {ipin.sym} 0 40 0 0 {name=p2 lab=fb}
C {opin.sym} 0 80 0 0 {name=p3 lab=out}
C {ipin.sym} 0 120 0 0 {name=p4 lab=bias}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
