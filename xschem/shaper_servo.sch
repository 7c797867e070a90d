v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=18 W=25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=sbias}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {tail from sbias, near 10 to 12 na at tt: five times the gm of the former 1.8 na tail, so what the hold's switches couple onto the integrator moves the baseline a fifth as far; with c1 it sets the crossover} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=left}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=tail}
T {pair kept small, so the holder's low-pass on base sees the same gate load; its own vt mismatch moves the offset but not its change with temperature} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=M3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=reference}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=right}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M4 L=1 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=left}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=left}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=left_cascode}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vss}
T {self-cascode on every mirror: a top device of 24/1 over two 12/20 segments keeps each lower segment near 0.1 V whatever its drain, so the mirrors' ratios no longer follow the output level and temperature} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M5 L=20 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=left_cascode}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=left}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=left_segment}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vss}
T {two segments of l=20, since the kit's model bins end at l=20} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M6 L=20 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=left_segment}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=left}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M7 L=1 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=right}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=right}
C {lab_pin.sym} 220 350 0 1 {name=l27 lab=right_cascode}
C {lab_pin.sym} 220 320 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=M8 L=20 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=right_cascode}
C {lab_pin.sym} 600 320 0 0 {name=l30 lab=right}
C {lab_pin.sym} 640 350 0 1 {name=l31 lab=right_segment}
C {lab_pin.sym} 640 320 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=M9 L=20 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=right_segment}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=right}
C {lab_pin.sym} 1060 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=M10 L=1 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=turn}
C {lab_pin.sym} 1440 320 0 0 {name=l38 lab=left}
C {lab_pin.sym} 1480 350 0 1 {name=l39 lab=turn_cascode}
C {lab_pin.sym} 1480 320 0 1 {name=l40 lab=vss}
T {copy of left into the turn-around} 1500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 320 0 0 {name=M11 L=20 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l41 lab=turn_cascode}
C {lab_pin.sym} 1860 320 0 0 {name=l42 lab=left}
C {lab_pin.sym} 1900 350 0 1 {name=l43 lab=turn_segment}
C {lab_pin.sym} 1900 320 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 320 0 0 {name=M12 L=20 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l45 lab=turn_segment}
C {lab_pin.sym} 2280 320 0 0 {name=l46 lab=left}
C {lab_pin.sym} 2320 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2320 320 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M13 L=1 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l49 lab=drive}
C {lab_pin.sym} 180 540 0 0 {name=l50 lab=right}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=sink_cascode}
C {lab_pin.sym} 220 540 0 1 {name=l52 lab=vss}
T {copy of right, sinking from drive} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 540 0 0 {name=M14 L=20 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l53 lab=sink_cascode}
C {lab_pin.sym} 600 540 0 0 {name=l54 lab=right}
C {lab_pin.sym} 640 570 0 1 {name=l55 lab=sink_segment}
C {lab_pin.sym} 640 540 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=M15 L=20 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=sink_segment}
C {lab_pin.sym} 1020 540 0 0 {name=l58 lab=right}
C {lab_pin.sym} 1060 570 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 540 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 540 0 0 {name=M16 L=1 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l61 lab=diode_cascode}
C {lab_pin.sym} 1440 540 0 0 {name=l62 lab=turn}
C {lab_pin.sym} 1480 570 0 1 {name=l63 lab=turn}
C {lab_pin.sym} 1480 540 0 1 {name=l64 lab=vdd}
T {turn-around diode, built as the nfet mirrors} 1500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 540 0 0 {name=M17 L=20 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 510 0 1 {name=l65 lab=diode_segment}
C {lab_pin.sym} 1860 540 0 0 {name=l66 lab=turn}
C {lab_pin.sym} 1900 570 0 1 {name=l67 lab=diode_cascode}
C {lab_pin.sym} 1900 540 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 540 0 0 {name=M18 L=20 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 510 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2280 540 0 0 {name=l70 lab=turn}
C {lab_pin.sym} 2320 570 0 1 {name=l71 lab=diode_segment}
C {lab_pin.sym} 2320 540 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=M19 L=1 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l73 lab=source_cascode}
C {lab_pin.sym} 180 760 0 0 {name=l74 lab=turn}
C {lab_pin.sym} 220 790 0 1 {name=l75 lab=drive}
C {lab_pin.sym} 220 760 0 1 {name=l76 lab=vdd}
T {sourcing into drive; the output keeps its current from 0.4 to 1.3 V at ss_cold} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 760 0 0 {name=M20 L=20 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l77 lab=source_segment}
C {lab_pin.sym} 600 760 0 0 {name=l78 lab=turn}
C {lab_pin.sym} 640 790 0 1 {name=l79 lab=source_cascode}
C {lab_pin.sym} 640 760 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 760 0 0 {name=M21 L=20 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1020 760 0 0 {name=l82 lab=turn}
C {lab_pin.sym} 1060 790 0 1 {name=l83 lab=source_segment}
C {lab_pin.sym} 1060 760 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 760 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 730 0 1 {name=l85 lab=drive}
C {lab_pin.sym} 1440 760 0 0 {name=l86 lab=hold_n}
C {lab_pin.sym} 1480 790 0 1 {name=l87 lab=servo}
C {lab_pin.sym} 1480 760 0 1 {name=l88 lab=vss}
T {to the integrator while tracking} 1500 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 760 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 730 0 1 {name=l89 lab=drive}
C {lab_pin.sym} 1860 760 0 0 {name=l90 lab=hold}
C {lab_pin.sym} 1900 790 0 1 {name=l91 lab=servo}
C {lab_pin.sym} 1900 760 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 760 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 730 0 1 {name=l93 lab=drive}
C {lab_pin.sym} 2280 760 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 2320 790 0 1 {name=l95 lab=dummy}
C {lab_pin.sym} 2320 760 0 1 {name=l96 lab=vss}
T {to the dummy node while held} 2340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l97 lab=drive}
C {lab_pin.sym} 180 980 0 0 {name=l98 lab=hold_n}
C {lab_pin.sym} 220 1010 0 1 {name=l99 lab=dummy}
C {lab_pin.sym} 220 980 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 980 0 0 {name=M26 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 950 0 1 {name=l101 lab=copy}
C {lab_pin.sym} 600 980 0 0 {name=l102 lab=servo}
C {lab_pin.sym} 640 1010 0 1 {name=l103 lab=follower}
C {lab_pin.sym} 640 980 0 1 {name=l104 lab=vss}
T {follower keeps dummy at the integrator voltage} 660 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=M27 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l105 lab=dummy}
C {lab_pin.sym} 1020 980 0 0 {name=l106 lab=dummy}
C {lab_pin.sym} 1060 1010 0 1 {name=l107 lab=follower}
C {lab_pin.sym} 1060 980 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 980 0 0 {name=M28 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 950 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1440 980 0 0 {name=l110 lab=copy}
C {lab_pin.sym} 1480 1010 0 1 {name=l111 lab=copy}
C {lab_pin.sym} 1480 980 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 980 0 0 {name=M29 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 950 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1860 980 0 0 {name=l114 lab=copy}
C {lab_pin.sym} 1900 1010 0 1 {name=l115 lab=dummy}
C {lab_pin.sym} 1900 980 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 980 0 0 {name=M30 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 950 0 1 {name=l117 lab=follower}
C {lab_pin.sym} 2280 980 0 0 {name=l118 lab=nbias}
C {lab_pin.sym} 2320 1010 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2320 980 0 1 {name=l120 lab=vss}
T {250 na} 2340 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C1 W=100 L=100 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l121 lab=servo}
C {lab_pin.sym} 200 1230 0 1 {name=l122 lab=vss}
T {integrator, 100 pf in five units: with the pair's gm the crossover stays near 1 khz} 240 1240 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=sense}
C {ipin.sym} -200 140 0 0 {name=p2 lab=reference}
C {opin.sym} -200 180 0 0 {name=p3 lab=servo}
C {ipin.sym} -200 220 0 0 {name=p4 lab=sbias}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {ipin.sym} -200 340 0 0 {name=p7 lab=nbias}
C {ipin.sym} -200 380 0 0 {name=p8 lab=hold}
C {ipin.sym} -200 420 0 0 {name=p9 lab=hold_n}
