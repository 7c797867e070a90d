v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {disc.sym} 300 0 0 0 {name=xdisc}
C {lab_pin.sym} 220 -60 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 220 -20 0 0 {name=l2 lab=vth}
C {lab_pin.sym} 220 20 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 380 -60 0 1 {name=l4 lab=hit}
C {lab_pin.sym} 380 -20 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 20 0 1 {name=l6 lab=vss}
T {discriminator, compares the shaper output with vth} 220 100 0 0 0.2 0.2 {}
C {tdac.sym} 700 0 0 0 {name=xtdac}
C {lab_pin.sym} 640 0 0 0 {name=l7 lab=c0}
C {lab_pin.sym} 640 20 0 0 {name=l8 lab=c1}
C {lab_pin.sym} 640 40 0 0 {name=l9 lab=c2}
C {lab_pin.sym} 640 60 0 0 {name=l10 lab=c3}
C {lab_pin.sym} 640 80 0 0 {name=l11 lab=c4}
C {lab_pin.sym} 640 100 0 0 {name=l12 lab=rnd}
C {lab_pin.sym} 640 120 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 640 140 0 0 {name=l14 lab=vth}
C {lab_pin.sym} 640 160 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 640 180 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 640 200 0 0 {name=l17 lab=vss}
T {threshold dac with r_th, vth sits above vref by the dac voltage} 760 240 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 40 0 0 {name=p2 lab=vref}
C {iopin.sym} 0 80 0 0 {name=p3 lab=iref}
C {ipin.sym} 0 120 0 0 {name=p4 lab=ib}
C {ipin.sym} 0 160 0 0 {name=p5 lab=c0}
C {ipin.sym} 0 200 0 0 {name=p6 lab=c1}
C {ipin.sym} 0 240 0 0 {name=p7 lab=c2}
C {ipin.sym} 0 280 0 0 {name=p8 lab=c3}
C {ipin.sym} 0 320 0 0 {name=p9 lab=c4}
C {ipin.sym} 0 360 0 0 {name=p10 lab=rnd}
C {opin.sym} 0 400 0 0 {name=p11 lab=hit}
C {opin.sym} 0 440 0 0 {name=p12 lab=vth}
C {iopin.sym} 0 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} 0 520 0 0 {name=p14 lab=vss}
