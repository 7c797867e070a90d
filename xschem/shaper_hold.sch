v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=2 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=ctail}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {tail, 8 ua from the 5 ua ib diode, so the large pair and loads settle in about 100 ns} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=M2 L=8 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=ctail}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdd}
T {signal side, sixteen 4/8 um fingers: the area holds the level's spread near 1 mv} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 100 0 0 {name=M3 L=8 W=56 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=ctail}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=held}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=d2}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vdd}
T {fourteen fingers, so the level sits near n.vt.ln(8/7), 11 mv, above the held baseline} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 100 0 0 {name=M4 L=16 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vss}
T {long diode loads in moderate inversion, so their mismatch adds little to the pair's} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 100 0 0 {name=M5 L=16 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=d2}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 100 0 0 {name=M6 L=16 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=copy}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vss}
T {signal current, turned round} 2340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 320 0 0 {name=M7 L=6 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=copy}
C {lab_pin.sym} 220 350 0 1 {name=l27 lab=copy}
C {lab_pin.sym} 220 320 0 1 {name=l28 lab=vdd}
T {wide low-threshold mirror, so m6 and m61 keep their headroom at 4 ua} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 320 0 0 {name=M61 L=6 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 600 320 0 0 {name=l30 lab=copy}
C {lab_pin.sym} 640 350 0 1 {name=l31 lab=out2}
C {lab_pin.sym} 640 320 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 320 0 0 {name=M62 L=16 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=out2}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 1060 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vss}
T {compared with the baseline current, out2 falls above the level} 1080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 320 0 0 {name=M65 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1440 320 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 1480 350 0 1 {name=l39 lab=nfoot}
C {lab_pin.sym} 1480 320 0 1 {name=l40 lab=vdd}
T {0.25 ua into the footer's diode} 1500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 320 0 0 {name=M66 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l41 lab=nfoot}
C {lab_pin.sym} 1860 320 0 0 {name=l42 lab=nfoot}
C {lab_pin.sym} 1900 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1900 320 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2280 320 0 0 {name=l46 lab=out2}
C {lab_pin.sym} 2320 350 0 1 {name=l47 lab=level}
C {lab_pin.sym} 2320 320 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l49 lab=level}
C {lab_pin.sym} 180 540 0 0 {name=l50 lab=out2}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=level_f}
C {lab_pin.sym} 220 540 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 540 0 0 {name=M67 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l53 lab=level_f}
C {lab_pin.sym} 600 540 0 0 {name=l54 lab=nfoot}
C {lab_pin.sym} 640 570 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 540 0 1 {name=l56 lab=vss}
T {footer, 2 ua: the slow comparator output draws no larger crowbar current, and the starved pull-down lets level rise early on the edge that starts the hold} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 540 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 540 0 0 {name=l58 lab=level}
C {lab_pin.sym} 1060 570 0 1 {name=l59 lab=level_n}
C {lab_pin.sym} 1060 540 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 540 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l61 lab=level_n}
C {lab_pin.sym} 1440 540 0 0 {name=l62 lab=level}
C {lab_pin.sym} 1480 570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1480 540 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 540 0 0 {name=R1 W=0.35 L=150.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 510 0 1 {name=l65 lab=sense}
C {lab_pin.sym} 1880 570 0 1 {name=l66 lab=track}
C {lab_pin.sym} 1860 540 0 0 {name=l67 lab=vss}
T {150 kohm, with c1 the servo sees sh_out through 0.3 us, so the hold engages before the edge reaches it} 1920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 540 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 510 0 1 {name=l68 lab=track}
C {lab_pin.sym} 2280 540 0 0 {name=l69 lab=hold_n}
C {lab_pin.sym} 2320 570 0 1 {name=l70 lab=base}
C {lab_pin.sym} 2320 540 0 1 {name=l71 lab=vss}
T {opens while held, base keeps the held baseline} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 760 0 0 {name=C1 W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 730 0 1 {name=l72 lab=base}
C {lab_pin.sym} 200 790 0 1 {name=l73 lab=vss}
T {2 pf} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 760 0 0 {name=R10 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 730 0 1 {name=l74 lab=sense}
C {lab_pin.sym} 620 790 0 1 {name=l75 lab=slow}
C {lab_pin.sym} 600 760 0 0 {name=l76 lab=vss}
T {1 megohm, with c4 the comparator's baseline follows in 2 us, so a rising edge trips it before the reference moves} 660 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 760 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l77 lab=slow}
C {lab_pin.sym} 1020 760 0 0 {name=l78 lab=hold_n}
C {lab_pin.sym} 1060 790 0 1 {name=l79 lab=held}
C {lab_pin.sym} 1060 760 0 1 {name=l80 lab=vss}
T {opens while held} 1080 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 760 0 0 {name=C4 W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1460 730 0 1 {name=l81 lab=held}
C {lab_pin.sym} 1460 790 0 1 {name=l82 lab=vss}
T {2 pf} 1500 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 760 0 0 {name=R2 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 730 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1880 790 0 1 {name=l84 lab=ramp1}
C {lab_pin.sym} 1860 760 0 0 {name=l85 lab=vss}
T {extension from 1.6 megohm into c2, 6.4 us, the shaper's own devices, so it follows the shaper's corners; eight segments} 1920 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 760 0 0 {name=R3 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 730 0 1 {name=l86 lab=ramp1}
C {lab_pin.sym} 2300 790 0 1 {name=l87 lab=ramp2}
C {lab_pin.sym} 2280 760 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 980 0 0 {name=R4 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 950 0 1 {name=l89 lab=ramp2}
C {lab_pin.sym} 200 1010 0 1 {name=l90 lab=ramp3}
C {lab_pin.sym} 180 980 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 980 0 0 {name=R5 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 950 0 1 {name=l92 lab=ramp3}
C {lab_pin.sym} 620 1010 0 1 {name=l93 lab=ramp4}
C {lab_pin.sym} 600 980 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 980 0 0 {name=R6 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 950 0 1 {name=l95 lab=ramp4}
C {lab_pin.sym} 1040 1010 0 1 {name=l96 lab=ramp5}
C {lab_pin.sym} 1020 980 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 980 0 0 {name=R7 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 950 0 1 {name=l98 lab=ramp5}
C {lab_pin.sym} 1460 1010 0 1 {name=l99 lab=ramp6}
C {lab_pin.sym} 1440 980 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 980 0 0 {name=R8 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 950 0 1 {name=l101 lab=ramp6}
C {lab_pin.sym} 1880 1010 0 1 {name=l102 lab=ramp7}
C {lab_pin.sym} 1860 980 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 980 0 0 {name=R9 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 950 0 1 {name=l104 lab=ramp7}
C {lab_pin.sym} 2300 1010 0 1 {name=l105 lab=extension}
C {lab_pin.sym} 2280 980 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C2 W=44.57 L=44.57 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l107 lab=extension}
C {lab_pin.sym} 200 1230 0 1 {name=l108 lab=vss}
T {4 pf: the ramp reaches the inverter's threshold near 0.42 vdd 3.5 us after the tail falls under the level} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l109 lab=extension}
C {lab_pin.sym} 600 1200 0 0 {name=l110 lab=level}
C {lab_pin.sym} 640 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 640 1200 0 1 {name=l112 lab=vss}
T {restarts the extension while above the level} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M17 L=8 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l114 lab=extension}
C {lab_pin.sym} 1060 1230 0 1 {name=l115 lab=running_a}
C {lab_pin.sym} 1060 1200 0 1 {name=l116 lab=vdd}
T {long inverter, balanced near half the supply; its length limits the crowbar current of the slow ramp} 1080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1200 0 0 {name=M18 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l117 lab=running_a}
C {lab_pin.sym} 1440 1200 0 0 {name=l118 lab=extension}
C {lab_pin.sym} 1480 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1480 1200 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1200 0 0 {name=H19 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1860 1200 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 1900 1230 0 1 {name=l123 lab=running_b_s}
C {lab_pin.sym} 1900 1200 0 1 {name=l124 lab=vdd}
T {header, 0.25 ua} 1920 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l125 lab=running_b_s}
C {lab_pin.sym} 2280 1200 0 0 {name=l126 lab=running_a}
C {lab_pin.sym} 2320 1230 0 1 {name=l127 lab=running_b}
C {lab_pin.sym} 2320 1200 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1390 0 1 {name=l129 lab=running_b}
C {lab_pin.sym} 180 1420 0 0 {name=l130 lab=running_a}
C {lab_pin.sym} 220 1450 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 220 1420 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1420 0 0 {name=H21 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1390 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 600 1420 0 0 {name=l134 lab=ib}
C {lab_pin.sym} 640 1450 0 1 {name=l135 lab=running_s}
C {lab_pin.sym} 640 1420 0 1 {name=l136 lab=vdd}
T {header, 0.25 ua} 660 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1420 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 1 {name=l137 lab=running_s}
C {lab_pin.sym} 1020 1420 0 0 {name=l138 lab=running_b}
C {lab_pin.sym} 1060 1450 0 1 {name=l139 lab=running}
C {lab_pin.sym} 1060 1420 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1420 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 1 {name=l141 lab=running}
C {lab_pin.sym} 1440 1420 0 0 {name=l142 lab=running_b}
C {lab_pin.sym} 1480 1450 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1480 1420 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1420 0 0 {name=M23 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1860 1420 0 0 {name=l146 lab=ib}
C {lab_pin.sym} 1900 1450 0 1 {name=l147 lab=timeout}
C {lab_pin.sym} 1900 1420 0 1 {name=l148 lab=vdd}
T {near 70 na} 1920 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1420 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1390 0 1 {name=l149 lab=timeout}
C {lab_pin.sym} 2280 1420 0 0 {name=l150 lab=level_n}
C {lab_pin.sym} 2320 1450 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2320 1420 0 1 {name=l152 lab=vss}
T {cleared under the level, so it counts from each rising crossing} 2340 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1640 0 0 {name=C3 W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1610 0 1 {name=l153 lab=timeout}
C {lab_pin.sym} 200 1670 0 1 {name=l154 lab=vss}
T {2 pf, longest time above the level near 25 us} 240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1640 0 0 {name=H32 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1610 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 600 1640 0 0 {name=l156 lab=ib}
C {lab_pin.sym} 640 1670 0 1 {name=l157 lab=allowed_a_s}
C {lab_pin.sym} 640 1640 0 1 {name=l158 lab=vdd}
T {header, 0.25 ua: the slow ramp draws no crowbar current} 660 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1640 0 0 {name=M32 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1610 0 1 {name=l159 lab=allowed_a_s}
C {lab_pin.sym} 1020 1640 0 0 {name=l160 lab=timeout}
C {lab_pin.sym} 1060 1670 0 1 {name=l161 lab=allowed_a}
C {lab_pin.sym} 1060 1640 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1640 0 0 {name=M33 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1610 0 1 {name=l163 lab=allowed_a}
C {lab_pin.sym} 1440 1640 0 0 {name=l164 lab=timeout}
C {lab_pin.sym} 1480 1670 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1480 1640 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1640 0 0 {name=H34 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1610 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1860 1640 0 0 {name=l168 lab=ib}
C {lab_pin.sym} 1900 1670 0 1 {name=l169 lab=allowed_b_s}
C {lab_pin.sym} 1900 1640 0 1 {name=l170 lab=vdd}
T {header, 0.25 ua} 1920 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1640 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1610 0 1 {name=l171 lab=allowed_b_s}
C {lab_pin.sym} 2280 1640 0 0 {name=l172 lab=allowed_a}
C {lab_pin.sym} 2320 1670 0 1 {name=l173 lab=allowed_b}
C {lab_pin.sym} 2320 1640 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1860 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l175 lab=allowed_b}
C {lab_pin.sym} 180 1860 0 0 {name=l176 lab=allowed_a}
C {lab_pin.sym} 220 1890 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 220 1860 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1860 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1830 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 600 1860 0 0 {name=l180 lab=running}
C {lab_pin.sym} 640 1890 0 1 {name=l181 lab=release1}
C {lab_pin.sym} 640 1860 0 1 {name=l182 lab=vdd}
T {nor of running and level, so the hold starts without the timer's delay} 660 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1860 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l183 lab=release1}
C {lab_pin.sym} 1020 1860 0 0 {name=l184 lab=level}
C {lab_pin.sym} 1060 1890 0 1 {name=l185 lab=release}
C {lab_pin.sym} 1060 1860 0 1 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1860 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 1 {name=l187 lab=release}
C {lab_pin.sym} 1440 1860 0 0 {name=l188 lab=running}
C {lab_pin.sym} 1480 1890 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1480 1860 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1860 0 0 {name=M41 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1830 0 1 {name=l191 lab=release}
C {lab_pin.sym} 1860 1860 0 0 {name=l192 lab=level}
C {lab_pin.sym} 1900 1890 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1900 1860 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1860 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2280 1860 0 0 {name=l196 lab=release}
C {lab_pin.sym} 2320 1890 0 1 {name=l197 lab=hold1}
C {lab_pin.sym} 2320 1860 0 1 {name=l198 lab=vdd}
T {nor of release and the timeout} 2340 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l199 lab=hold1}
C {lab_pin.sym} 180 2080 0 0 {name=l200 lab=allowed_b}
C {lab_pin.sym} 220 2110 0 1 {name=l201 lab=hold}
C {lab_pin.sym} 220 2080 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 2080 0 0 {name=M55 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2050 0 1 {name=l203 lab=hold}
C {lab_pin.sym} 600 2080 0 0 {name=l204 lab=release}
C {lab_pin.sym} 640 2110 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 640 2080 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2080 0 0 {name=M56 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l207 lab=hold}
C {lab_pin.sym} 1020 2080 0 0 {name=l208 lab=allowed_b}
C {lab_pin.sym} 1060 2110 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1060 2080 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2080 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2050 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1440 2080 0 0 {name=l212 lab=hold}
C {lab_pin.sym} 1480 2110 0 1 {name=l213 lab=hold_n}
C {lab_pin.sym} 1480 2080 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2080 0 0 {name=M58 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2050 0 1 {name=l215 lab=hold_n}
C {lab_pin.sym} 1860 2080 0 0 {name=l216 lab=hold}
C {lab_pin.sym} 1900 2110 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1900 2080 0 1 {name=l218 lab=vss}
C {ipin.sym} -200 100 0 0 {name=p1 lab=sense}
C {ipin.sym} -200 140 0 0 {name=p2 lab=ib}
C {opin.sym} -200 180 0 0 {name=p3 lab=hold}
C {opin.sym} -200 220 0 0 {name=p4 lab=hold_n}
C {opin.sym} -200 260 0 0 {name=p5 lab=base}
C {opin.sym} -200 300 0 0 {name=p6 lab=held}
C {iopin.sym} -200 340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 380 0 0 {name=p8 lab=vss}
