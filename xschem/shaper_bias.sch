v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=2 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {ib diode, 5 ua, keeps the ib pin high} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M2 L=2 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdd}
T {half of ib} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=M3 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vss}
T {nbias diode, 2.5 ua} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M4 L=10 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=sbias}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vss}
T {1/25, 100 na for the servo} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=M5 L=2 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=sbias}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=sbias}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vdd}
T {servo diode, wide for weak inversion} 1920 140 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=ib}
C {opin.sym} -200 140 0 0 {name=p2 lab=nbias}
C {opin.sym} -200 180 0 0 {name=p3 lab=sbias}
C {iopin.sym} -200 220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vss}
