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
T {ib diode} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=M2 L=20 W=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdd}
T {ib / 10, long against vds} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=M3 L=8 W=70 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vss}
T {every nano-amp device 7 um wide, so corners move them alike} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M4 L=20 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vss}
T {tail, six in series for 0.7 na} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M17 L=20 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l17 lab=tail1}
C {lab_pin.sym} 1860 100 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1900 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1900 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M18 L=20 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=tail2}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=tail1}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M19 L=20 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=tail3}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 220 350 0 1 {name=l27 lab=tail2}
C {lab_pin.sym} 220 320 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=M20 L=20 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=tail4}
C {lab_pin.sym} 600 320 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 640 350 0 1 {name=l31 lab=tail3}
C {lab_pin.sym} 640 320 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=M21 L=20 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=tail5}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 1060 350 0 1 {name=l35 lab=tail4}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 320 0 0 {name=M5 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=left}
C {lab_pin.sym} 1440 320 0 0 {name=l38 lab=in}
C {lab_pin.sym} 1480 350 0 1 {name=l39 lab=tail5}
C {lab_pin.sym} 1480 320 0 1 {name=l40 lab=vss}
T {lvt pair for headroom at low in} 1500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 320 0 0 {name=M6 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l41 lab=right}
C {lab_pin.sym} 1860 320 0 0 {name=l42 lab=sensed}
C {lab_pin.sym} 1900 350 0 1 {name=l43 lab=tail5}
C {lab_pin.sym} 1900 320 0 1 {name=l44 lab=vss}
T {senses the held csa output, so the pair never slews while frozen} 1920 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 320 0 0 {name=M7 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2280 320 0 0 {name=l46 lab=left}
C {lab_pin.sym} 2320 350 0 1 {name=l47 lab=left}
C {lab_pin.sym} 2320 320 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 540 0 0 {name=M8 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 180 540 0 0 {name=l50 lab=right}
C {lab_pin.sym} 220 570 0 1 {name=l51 lab=right}
C {lab_pin.sym} 220 540 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 540 0 0 {name=M9 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 540 0 0 {name=l54 lab=left}
C {lab_pin.sym} 640 570 0 1 {name=l55 lab=drive}
C {lab_pin.sym} 640 540 0 1 {name=l56 lab=vdd}
T {sources when in is above sense} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 540 0 0 {name=M10 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 540 0 0 {name=l58 lab=right}
C {lab_pin.sym} 1060 570 0 1 {name=l59 lab=mirror}
C {lab_pin.sym} 1060 540 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 540 0 0 {name=M11 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 1440 540 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 1480 570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1480 540 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 540 0 0 {name=M12 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 510 0 1 {name=l65 lab=drive}
C {lab_pin.sym} 1860 540 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 1900 570 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1900 540 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 540 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 510 0 1 {name=l69 lab=drive}
C {lab_pin.sym} 2280 540 0 0 {name=l70 lab=freeze_n}
C {lab_pin.sym} 2320 570 0 1 {name=l71 lab=gate}
C {lab_pin.sym} 2320 540 0 1 {name=l72 lab=vss}
T {to the integrator while tracking} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l73 lab=gate}
C {lab_pin.sym} 180 760 0 0 {name=l74 lab=freeze}
C {lab_pin.sym} 220 790 0 1 {name=l75 lab=drive}
C {lab_pin.sym} 220 760 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 760 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l77 lab=drive}
C {lab_pin.sym} 600 760 0 0 {name=l78 lab=freeze}
C {lab_pin.sym} 640 790 0 1 {name=l79 lab=dummy}
C {lab_pin.sym} 640 760 0 1 {name=l80 lab=vss}
T {to the dummy node while frozen} 660 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 760 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l81 lab=dummy}
C {lab_pin.sym} 1020 760 0 0 {name=l82 lab=freeze_n}
C {lab_pin.sym} 1060 790 0 1 {name=l83 lab=drive}
C {lab_pin.sym} 1060 760 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 760 0 0 {name=M26 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 730 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1440 760 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1480 790 0 1 {name=l87 lab=follower}
C {lab_pin.sym} 1480 760 0 1 {name=l88 lab=vdd}
T {follower tail, ib / 28} 1500 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 760 0 0 {name=M27 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 730 0 1 {name=l89 lab=follower}
C {lab_pin.sym} 1860 760 0 0 {name=l90 lab=gate}
C {lab_pin.sym} 1900 790 0 1 {name=l91 lab=copy}
C {lab_pin.sym} 1900 760 0 1 {name=l92 lab=vdd}
T {follower keeps dummy at the integrator voltage} 1920 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 760 0 0 {name=M28 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 730 0 1 {name=l93 lab=follower}
C {lab_pin.sym} 2280 760 0 0 {name=l94 lab=dummy}
C {lab_pin.sym} 2320 790 0 1 {name=l95 lab=dummy}
C {lab_pin.sym} 2320 760 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M29 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l97 lab=copy}
C {lab_pin.sym} 180 980 0 0 {name=l98 lab=copy}
C {lab_pin.sym} 220 1010 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 980 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 980 0 0 {name=M30 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 950 0 1 {name=l101 lab=dummy}
C {lab_pin.sym} 600 980 0 0 {name=l102 lab=copy}
C {lab_pin.sym} 640 1010 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 640 980 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 980 0 0 {name=M34 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1020 980 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 1060 1010 0 1 {name=l107 lab=freeze_n_s}
C {lab_pin.sym} 1060 980 0 1 {name=l108 lab=vdd}
T {header, ib / 28: the slow freeze edge cannot make the inverter draw a crowbar current from vdd, which the front end's source pin shares} 1080 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 980 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 950 0 1 {name=l109 lab=freeze_n_s}
C {lab_pin.sym} 1440 980 0 0 {name=l110 lab=freeze}
C {lab_pin.sym} 1480 1010 0 1 {name=l111 lab=freeze_n}
C {lab_pin.sym} 1480 980 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 980 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 950 0 1 {name=l113 lab=freeze_n}
C {lab_pin.sym} 1860 980 0 0 {name=l114 lab=freeze}
C {lab_pin.sym} 1900 1010 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1900 980 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 980 0 0 {name=R5 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 950 0 1 {name=l117 lab=sense}
C {lab_pin.sym} 2300 1010 0 1 {name=l118 lab=track}
C {lab_pin.sym} 2280 980 0 0 {name=l119 lab=vss}
T {1 megohm, with c2 the sense follows in 2 us} 2340 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l120 lab=track}
C {lab_pin.sym} 180 1200 0 0 {name=l121 lab=freeze_n}
C {lab_pin.sym} 220 1230 0 1 {name=l122 lab=sensed}
C {lab_pin.sym} 220 1200 0 1 {name=l123 lab=vss}
T {opens while frozen} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1200 0 0 {name=C2 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l124 lab=sensed}
C {lab_pin.sym} 620 1230 0 1 {name=l125 lab=vss}
T {2 pf} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1200 0 0 {name=C1 W=99.85 L=99.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l126 lab=gate}
C {lab_pin.sym} 1040 1230 0 1 {name=l127 lab=vss}
T {integrator, 20 pf} 1080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1200 0 0 {name=M13 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l128 lab=in}
C {lab_pin.sym} 1440 1200 0 0 {name=l129 lab=gate}
C {lab_pin.sym} 1480 1230 0 1 {name=l130 lab=degen}
C {lab_pin.sym} 1480 1200 0 1 {name=l131 lab=vss}
T {leakage sink} 1500 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1200 0 0 {name=R1 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 1170 0 1 {name=l132 lab=degen}
C {lab_pin.sym} 1880 1230 0 1 {name=l133 lab=degen1}
C {lab_pin.sym} 1860 1200 0 0 {name=l134 lab=vss}
T {degeneration 4 megohm, flattens gm over leakage} 1920 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1200 0 0 {name=R2 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1170 0 1 {name=l135 lab=degen1}
C {lab_pin.sym} 2300 1230 0 1 {name=l136 lab=degen2}
C {lab_pin.sym} 2280 1200 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1420 0 0 {name=R3 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1390 0 1 {name=l138 lab=degen2}
C {lab_pin.sym} 200 1450 0 1 {name=l139 lab=degen3}
C {lab_pin.sym} 180 1420 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1420 0 0 {name=R4 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1390 0 1 {name=l141 lab=degen3}
C {lab_pin.sym} 620 1450 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 600 1420 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1420 0 0 {name=M14 L=17.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 1 {name=l144 lab=standing}
C {lab_pin.sym} 1020 1420 0 0 {name=l145 lab=nbias}
C {lab_pin.sym} 1060 1450 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1060 1420 0 1 {name=l147 lab=vss}
T {standing current, 4 na} 1080 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1420 0 0 {name=M15 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1440 1420 0 0 {name=l149 lab=standing}
C {lab_pin.sym} 1480 1450 0 1 {name=l150 lab=standing}
C {lab_pin.sym} 1480 1420 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1420 0 0 {name=M16 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 1860 1420 0 0 {name=l153 lab=standing}
C {lab_pin.sym} 1900 1450 0 1 {name=l154 lab=in}
C {lab_pin.sym} 1900 1420 0 1 {name=l155 lab=vdd}
T {keeps the sink on at zero leakage} 1920 1460 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=in}
C {ipin.sym} -200 140 0 0 {name=p2 lab=sense}
C {iopin.sym} -200 180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 220 0 0 {name=p4 lab=vss}
C {ipin.sym} -200 260 0 0 {name=p5 lab=ib}
C {ipin.sym} -200 300 0 0 {name=p6 lab=freeze}
