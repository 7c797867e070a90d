v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
