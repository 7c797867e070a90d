v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=0.35 W=5700 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd_fe}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=fold}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd_fe}
T {input, weak inversion, 2000 um2 for 1/f} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=M2 L=4 W=200 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=fold}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=sink_gate}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=sink_source}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vss}
T {folding sink, low overdrive} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 100 0 0 {name=R6 W=2.85 L=9.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 70 0 1 {name=l9 lab=sink_source}
C {lab_pin.sym} 1040 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l11 lab=vss}
T {sink degeneration 1.24 kohm, quieter than the fet} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M3 L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l12 lab=out}
C {lab_pin.sym} 1440 100 0 0 {name=l13 lab=cascode_gate}
C {lab_pin.sym} 1480 130 0 1 {name=l14 lab=fold}
C {lab_pin.sym} 1480 100 0 1 {name=l15 lab=vss}
T {cascode, wide for low vdsat} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 100 0 0 {name=M4 L=2 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1860 100 0 0 {name=l17 lab=load_gate}
C {lab_pin.sym} 1900 130 0 1 {name=l18 lab=out}
C {lab_pin.sym} 1900 100 0 1 {name=l19 lab=vdd}
T {load, twice ib} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 100 0 0 {name=M5 L=2 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2280 100 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 2320 130 0 1 {name=l22 lab=ib}
C {lab_pin.sym} 2320 100 0 1 {name=l23 lab=vdd}
T {ib diode, lvt keeps ib pin high} 2340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 320 0 0 {name=M6 L=2 W=4.15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 220 350 0 1 {name=l26 lab=nbias}
C {lab_pin.sym} 220 320 0 1 {name=l27 lab=vdd}
T {ib / 4.8, input 125 ua} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=M7 L=4 W=2.86 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l28 lab=nbias}
C {lab_pin.sym} 600 320 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 640 350 0 1 {name=l30 lab=reference_source}
C {lab_pin.sym} 640 320 0 1 {name=l31 lab=vss}
T {sink reference, 1/70} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 320 0 0 {name=R7 W=0.35 L=82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 290 0 1 {name=l32 lab=reference_source}
C {lab_pin.sym} 1040 350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=vss}
T {70 x sink degeneration} 1080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 320 0 0 {name=M8 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1440 320 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 1480 350 0 1 {name=l37 lab=vcas}
C {lab_pin.sym} 1480 320 0 1 {name=l38 lab=vdd}
T {ib / 5} 1500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 320 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l39 lab=vcas}
C {lab_pin.sym} 1860 320 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} 1900 350 0 1 {name=l41 lab=fold_replica}
C {lab_pin.sym} 1900 320 0 1 {name=l42 lab=vss}
T {cascode replica at equal density} 1920 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 320 0 0 {name=R1 W=0.35 L=235 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 290 0 1 {name=l43 lab=fold_replica}
C {lab_pin.sym} 2300 350 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2280 320 0 0 {name=l45 lab=vss}
T {sets the fold node near 0.43 v} 2340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 540 0 0 {name=C1 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 510 0 1 {name=l46 lab=fb}
C {lab_pin.sym} 200 570 0 1 {name=l47 lab=out}
T {cf 1 pf, bottom plate on out} 240 580 0 0 0.2 0.2 {}
T {rf 4 megohm in eight segments} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 540 0 0 {name=C2 W=26.3 L=26.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 510 0 1 {name=l60 lab=out}
C {lab_pin.sym} 2300 570 0 1 {name=l61 lab=vss}
T {compensation load 1.4 pf} 2340 580 0 0 0.2 0.2 {}
T {bias filters: the reference noise is mirrored 70 times into the fold node} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 760 0 0 {name=C3 W=223 L=223 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1880 730 0 1 {name=l74 lab=sink_gate}
C {lab_pin.sym} 1880 790 0 1 {name=l75 lab=vss}
T {100 pf, 400 hz: the sink carries most of the bias noise} 1920 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 980 0 0 {name=C4 W=49.85 L=49.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1460 950 0 1 {name=l88 lab=load_gate}
C {lab_pin.sym} 1460 1010 0 1 {name=l89 lab=vdd}
T {5 pf, 8 khz: a larger cap lets more bias noise through the sink-load difference} 1500 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 980 0 0 {name=R16 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 950 0 1 {name=l90 lab=vcas}
C {lab_pin.sym} 1880 1010 0 1 {name=l91 lab=cascode_gate}
C {lab_pin.sym} 1860 980 0 0 {name=l92 lab=vss}
T {cascode gate noise reaches the input through the cgd of m1} 1920 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 980 0 0 {name=C5 W=70.6 L=70.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 950 0 1 {name=l93 lab=cascode_gate}
C {lab_pin.sym} 2300 1010 0 1 {name=l94 lab=vss}
T {10 pf, 16 khz} 2340 1020 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=in}
C {ipin.sym} -200 140 0 0 {name=p2 lab=fb}
C {opin.sym} -200 180 0 0 {name=p3 lab=out}
C {iopin.sym} -200 220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vdd_fe}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {ipin.sym} -200 340 0 0 {name=p7 lab=ib}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=R21 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1270 0 1 {name=l902x lab=fb}
C {lab_pin.sym} 200 1330 0 1 {name=l903x lab=feedback1}
C {lab_pin.sym} 180 1300 0 0 {name=l904x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1300 0 0 {name=R22 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1270 0 1 {name=l905x lab=feedback1}
C {lab_pin.sym} 620 1330 0 1 {name=l906x lab=feedback2}
C {lab_pin.sym} 600 1300 0 0 {name=l907x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1300 0 0 {name=R23 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1270 0 1 {name=l908x lab=feedback2}
C {lab_pin.sym} 1040 1330 0 1 {name=l909x lab=feedback3}
C {lab_pin.sym} 1020 1300 0 0 {name=l910x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 1300 0 0 {name=R24 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1270 0 1 {name=l911x lab=feedback3}
C {lab_pin.sym} 1460 1330 0 1 {name=l912x lab=feedback4}
C {lab_pin.sym} 1440 1300 0 0 {name=l913x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1520 0 0 {name=R25 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1490 0 1 {name=l914x lab=feedback4}
C {lab_pin.sym} 200 1550 0 1 {name=l915x lab=feedback5}
C {lab_pin.sym} 180 1520 0 0 {name=l916x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1520 0 0 {name=R26 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1490 0 1 {name=l917x lab=feedback5}
C {lab_pin.sym} 620 1550 0 1 {name=l918x lab=feedback6}
C {lab_pin.sym} 600 1520 0 0 {name=l919x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1520 0 0 {name=R27 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1490 0 1 {name=l920x lab=feedback6}
C {lab_pin.sym} 1040 1550 0 1 {name=l921x lab=feedback7}
C {lab_pin.sym} 1020 1520 0 0 {name=l922x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 1520 0 0 {name=R28 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1490 0 1 {name=l923x lab=feedback7}
C {lab_pin.sym} 1460 1550 0 1 {name=l924x lab=out}
C {lab_pin.sym} 1440 1520 0 0 {name=l925x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1800 0 0 {name=R31 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1770 0 1 {name=l952x lab=nbias}
C {lab_pin.sym} 200 1830 0 1 {name=l953x lab=nbias1}
C {lab_pin.sym} 180 1800 0 0 {name=l954x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1800 0 0 {name=R32 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1770 0 1 {name=l955x lab=nbias1}
C {lab_pin.sym} 620 1830 0 1 {name=l956x lab=nbias2}
C {lab_pin.sym} 600 1800 0 0 {name=l957x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1800 0 0 {name=R33 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1770 0 1 {name=l958x lab=nbias2}
C {lab_pin.sym} 1040 1830 0 1 {name=l959x lab=nbias3}
C {lab_pin.sym} 1020 1800 0 0 {name=l960x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 1800 0 0 {name=R34 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1770 0 1 {name=l961x lab=nbias3}
C {lab_pin.sym} 1460 1830 0 1 {name=l962x lab=nbias4}
C {lab_pin.sym} 1440 1800 0 0 {name=l963x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2020 0 0 {name=R35 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1990 0 1 {name=l964x lab=nbias4}
C {lab_pin.sym} 200 2050 0 1 {name=l965x lab=nbias5}
C {lab_pin.sym} 180 2020 0 0 {name=l966x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 2020 0 0 {name=R36 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1990 0 1 {name=l967x lab=nbias5}
C {lab_pin.sym} 620 2050 0 1 {name=l968x lab=nbias6}
C {lab_pin.sym} 600 2020 0 0 {name=l969x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 2020 0 0 {name=R37 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1990 0 1 {name=l970x lab=nbias6}
C {lab_pin.sym} 1040 2050 0 1 {name=l971x lab=nbias7}
C {lab_pin.sym} 1020 2020 0 0 {name=l972x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 2020 0 0 {name=R38 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1990 0 1 {name=l973x lab=nbias7}
C {lab_pin.sym} 1460 2050 0 1 {name=l974x lab=sink_gate}
C {lab_pin.sym} 1440 2020 0 0 {name=l975x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2300 0 0 {name=R41 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2270 0 1 {name=l1002x lab=ib}
C {lab_pin.sym} 200 2330 0 1 {name=l1003x lab=ib1}
C {lab_pin.sym} 180 2300 0 0 {name=l1004x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 2300 0 0 {name=R42 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 2270 0 1 {name=l1005x lab=ib1}
C {lab_pin.sym} 620 2330 0 1 {name=l1006x lab=ib2}
C {lab_pin.sym} 600 2300 0 0 {name=l1007x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 2300 0 0 {name=R43 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2270 0 1 {name=l1008x lab=ib2}
C {lab_pin.sym} 1040 2330 0 1 {name=l1009x lab=ib3}
C {lab_pin.sym} 1020 2300 0 0 {name=l1010x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 2300 0 0 {name=R44 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 2270 0 1 {name=l1011x lab=ib3}
C {lab_pin.sym} 1460 2330 0 1 {name=l1012x lab=ib4}
C {lab_pin.sym} 1440 2300 0 0 {name=l1013x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2520 0 0 {name=R45 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2490 0 1 {name=l1014x lab=ib4}
C {lab_pin.sym} 200 2550 0 1 {name=l1015x lab=ib5}
C {lab_pin.sym} 180 2520 0 0 {name=l1016x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 2520 0 0 {name=R46 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 2490 0 1 {name=l1017x lab=ib5}
C {lab_pin.sym} 620 2550 0 1 {name=l1018x lab=ib6}
C {lab_pin.sym} 600 2520 0 0 {name=l1019x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 2520 0 0 {name=R47 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2490 0 1 {name=l1020x lab=ib6}
C {lab_pin.sym} 1040 2550 0 1 {name=l1021x lab=ib7}
C {lab_pin.sym} 1020 2520 0 0 {name=l1022x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 2520 0 0 {name=R48 W=0.35 L=502 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 2490 0 1 {name=l1023x lab=ib7}
C {lab_pin.sym} 1460 2550 0 1 {name=l1024x lab=load_gate}
C {lab_pin.sym} 1440 2520 0 0 {name=l1025x lab=vss}
