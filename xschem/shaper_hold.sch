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
T {matched to m4} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 100 0 0 {name=M6 L=16 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=copy}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vss}
T {signal current, turned round, matched to m4} 2340 140 0 0 0.2 0.2 {}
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
T {matched to m7} 660 360 0 0 0.2 0.2 {}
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
T {footer diode, long for a steady copy} 1920 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2280 320 0 0 {name=l46 lab=out2}
C {lab_pin.sym} 2320 350 0 1 {name=l47 lab=level}
C {lab_pin.sym} 2320 320 0 1 {name=l48 lab=vdd}
T {minimum, fast rise of level} 2340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l49 lab=level}
C {lab_pin.sym} 180 540 0 0 {name=l50 lab=out2}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=level_f}
C {lab_pin.sym} 220 540 0 1 {name=l52 lab=vss}
T {minimum} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 540 0 0 {name=M67 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l53 lab=level_f}
C {lab_pin.sym} 600 540 0 0 {name=l54 lab=nfoot}
C {lab_pin.sym} 640 570 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 540 0 1 {name=l56 lab=vss}
T {footer, 2 ua: the slow comparator output draws no larger crowbar current, and the starved pull-down lets level rise early on the edge that starts the hold} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 540 0 0 {name=H10 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 540 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 1060 570 0 1 {name=l59 lab=level_n}
C {lab_pin.sym} 1060 540 0 1 {name=l60 lab=vdd}
T {header, 0.25 ua, well under the extension's ramp current at its trip point} 1080 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 540 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l61 lab=level_n}
C {lab_pin.sym} 1440 540 0 0 {name=l62 lab=level}
C {lab_pin.sym} 1480 570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1480 540 0 1 {name=l64 lab=vss}
T {copy of m16 against the header, so level_n clears the timer only where m16 is too weak to hold the extension: a comparator left near its balance runs one timer or the other, never neither} 1500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 540 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 510 0 1 {name=l65 lab=sense}
C {lab_pin.sym} 1860 540 0 0 {name=l66 lab=hold_n}
C {lab_pin.sym} 1900 570 0 1 {name=l67 lab=feed}
C {lab_pin.sym} 1900 540 0 1 {name=l68 lab=vss}
T {minimum switch, feeds the servo's low-pass from sh_out while tracking} 1920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 540 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 510 0 1 {name=l69 lab=sample}
C {lab_pin.sym} 2280 540 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 2320 570 0 1 {name=l71 lab=feed}
C {lab_pin.sym} 2320 540 0 1 {name=l72 lab=vss}
T {and from the servo's sample while held, so the part of the leading edge that the low-pass stored is discharged before the servo tracks again} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 760 0 0 {name=RL1 W=0.35 L=125.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 730 0 1 {name=l73 lab=feed}
C {lab_pin.sym} 200 790 0 1 {name=l74 lab=lowpass1}
C {lab_pin.sym} 180 760 0 0 {name=l75 lab=vss}
T {1 megohm in eight segments, with c1 and its own capacitance the servo sees sh_out through about 0.3 us} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 760 0 0 {name=RL2 W=0.35 L=125.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 730 0 1 {name=l76 lab=lowpass1}
C {lab_pin.sym} 620 790 0 1 {name=l77 lab=lowpass2}
C {lab_pin.sym} 600 760 0 0 {name=l78 lab=vss}
T {segment of rl1} 660 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 760 0 0 {name=RL3 W=0.35 L=125.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 730 0 1 {name=l79 lab=lowpass2}
C {lab_pin.sym} 1040 790 0 1 {name=l80 lab=lowpass3}
C {lab_pin.sym} 1020 760 0 0 {name=l81 lab=vss}
T {segment of rl1} 1080 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 760 0 0 {name=RL4 W=0.35 L=125.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 730 0 1 {name=l82 lab=lowpass3}
C {lab_pin.sym} 1460 790 0 1 {name=l83 lab=lowpass4}
C {lab_pin.sym} 1440 760 0 0 {name=l84 lab=vss}
T {segment of rl1} 1500 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 760 0 0 {name=RL5 W=0.35 L=125.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 730 0 1 {name=l85 lab=lowpass4}
C {lab_pin.sym} 1880 790 0 1 {name=l86 lab=lowpass5}
C {lab_pin.sym} 1860 760 0 0 {name=l87 lab=vss}
T {segment of rl1} 1920 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 760 0 0 {name=RL6 W=0.35 L=125.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 730 0 1 {name=l88 lab=lowpass5}
C {lab_pin.sym} 2300 790 0 1 {name=l89 lab=lowpass6}
C {lab_pin.sym} 2280 760 0 0 {name=l90 lab=vss}
T {segment of rl1} 2340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 980 0 0 {name=RL7 W=0.35 L=125.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 950 0 1 {name=l91 lab=lowpass6}
C {lab_pin.sym} 200 1010 0 1 {name=l92 lab=lowpass7}
C {lab_pin.sym} 180 980 0 0 {name=l93 lab=vss}
T {segment of rl1} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 980 0 0 {name=RL8 W=0.35 L=125.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 950 0 1 {name=l94 lab=lowpass7}
C {lab_pin.sym} 620 1010 0 1 {name=l95 lab=base}
C {lab_pin.sym} 600 980 0 0 {name=l96 lab=vss}
T {segment of rl1} 660 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 980 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 950 0 1 {name=l97 lab=base}
C {lab_pin.sym} 1040 1010 0 1 {name=l98 lab=vss}
T {0.2 pf, small against c4} 1080 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 980 0 0 {name=R10 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 950 0 1 {name=l99 lab=sense}
C {lab_pin.sym} 1460 1010 0 1 {name=l100 lab=slow}
C {lab_pin.sym} 1440 980 0 0 {name=l101 lab=vss}
T {1 megohm, with c4 the comparator's baseline follows in 8 us, so a rising edge trips it before the reference moves} 1500 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 980 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 950 0 1 {name=l102 lab=slow}
C {lab_pin.sym} 1860 980 0 0 {name=l103 lab=hold_n}
C {lab_pin.sym} 1900 1010 0 1 {name=l104 lab=held}
C {lab_pin.sym} 1900 980 0 1 {name=l105 lab=vss}
T {minimum switch, opens while held} 1920 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 980 0 0 {name=C4 W=63.2 L=63.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 950 0 1 {name=l106 lab=held}
C {lab_pin.sym} 2300 1010 0 1 {name=l107 lab=vss}
T {8 pf, forty times c1, so discharging base into it moves the held baseline by a fortieth of base's step} 2340 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R2 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 200 1230 0 1 {name=l109 lab=ramp1}
C {lab_pin.sym} 180 1200 0 0 {name=l110 lab=vss}
T {extension from 1.6 megohm into c2, 6.4 us, the shaper's own devices, so it follows the shaper's corners; eight segments} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1200 0 0 {name=R3 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1170 0 1 {name=l111 lab=ramp1}
C {lab_pin.sym} 620 1230 0 1 {name=l112 lab=ramp2}
C {lab_pin.sym} 600 1200 0 0 {name=l113 lab=vss}
T {segment of r2} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=R4 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l114 lab=ramp2}
C {lab_pin.sym} 1040 1230 0 1 {name=l115 lab=ramp3}
C {lab_pin.sym} 1020 1200 0 0 {name=l116 lab=vss}
T {segment of r2} 1080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1200 0 0 {name=R5 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1170 0 1 {name=l117 lab=ramp3}
C {lab_pin.sym} 1460 1230 0 1 {name=l118 lab=ramp4}
C {lab_pin.sym} 1440 1200 0 0 {name=l119 lab=vss}
T {segment of r2} 1500 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1200 0 0 {name=R6 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 1170 0 1 {name=l120 lab=ramp4}
C {lab_pin.sym} 1880 1230 0 1 {name=l121 lab=ramp5}
C {lab_pin.sym} 1860 1200 0 0 {name=l122 lab=vss}
T {segment of r2} 1920 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1200 0 0 {name=R7 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1170 0 1 {name=l123 lab=ramp5}
C {lab_pin.sym} 2300 1230 0 1 {name=l124 lab=ramp6}
C {lab_pin.sym} 2280 1200 0 0 {name=l125 lab=vss}
T {segment of r2} 2340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1420 0 0 {name=R8 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1390 0 1 {name=l126 lab=ramp6}
C {lab_pin.sym} 200 1450 0 1 {name=l127 lab=ramp7}
C {lab_pin.sym} 180 1420 0 0 {name=l128 lab=vss}
T {segment of r2} 240 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1420 0 0 {name=R9 W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1390 0 1 {name=l129 lab=ramp7}
C {lab_pin.sym} 620 1450 0 1 {name=l130 lab=extension}
C {lab_pin.sym} 600 1420 0 0 {name=l131 lab=vss}
T {segment of r2} 660 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1420 0 0 {name=C2 W=44.57 L=44.57 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 1390 0 1 {name=l132 lab=extension}
C {lab_pin.sym} 1040 1450 0 1 {name=l133 lab=vss}
T {4 pf: the ramp reaches the inverter's threshold near 0.42 vdd 3.5 us after the tail falls under the level} 1080 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1420 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 1 {name=l134 lab=extension}
C {lab_pin.sym} 1440 1420 0 0 {name=l135 lab=level}
C {lab_pin.sym} 1480 1450 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1480 1420 0 1 {name=l137 lab=vss}
T {restarts the extension while above the level; 0.5 um, so it leaks little into the ramp} 1500 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1420 0 0 {name=M17 L=8 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1860 1420 0 0 {name=l139 lab=extension}
C {lab_pin.sym} 1900 1450 0 1 {name=l140 lab=running_a}
C {lab_pin.sym} 1900 1420 0 1 {name=l141 lab=vdd}
T {long inverter, trips near 0.42 vdd; its length limits the crowbar current of the slow ramp} 1920 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1420 0 0 {name=M18 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1390 0 1 {name=l142 lab=running_a}
C {lab_pin.sym} 2280 1420 0 0 {name=l143 lab=extension}
C {lab_pin.sym} 2320 1450 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2320 1420 0 1 {name=l145 lab=vss}
T {long, as m17} 2340 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=H19 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1610 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 180 1640 0 0 {name=l147 lab=ib}
C {lab_pin.sym} 220 1670 0 1 {name=l148 lab=running_b_s}
C {lab_pin.sym} 220 1640 0 1 {name=l149 lab=vdd}
T {header, 0.25 ua} 240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1640 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1610 0 1 {name=l150 lab=running_b_s}
C {lab_pin.sym} 600 1640 0 0 {name=l151 lab=running_a}
C {lab_pin.sym} 640 1670 0 1 {name=l152 lab=running_b}
C {lab_pin.sym} 640 1640 0 1 {name=l153 lab=vdd}
T {minimum} 660 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1640 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1610 0 1 {name=l154 lab=running_b}
C {lab_pin.sym} 1020 1640 0 0 {name=l155 lab=running_a}
C {lab_pin.sym} 1060 1670 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1060 1640 0 1 {name=l157 lab=vss}
T {minimum} 1080 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1640 0 0 {name=H21 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1610 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1440 1640 0 0 {name=l159 lab=ib}
C {lab_pin.sym} 1480 1670 0 1 {name=l160 lab=running_s}
C {lab_pin.sym} 1480 1640 0 1 {name=l161 lab=vdd}
T {header, 0.25 ua} 1500 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1640 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1610 0 1 {name=l162 lab=running_s}
C {lab_pin.sym} 1860 1640 0 0 {name=l163 lab=running_b}
C {lab_pin.sym} 1900 1670 0 1 {name=l164 lab=running}
C {lab_pin.sym} 1900 1640 0 1 {name=l165 lab=vdd}
T {minimum} 1920 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1640 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1610 0 1 {name=l166 lab=running}
C {lab_pin.sym} 2280 1640 0 0 {name=l167 lab=running_b}
C {lab_pin.sym} 2320 1670 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 2320 1640 0 1 {name=l169 lab=vss}
T {minimum} 2340 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1860 0 0 {name=M23 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 180 1860 0 0 {name=l171 lab=ib}
C {lab_pin.sym} 220 1890 0 1 {name=l172 lab=timeout}
C {lab_pin.sym} 220 1860 0 1 {name=l173 lab=vdd}
T {near 70 na} 240 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1860 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1830 0 1 {name=l174 lab=timeout}
C {lab_pin.sym} 600 1860 0 0 {name=l175 lab=level_n}
C {lab_pin.sym} 640 1890 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 640 1860 0 1 {name=l177 lab=vss}
T {cleared under the level, so it counts from each rising crossing} 660 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1860 0 0 {name=C3 W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 1830 0 1 {name=l178 lab=timeout}
C {lab_pin.sym} 1040 1890 0 1 {name=l179 lab=vss}
T {2 pf, longest time above the level near 25 us} 1080 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1860 0 0 {name=H32 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 1440 1860 0 0 {name=l181 lab=ib}
C {lab_pin.sym} 1480 1890 0 1 {name=l182 lab=allowed_a_s}
C {lab_pin.sym} 1480 1860 0 1 {name=l183 lab=vdd}
T {header, 0.25 ua: the slow ramp draws no crowbar current} 1500 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1860 0 0 {name=M32 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1830 0 1 {name=l184 lab=allowed_a_s}
C {lab_pin.sym} 1860 1860 0 0 {name=l185 lab=timeout}
C {lab_pin.sym} 1900 1890 0 1 {name=l186 lab=allowed_a}
C {lab_pin.sym} 1900 1860 0 1 {name=l187 lab=vdd}
T {long, for the slow ramp} 1920 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1860 0 0 {name=M33 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 1 {name=l188 lab=allowed_a}
C {lab_pin.sym} 2280 1860 0 0 {name=l189 lab=timeout}
C {lab_pin.sym} 2320 1890 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 2320 1860 0 1 {name=l191 lab=vss}
T {long, for the slow ramp} 2340 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=H34 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 180 2080 0 0 {name=l193 lab=ib}
C {lab_pin.sym} 220 2110 0 1 {name=l194 lab=allowed_b_s}
C {lab_pin.sym} 220 2080 0 1 {name=l195 lab=vdd}
T {header, 0.25 ua} 240 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2080 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2050 0 1 {name=l196 lab=allowed_b_s}
C {lab_pin.sym} 600 2080 0 0 {name=l197 lab=allowed_a}
C {lab_pin.sym} 640 2110 0 1 {name=l198 lab=allowed_b}
C {lab_pin.sym} 640 2080 0 1 {name=l199 lab=vdd}
T {minimum} 660 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2080 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l200 lab=allowed_b}
C {lab_pin.sym} 1020 2080 0 0 {name=l201 lab=allowed_a}
C {lab_pin.sym} 1060 2110 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1060 2080 0 1 {name=l203 lab=vss}
T {minimum} 1080 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2080 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2050 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1440 2080 0 0 {name=l205 lab=running}
C {lab_pin.sym} 1480 2110 0 1 {name=l206 lab=release1}
C {lab_pin.sym} 1480 2080 0 1 {name=l207 lab=vdd}
T {nor of running and level, so the hold starts without the timer's delay} 1500 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2080 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2050 0 1 {name=l208 lab=release1}
C {lab_pin.sym} 1860 2080 0 0 {name=l209 lab=level}
C {lab_pin.sym} 1900 2110 0 1 {name=l210 lab=release}
C {lab_pin.sym} 1900 2080 0 1 {name=l211 lab=vdd}
T {series pull-up, twice the width} 1920 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2080 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2050 0 1 {name=l212 lab=release}
C {lab_pin.sym} 2280 2080 0 0 {name=l213 lab=running}
C {lab_pin.sym} 2320 2110 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2320 2080 0 1 {name=l215 lab=vss}
T {minimum} 2340 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=M41 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2270 0 1 {name=l216 lab=release}
C {lab_pin.sym} 180 2300 0 0 {name=l217 lab=level}
C {lab_pin.sym} 220 2330 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 220 2300 0 1 {name=l219 lab=vss}
T {minimum} 240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2300 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2270 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 600 2300 0 0 {name=l221 lab=allowed_b}
C {lab_pin.sym} 640 2330 0 1 {name=l222 lab=hold1}
C {lab_pin.sym} 640 2300 0 1 {name=l223 lab=vdd}
T {nor of release and the timeout; the timeout's input on top, since it is on at rest and ties hold1 to vdd} 660 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2300 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2270 0 1 {name=l224 lab=hold1}
C {lab_pin.sym} 1020 2300 0 0 {name=l225 lab=release}
C {lab_pin.sym} 1060 2330 0 1 {name=l226 lab=hold}
C {lab_pin.sym} 1060 2300 0 1 {name=l227 lab=vdd}
T {series pull-up, twice the width} 1080 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2300 0 0 {name=M55 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2270 0 1 {name=l228 lab=hold}
C {lab_pin.sym} 1440 2300 0 0 {name=l229 lab=release}
C {lab_pin.sym} 1480 2330 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1480 2300 0 1 {name=l231 lab=vss}
T {minimum} 1500 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2300 0 0 {name=M56 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2270 0 1 {name=l232 lab=hold}
C {lab_pin.sym} 1860 2300 0 0 {name=l233 lab=allowed_b}
C {lab_pin.sym} 1900 2330 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1900 2300 0 1 {name=l235 lab=vss}
T {minimum} 1920 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2300 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2270 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 2280 2300 0 0 {name=l237 lab=hold}
C {lab_pin.sym} 2320 2330 0 1 {name=l238 lab=hold_n}
C {lab_pin.sym} 2320 2300 0 1 {name=l239 lab=vdd}
T {drives the switches' other phase} 2340 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2520 0 0 {name=M58 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2490 0 1 {name=l240 lab=hold_n}
C {lab_pin.sym} 180 2520 0 0 {name=l241 lab=hold}
C {lab_pin.sym} 220 2550 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 220 2520 0 1 {name=l243 lab=vss}
T {minimum} 240 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2740 0 0 {name=RS1 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2710 0 1 {name=l244 lab=sense}
C {lab_pin.sym} 200 2770 0 1 {name=l245 lab=ladder}
C {lab_pin.sym} 180 2740 0 0 {name=l246 lab=vss}
T {1 megohm into cx, the first of two poles before the sample, so a leading edge reaches it only after the hold has engaged} 240 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 2740 0 0 {name=CX W=22.36 L=22.36 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 2710 0 1 {name=l247 lab=ladder}
C {lab_pin.sym} 620 2770 0 1 {name=l248 lab=vss}
T {1 pf} 660 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2740 0 0 {name=RS W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2710 0 1 {name=l249 lab=ladder}
C {lab_pin.sym} 1040 2770 0 1 {name=l250 lab=sampling}
C {lab_pin.sym} 1020 2740 0 0 {name=l251 lab=vss}
T {200 kilohm, with c5 the sample follows in 8 us like the held baseline} 1080 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2740 0 0 {name=MS L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2710 0 1 {name=l252 lab=sampling}
C {lab_pin.sym} 1440 2740 0 0 {name=l253 lab=hold_n}
C {lab_pin.sym} 1480 2770 0 1 {name=l254 lab=sample}
C {lab_pin.sym} 1480 2740 0 1 {name=l255 lab=vss}
T {minimum switch, opens while held} 1500 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 2740 0 0 {name=C5 W=141.4 L=141.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1880 2710 0 1 {name=l256 lab=sample}
C {lab_pin.sym} 1880 2770 0 1 {name=l257 lab=vss}
T {40 pf, the servo's input while held: the comparator never touches it, and base discharged into it moves it by a two hundredth of base's step} 1920 2780 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=sense}
C {ipin.sym} -200 140 0 0 {name=p2 lab=ib}
C {opin.sym} -200 180 0 0 {name=p3 lab=hold}
C {opin.sym} -200 220 0 0 {name=p4 lab=hold_n}
C {opin.sym} -200 260 0 0 {name=p5 lab=base}
C {opin.sym} -200 300 0 0 {name=p6 lab=held}
C {iopin.sym} -200 340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 380 0 0 {name=p8 lab=vss}
