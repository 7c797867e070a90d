v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=M1 L=8 W=28 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {1 ua diode} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=M2 L=20 W=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdd}
T {0.1 ua} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=M3 L=8 W=70 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vss}
T {wide diode, so the long tails copy a few na} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M4 L=20 W=35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=tail1}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vss}
T {tail, three in series for 7 na: with c1 the crossover sits near a tenth of the servo's} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M17 L=20 W=35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=tail2}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=tail1}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vss}
T {as m4} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M18 L=20 W=35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=tail2}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vss}
T {as m4} 2340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 320 0 0 {name=M5 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=left}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=rest}
C {lab_pin.sym} 220 350 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 220 320 0 1 {name=l28 lab=vss}
T {the servo's value with no current in rf} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 320 0 0 {name=M6 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=right}
C {lab_pin.sym} 600 320 0 0 {name=l30 lab=servo}
C {lab_pin.sym} 640 350 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 640 320 0 1 {name=l32 lab=vss}
T {the servo integrator, held with this loop, so the pair never slews} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 320 0 0 {name=M7 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=left}
C {lab_pin.sym} 1060 350 0 1 {name=l35 lab=left}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vdd}
T {long mirror for matching at 3.5 na} 1080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 320 0 0 {name=M8 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1440 320 0 0 {name=l38 lab=right}
C {lab_pin.sym} 1480 350 0 1 {name=l39 lab=right}
C {lab_pin.sym} 1480 320 0 1 {name=l40 lab=vdd}
T {as m7} 1500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 320 0 0 {name=M9 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1860 320 0 0 {name=l42 lab=left}
C {lab_pin.sym} 1900 350 0 1 {name=l43 lab=drive}
C {lab_pin.sym} 1900 320 0 1 {name=l44 lab=vdd}
T {sources when the servo sits below its rest value} 1920 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 320 0 0 {name=M10 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2280 320 0 0 {name=l46 lab=right}
C {lab_pin.sym} 2320 350 0 1 {name=l47 lab=mirror}
C {lab_pin.sym} 2320 320 0 1 {name=l48 lab=vdd}
T {as m7} 2340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M11 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 180 540 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l52 lab=vss}
T {long mirror for matching} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 540 0 0 {name=M12 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l53 lab=drive}
C {lab_pin.sym} 600 540 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 640 570 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 540 0 1 {name=l56 lab=vss}
T {sinks when the servo sits above its rest value} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=drive}
C {lab_pin.sym} 1020 540 0 0 {name=l58 lab=hold_n}
C {lab_pin.sym} 1060 570 0 1 {name=l59 lab=gate}
C {lab_pin.sym} 1060 540 0 1 {name=l60 lab=vss}
T {to the integrator while tracking} 1080 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 540 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l61 lab=gate}
C {lab_pin.sym} 1440 540 0 0 {name=l62 lab=hold}
C {lab_pin.sym} 1480 570 0 1 {name=l63 lab=drive}
C {lab_pin.sym} 1480 540 0 1 {name=l64 lab=vdd}
T {minimum, its charge opposes m22's} 1500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 540 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 510 0 1 {name=l65 lab=drive}
C {lab_pin.sym} 1860 540 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 1900 570 0 1 {name=l67 lab=dummy}
C {lab_pin.sym} 1900 540 0 1 {name=l68 lab=vss}
T {to the dummy node while held} 1920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 540 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 510 0 1 {name=l69 lab=dummy}
C {lab_pin.sym} 2280 540 0 0 {name=l70 lab=hold_n}
C {lab_pin.sym} 2320 570 0 1 {name=l71 lab=drive}
C {lab_pin.sym} 2320 540 0 1 {name=l72 lab=vdd}
T {minimum, as m23} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 760 0 0 {name=M26 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 180 760 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 220 790 0 1 {name=l75 lab=follower}
C {lab_pin.sym} 220 760 0 1 {name=l76 lab=vdd}
T {follower tail, ib / 28} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 760 0 0 {name=M27 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l77 lab=follower}
C {lab_pin.sym} 600 760 0 0 {name=l78 lab=gate}
C {lab_pin.sym} 640 790 0 1 {name=l79 lab=copy}
C {lab_pin.sym} 640 760 0 1 {name=l80 lab=vdd}
T {follower keeps dummy at the integrator voltage} 660 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 760 0 0 {name=M28 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l81 lab=follower}
C {lab_pin.sym} 1020 760 0 0 {name=l82 lab=dummy}
C {lab_pin.sym} 1060 790 0 1 {name=l83 lab=dummy}
C {lab_pin.sym} 1060 760 0 1 {name=l84 lab=vdd}
T {matched to m27} 1080 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 760 0 0 {name=M29 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 730 0 1 {name=l85 lab=copy}
C {lab_pin.sym} 1440 760 0 0 {name=l86 lab=copy}
C {lab_pin.sym} 1480 790 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1480 760 0 1 {name=l88 lab=vss}
T {follower load} 1500 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 760 0 0 {name=M30 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 730 0 1 {name=l89 lab=dummy}
C {lab_pin.sym} 1860 760 0 0 {name=l90 lab=copy}
C {lab_pin.sym} 1900 790 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1900 760 0 1 {name=l92 lab=vss}
T {matched to m29} 1920 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 760 0 0 {name=C1 W=99.85 L=99.85 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 730 0 1 {name=l93 lab=gate}
C {lab_pin.sym} 2300 790 0 1 {name=l94 lab=vss}
T {integrator, 100 pf: the switches' channel charge at each hold moves it a fifth as far as on 20 pf, and with the 7 na tail a fifth of the servo's departure takes it out} 2340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M13 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l95 lab=in}
C {lab_pin.sym} 180 980 0 0 {name=l96 lab=gate}
C {lab_pin.sym} 220 1010 0 1 {name=l97 lab=degen}
C {lab_pin.sym} 220 980 0 1 {name=l98 lab=vss}
T {leakage sink} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 980 0 0 {name=R1 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 950 0 1 {name=l99 lab=degen}
C {lab_pin.sym} 620 1010 0 1 {name=l100 lab=degen1}
C {lab_pin.sym} 600 980 0 0 {name=l101 lab=vss}
T {degeneration 4 megohm in eight segments, flattens gm over leakage and keeps the sink near shot noise} 660 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 980 0 0 {name=R2 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 950 0 1 {name=l102 lab=degen1}
C {lab_pin.sym} 1040 1010 0 1 {name=l103 lab=degen2}
C {lab_pin.sym} 1020 980 0 0 {name=l104 lab=vss}
T {segment of r1} 1080 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 980 0 0 {name=R3 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 950 0 1 {name=l105 lab=degen2}
C {lab_pin.sym} 1460 1010 0 1 {name=l106 lab=degen3}
C {lab_pin.sym} 1440 980 0 0 {name=l107 lab=vss}
T {segment of r1} 1500 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 980 0 0 {name=R4 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 950 0 1 {name=l108 lab=degen3}
C {lab_pin.sym} 1880 1010 0 1 {name=l109 lab=degen4}
C {lab_pin.sym} 1860 980 0 0 {name=l110 lab=vss}
T {segment of r1} 1920 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 980 0 0 {name=R5 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 950 0 1 {name=l111 lab=degen4}
C {lab_pin.sym} 2300 1010 0 1 {name=l112 lab=degen5}
C {lab_pin.sym} 2280 980 0 0 {name=l113 lab=vss}
T {segment of r1} 2340 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R6 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l114 lab=degen5}
C {lab_pin.sym} 200 1230 0 1 {name=l115 lab=degen6}
C {lab_pin.sym} 180 1200 0 0 {name=l116 lab=vss}
T {segment of r1} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1200 0 0 {name=R7 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1170 0 1 {name=l117 lab=degen6}
C {lab_pin.sym} 620 1230 0 1 {name=l118 lab=degen7}
C {lab_pin.sym} 600 1200 0 0 {name=l119 lab=vss}
T {segment of r1} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=R8 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l120 lab=degen7}
C {lab_pin.sym} 1040 1230 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l122 lab=vss}
T {segment of r1} 1080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1200 0 0 {name=M14 L=17.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l123 lab=standing}
C {lab_pin.sym} 1440 1200 0 0 {name=l124 lab=nbias}
C {lab_pin.sym} 1480 1230 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1480 1200 0 1 {name=l126 lab=vss}
T {standing current, 4 na} 1500 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1200 0 0 {name=M15 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1860 1200 0 0 {name=l128 lab=standing}
C {lab_pin.sym} 1900 1230 0 1 {name=l129 lab=standing}
C {lab_pin.sym} 1900 1200 0 1 {name=l130 lab=vdd}
T {long mirror, low noise on in} 1920 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1200 0 0 {name=M16 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2280 1200 0 0 {name=l132 lab=standing}
C {lab_pin.sym} 2320 1230 0 1 {name=l133 lab=in}
C {lab_pin.sym} 2320 1200 0 1 {name=l134 lab=vdd}
T {keeps the sink on at zero leakage} 2340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1420 0 0 {name=M40 L=8 W=14 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1390 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 180 1420 0 0 {name=l136 lab=ib}
C {lab_pin.sym} 220 1450 0 1 {name=l137 lab=bufbias}
C {lab_pin.sym} 220 1420 0 1 {name=l138 lab=vdd}
T {0.5 ua} 240 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1420 0 0 {name=M41 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1390 0 1 {name=l139 lab=bufbias}
C {lab_pin.sym} 600 1420 0 0 {name=l140 lab=bufbias}
C {lab_pin.sym} 640 1450 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 640 1420 0 1 {name=l142 lab=vss}
T {diode for m42} 660 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1420 0 0 {name=M42 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 1 {name=l143 lab=buftail}
C {lab_pin.sym} 1020 1420 0 0 {name=l144 lab=bufbias}
C {lab_pin.sym} 1060 1450 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1060 1420 0 1 {name=l146 lab=vss}
T {2 ua, the follower that sources the divider's 86 na} 1080 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 1420 0 0 {name=M43 L=4 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 1 {name=l147 lab=bufleft}
C {lab_pin.sym} 1440 1420 0 0 {name=l148 lab=reference}
C {lab_pin.sym} 1480 1450 0 1 {name=l149 lab=buftail}
C {lab_pin.sym} 1480 1420 0 1 {name=l150 lab=vss}
T {8/4 um, the csa input reaches it by a gate only, so no dc current leaves in} 1500 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1420 0 0 {name=M44 L=4 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 1 {name=l151 lab=copied}
C {lab_pin.sym} 1860 1420 0 0 {name=l152 lab=copied}
C {lab_pin.sym} 1900 1450 0 1 {name=l153 lab=buftail}
C {lab_pin.sym} 1900 1420 0 1 {name=l154 lab=vss}
T {matched to m43, the follower's output} 1920 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1420 0 0 {name=M45 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1390 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2280 1420 0 0 {name=l156 lab=bufleft}
C {lab_pin.sym} 2320 1450 0 1 {name=l157 lab=bufleft}
C {lab_pin.sym} 2320 1420 0 1 {name=l158 lab=vdd}
T {mirror load, long for matching} 2340 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=M46 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1610 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 180 1640 0 0 {name=l160 lab=bufleft}
C {lab_pin.sym} 220 1670 0 1 {name=l161 lab=copied}
C {lab_pin.sym} 220 1640 0 1 {name=l162 lab=vdd}
T {matched to m45} 240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1640 0 0 {name=M50 L=8 W=10.6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1610 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 600 1640 0 0 {name=l164 lab=ib}
C {lab_pin.sym} 640 1670 0 1 {name=l165 lab=reftail}
C {lab_pin.sym} 640 1640 0 1 {name=l166 lab=vdd}
T {0.38 ua: this follower's gm is (1 - alpha) / alpha of the other's, so their errors from the divider's current cancel at rest} 660 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1640 0 0 {name=M51 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1610 0 1 {name=l167 lab=reftail}
C {lab_pin.sym} 1020 1640 0 0 {name=l168 lab=vref}
C {lab_pin.sym} 1060 1670 0 1 {name=l169 lab=refleft}
C {lab_pin.sym} 1060 1640 0 1 {name=l170 lab=vdd}
T {vref_sh sees a gate only} 1080 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1640 0 0 {name=M52 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1610 0 1 {name=l171 lab=reftail}
C {lab_pin.sym} 1440 1640 0 0 {name=l172 lab=lowered}
C {lab_pin.sym} 1480 1670 0 1 {name=l173 lab=lowered}
C {lab_pin.sym} 1480 1640 0 1 {name=l174 lab=vdd}
T {matched to m51, the follower's output} 1500 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1640 0 0 {name=M53 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1610 0 1 {name=l175 lab=refleft}
C {lab_pin.sym} 1860 1640 0 0 {name=l176 lab=refleft}
C {lab_pin.sym} 1900 1670 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1900 1640 0 1 {name=l178 lab=vss}
T {mirror load, long for matching} 1920 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1640 0 0 {name=M54 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1610 0 1 {name=l179 lab=lowered}
C {lab_pin.sym} 2280 1640 0 0 {name=l180 lab=refleft}
C {lab_pin.sym} 2320 1670 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 2320 1640 0 1 {name=l182 lab=vss}
T {matched to m53} 2340 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1860 0 0 {name=RA1 W=0.35 L=143.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1830 0 1 {name=l183 lab=copied}
C {lab_pin.sym} 200 1890 0 1 {name=l184 lab=upper1}
C {lab_pin.sym} 180 1860 0 0 {name=l185 lab=vss}
T {1.147 megohm, the network's dc input resistance rpz + r2} 240 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1860 0 0 {name=RA2 W=0.35 L=143.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1830 0 1 {name=l186 lab=upper1}
C {lab_pin.sym} 620 1890 0 1 {name=l187 lab=upper2}
C {lab_pin.sym} 600 1860 0 0 {name=l188 lab=vss}
T {segment of ra1} 660 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1860 0 0 {name=RA3 W=0.35 L=143.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1830 0 1 {name=l189 lab=upper2}
C {lab_pin.sym} 1040 1890 0 1 {name=l190 lab=upper3}
C {lab_pin.sym} 1020 1860 0 0 {name=l191 lab=vss}
T {segment of ra1} 1080 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1860 0 0 {name=RA4 W=0.35 L=143.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1830 0 1 {name=l192 lab=upper3}
C {lab_pin.sym} 1460 1890 0 1 {name=l193 lab=upper4}
C {lab_pin.sym} 1440 1860 0 0 {name=l194 lab=vss}
T {segment of ra1} 1500 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1860 0 0 {name=RA5 W=0.35 L=143.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 1830 0 1 {name=l195 lab=upper4}
C {lab_pin.sym} 1880 1890 0 1 {name=l196 lab=upper5}
C {lab_pin.sym} 1860 1860 0 0 {name=l197 lab=vss}
T {segment of ra1} 1920 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1860 0 0 {name=RA6 W=0.35 L=143.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1830 0 1 {name=l198 lab=upper5}
C {lab_pin.sym} 2300 1890 0 1 {name=l199 lab=upper6}
C {lab_pin.sym} 2280 1860 0 0 {name=l200 lab=vss}
T {segment of ra1} 2340 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2080 0 0 {name=RA7 W=0.35 L=143.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2050 0 1 {name=l201 lab=upper6}
C {lab_pin.sym} 200 2110 0 1 {name=l202 lab=upper7}
C {lab_pin.sym} 180 2080 0 0 {name=l203 lab=vss}
T {segment of ra1} 240 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2080 0 0 {name=RA8 W=0.35 L=143.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 2050 0 1 {name=l204 lab=upper7}
C {lab_pin.sym} 620 2110 0 1 {name=l205 lab=rest}
C {lab_pin.sym} 600 2080 0 0 {name=l206 lab=vss}
T {segment of ra1} 660 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2080 0 0 {name=RB1 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2050 0 1 {name=l207 lab=rest}
C {lab_pin.sym} 1040 2110 0 1 {name=l208 lab=lower1}
C {lab_pin.sym} 1020 2080 0 0 {name=l209 lab=vss}
T {6 megohm, the network's feedback resistance, so rest = alpha.reference + (1 - alpha).vref} 1080 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 2080 0 0 {name=RB2 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 2050 0 1 {name=l210 lab=lower1}
C {lab_pin.sym} 1460 2110 0 1 {name=l211 lab=lower2}
C {lab_pin.sym} 1440 2080 0 0 {name=l212 lab=vss}
T {segment of rb1} 1500 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2080 0 0 {name=RB3 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 2050 0 1 {name=l213 lab=lower2}
C {lab_pin.sym} 1880 2110 0 1 {name=l214 lab=lower3}
C {lab_pin.sym} 1860 2080 0 0 {name=l215 lab=vss}
T {segment of rb1} 1920 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 2080 0 0 {name=RB4 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 2050 0 1 {name=l216 lab=lower3}
C {lab_pin.sym} 2300 2110 0 1 {name=l217 lab=lower4}
C {lab_pin.sym} 2280 2080 0 0 {name=l218 lab=vss}
T {segment of rb1} 2340 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2300 0 0 {name=RB5 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2270 0 1 {name=l219 lab=lower4}
C {lab_pin.sym} 200 2330 0 1 {name=l220 lab=lower5}
C {lab_pin.sym} 180 2300 0 0 {name=l221 lab=vss}
T {segment of rb1} 240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2300 0 0 {name=RB6 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 2270 0 1 {name=l222 lab=lower5}
C {lab_pin.sym} 620 2330 0 1 {name=l223 lab=lower6}
C {lab_pin.sym} 600 2300 0 0 {name=l224 lab=vss}
T {segment of rb1} 660 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2300 0 0 {name=RB7 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2270 0 1 {name=l225 lab=lower6}
C {lab_pin.sym} 1040 2330 0 1 {name=l226 lab=lower7}
C {lab_pin.sym} 1020 2300 0 0 {name=l227 lab=vss}
T {segment of rb1} 1080 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 2300 0 0 {name=RB8 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 2270 0 1 {name=l228 lab=lower7}
C {lab_pin.sym} 1460 2330 0 1 {name=l229 lab=lowered}
C {lab_pin.sym} 1440 2300 0 0 {name=l230 lab=vss}
T {segment of rb1} 1500 2340 0 0 0.2 0.2 {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=in}
C {ipin.sym} -200 140 0 0 {name=p2 lab=reference}
C {ipin.sym} -200 180 0 0 {name=p3 lab=servo}
C {ipin.sym} -200 220 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {ipin.sym} -200 340 0 0 {name=p7 lab=ib}
C {ipin.sym} -200 380 0 0 {name=p8 lab=hold}
C {ipin.sym} -200 420 0 0 {name=p9 lab=hold_n}
