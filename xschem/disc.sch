v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=M1 L=1 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {input pair, weak inversion for gm, lvt with bulk on vdd so 0.4 v inputs leave the tail headroom; 160 um2 each, the pair's mismatch is most of the offset} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=M2 L=1 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=out1}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdd}
T {matches m1} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 100 0 0 {name=M3 L=4 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=d1}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vss}
T {lvt, 64 um2 in moderate inversion: its vt mismatch reaches the input times gm3 / gm1, a ratio that moves 10% from 27 c to either end, so the area holds that change near 0.1 mv rms; d1 sits 0.5 v under the tail} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 100 0 0 {name=M4 L=4 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=out1}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vss}
T {matches m3, sets the first stage gain} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 100 0 0 {name=M5 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vdd}
T {tail, equal to ib} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 320 0 0 {name=M0 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 220 350 0 1 {name=l23 lab=ib}
C {lab_pin.sym} 220 320 0 1 {name=l24 lab=vdd}
T {ib diode, lvt keeps ib pin high} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 320 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 600 320 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 640 350 0 1 {name=l27 lab=out2}
C {lab_pin.sym} 640 320 0 1 {name=l28 lab=vdd}
T {second stage load, ib / 2} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 320 0 0 {name=M7 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l29 lab=out2}
C {lab_pin.sym} 1020 320 0 0 {name=l30 lab=out1}
C {lab_pin.sym} 1060 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1060 320 0 1 {name=l32 lab=vss}
T {same w/l as m4 at ib / 2; l = 2 keeps out1 light, for 0.4 mv of systematic offset that the trim takes out} 1080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 320 0 0 {name=M8 L=4 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1440 320 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 1480 350 0 1 {name=l35 lab=hsrc}
C {lab_pin.sym} 1480 320 0 1 {name=l36 lab=vdd}
T {hysteresis, 5 mv static at tt: it must stay below the 4-unit pedestal at code 0 or hit stays high on the baseline; long for a small ratio} 1500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 320 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l37 lab=hsrc}
C {lab_pin.sym} 1860 320 0 0 {name=l38 lab=b}
C {lab_pin.sym} 1900 350 0 1 {name=l39 lab=out1}
C {lab_pin.sym} 1900 320 0 1 {name=l40 lab=vdd}
T {minimum switch} 1920 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l41 lab=hsrc}
C {lab_pin.sym} 180 540 0 0 {name=l42 lab=b}
C {lab_pin.sym} 220 570 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l44 lab=vss}
T {steers the current to ground while hit is low, so that m9 is off hard when hot} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 540 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 600 540 0 0 {name=l46 lab=out2}
C {lab_pin.sym} 640 570 0 1 {name=l47 lab=a}
C {lab_pin.sym} 640 540 0 1 {name=l48 lab=vdd}
T {long to limit crowbar current} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=M11 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l49 lab=a}
C {lab_pin.sym} 1020 540 0 0 {name=l50 lab=out2}
C {lab_pin.sym} 1060 570 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1060 540 0 1 {name=l52 lab=vss}
T {long to limit crowbar current} 1080 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 540 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1440 540 0 0 {name=l54 lab=a}
C {lab_pin.sym} 1480 570 0 1 {name=l55 lab=b}
C {lab_pin.sym} 1480 540 0 1 {name=l56 lab=vdd}
T {minimum, loaded by the last stage} 1500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 540 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 510 0 1 {name=l57 lab=b}
C {lab_pin.sym} 1860 540 0 0 {name=l58 lab=a}
C {lab_pin.sym} 1900 570 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1900 540 0 1 {name=l60 lab=vss}
T {minimum, loaded by the last stage} 1920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 180 760 0 0 {name=l62 lab=b}
C {lab_pin.sym} 220 790 0 1 {name=l63 lab=hit}
C {lab_pin.sym} 220 760 0 1 {name=l64 lab=vdd}
T {drives 120 ff in about 1 ns} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 760 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l65 lab=hit}
C {lab_pin.sym} 600 760 0 0 {name=l66 lab=b}
C {lab_pin.sym} 640 790 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 640 760 0 1 {name=l68 lab=vss}
T {drives 120 ff in about 1 ns} 660 800 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 140 0 0 {name=p2 lab=inn}
C {opin.sym} -200 180 0 0 {name=p3 lab=hit}
C {iopin.sym} -200 220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vss}
C {ipin.sym} -200 300 0 0 {name=p6 lab=ib}
