v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias_core.sym} 300 0 0 0 {name=xcore}
C {lab_pin.sym} 240 0 0 0 {name=l1 lab=pb}
C {lab_pin.sym} 240 20 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 240 40 0 0 {name=l3 lab=na}
C {lab_pin.sym} 240 60 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 240 80 0 0 {name=l5 lab=nc}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=nt}
C {lab_pin.sym} 240 120 0 0 {name=l7 lab=vbg}
C {lab_pin.sym} 240 140 0 0 {name=l8 lab=vref_sh}
C {lab_pin.sym} 240 160 0 0 {name=l9 lab=ib_csa}
C {lab_pin.sym} 240 180 0 0 {name=l10 lab=ib_lcc}
C {lab_pin.sym} 240 200 0 0 {name=l11 lab=ib_sh}
C {lab_pin.sym} 240 220 0 0 {name=l12 lab=ib_disc}
C {lab_pin.sym} 240 240 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 240 260 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 240 280 0 0 {name=l15 lab=vss}
C {bias_ota.sym} 640 0 0 0 {name=xbg}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 580 20 0 0 {name=l17 lab=na}
C {lab_pin.sym} 580 40 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 580 60 0 0 {name=l19 lab=nt}
C {lab_pin.sym} 580 80 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=vss}
T {bandgap loop} 680 -60 0 0 0.2 0.2 {}
C {bias_ota.sym} 980 0 0 0 {name=xptat}
C {lab_pin.sym} 920 0 0 0 {name=l22 lab=nc}
C {lab_pin.sym} 920 20 0 0 {name=l23 lab=na}
C {lab_pin.sym} 920 40 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 920 60 0 0 {name=l25 lab=nt}
C {lab_pin.sym} 920 80 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l27 lab=vss}
T {holds nc at na} 1020 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1340 30 0 1 {name=l30 lab=su1}
C {lab_pin.sym} 1340 0 0 1 {name=l31 lab=vdd}
T {start-up pull-up, tens of nA} 1360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MS4 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l32 lab=su1}
C {lab_pin.sym} 280 400 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 320 430 0 1 {name=l34 lab=su2}
C {lab_pin.sym} 320 400 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=MS5 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l36 lab=su2}
C {lab_pin.sym} 620 400 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 660 430 0 1 {name=l38 lab=su3}
C {lab_pin.sym} 660 400 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=MS6 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l40 lab=su3}
C {lab_pin.sym} 960 400 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1000 430 0 1 {name=l42 lab=su}
C {lab_pin.sym} 1000 400 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 400 0 0 {name=MS2 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l44 lab=su}
C {lab_pin.sym} 1300 400 0 0 {name=l45 lab=vbg}
C {lab_pin.sym} 1340 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1340 400 0 1 {name=l47 lab=vss}
T {releases start-up once vbg is up, so a low-current state cannot release it} 1360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l48 lab=pb}
C {lab_pin.sym} 280 800 0 0 {name=l49 lab=su}
C {lab_pin.sym} 320 830 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l51 lab=vss}
T {start-up kick on the mirror gate, weak so that the core does not overshoot} 340 740 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {opin.sym} 0 80 0 0 {name=p3 lab=vbg}
C {opin.sym} 0 120 0 0 {name=p4 lab=vref_sh}
C {iopin.sym} 0 160 0 0 {name=p5 lab=ib_csa}
C {iopin.sym} 0 200 0 0 {name=p6 lab=ib_lcc}
C {iopin.sym} 0 240 0 0 {name=p7 lab=ib_sh}
C {iopin.sym} 0 280 0 0 {name=p8 lab=ib_disc}
C {iopin.sym} 0 320 0 0 {name=p9 lab=iref}
