v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {shaper_bias.sym} 200 100 0 0 {name=x1}
C {lab_pin.sym} 120 20 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 120 60 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 120 100 0 0 {name=l3 lab=sbias}
C {lab_pin.sym} 280 20 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 280 60 0 1 {name=l5 lab=vss}
T {bias from the sunk ib} 240 140 0 0 0.2 0.2 {}
C {shaper_network.sym} 620 100 0 0 {name=x2}
C {lab_pin.sym} 540 20 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 60 0 0 {name=l7 lab=sum}
C {lab_pin.sym} 700 20 0 1 {name=l8 lab=out}
C {lab_pin.sym} 700 60 0 1 {name=l9 lab=vss}
T {pole-zero input and feedback} 660 140 0 0 0.2 0.2 {}
C {shaper_amplifier.sym} 1040 100 0 0 {name=x3}
C {lab_pin.sym} 960 20 0 0 {name=l10 lab=servo}
C {lab_pin.sym} 960 60 0 0 {name=l11 lab=sum}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=out}
C {lab_pin.sym} 1120 20 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 1120 60 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=l15 lab=vss}
T {two-stage amplifier} 1080 140 0 0 0.2 0.2 {}
C {shaper_servo.sym} 1460 100 0 0 {name=x4}
C {lab_pin.sym} 1380 20 0 0 {name=l16 lab=base}
C {lab_pin.sym} 1380 60 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 1380 100 0 0 {name=l18 lab=servo}
C {lab_pin.sym} 1380 140 0 0 {name=l19 lab=sbias}
C {lab_pin.sym} 1380 180 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1540 20 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1540 60 0 1 {name=l22 lab=nbias}
C {lab_pin.sym} 1540 100 0 1 {name=l23 lab=hold}
C {lab_pin.sym} 1540 140 0 1 {name=l24 lab=hold_n}
T {baseline servo near 1 khz, held during pulses} 1500 140 0 0 0.2 0.2 {}
C {shaper_hold.sym} 1880 100 0 0 {name=x5}
C {lab_pin.sym} 1800 20 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1800 60 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 1800 100 0 0 {name=l27 lab=hold}
C {lab_pin.sym} 1800 140 0 0 {name=l28 lab=hold_n}
C {lab_pin.sym} 1960 20 0 1 {name=l29 lab=base}
C {lab_pin.sym} 1960 60 0 1 {name=l30 lab=held}
C {lab_pin.sym} 1960 100 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1960 140 0 1 {name=l32 lab=vss}
T {hold level, extension and longest time; its hold also holds the leakage loop} 1920 140 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=in}
C {opin.sym} -200 140 0 0 {name=p2 lab=out}
C {ipin.sym} -200 180 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vss}
C {ipin.sym} -200 300 0 0 {name=p6 lab=ib}
C {opin.sym} -200 340 0 0 {name=p7 lab=servo}
C {opin.sym} -200 380 0 0 {name=p8 lab=hold}
C {opin.sym} -200 420 0 0 {name=p9 lab=hold_n}
