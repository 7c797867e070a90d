v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 W=44.57 L=44.57 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l1 lab=in}
C {lab_pin.sym} 200 130 0 1 {name=l2 lab=pole}
T {cz 4 pf, rpz.cz = rf.cf} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 100 0 0 {name=R1 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 70 0 1 {name=l3 lab=in}
C {lab_pin.sym} 620 130 0 1 {name=l4 lab=pole}
C {lab_pin.sym} 600 100 0 0 {name=l5 lab=vss}
T {rpz 1 megohm, the csa's rf unit} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 100 0 0 {name=C2 W=44.57 L=44.57 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l6 lab=pole}
C {lab_pin.sym} 1040 130 0 1 {name=l7 lab=vss}
T {shunt, keeps 2 pf on the csa at high frequency} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 100 0 0 {name=R2 W=0.35 L=143.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 70 0 1 {name=l8 lab=pole}
C {lab_pin.sym} 1460 130 0 1 {name=l9 lab=sum}
C {lab_pin.sym} 1440 100 0 0 {name=l10 lab=vss}
T {rin: (cz + shunt).(rpz || rin) = 1 us} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 100 0 0 {name=R3 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 70 0 1 {name=l11 lab=sum}
C {lab_pin.sym} 1880 130 0 1 {name=l12 lab=feedback1}
C {lab_pin.sym} 1860 100 0 0 {name=l13 lab=sum}
T {rs 6 megohm: wells of two segments on sum, of four on out} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 100 0 0 {name=R4 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 70 0 1 {name=l14 lab=feedback1}
C {lab_pin.sym} 2300 130 0 1 {name=l15 lab=feedback2}
C {lab_pin.sym} 2280 100 0 0 {name=l16 lab=sum}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=R5 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 290 0 1 {name=l17 lab=feedback2}
C {lab_pin.sym} 200 350 0 1 {name=l18 lab=feedback3}
C {lab_pin.sym} 180 320 0 0 {name=l19 lab=out}
T {the split cancels most of the poly capacitance} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 320 0 0 {name=R6 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 290 0 1 {name=l20 lab=feedback3}
C {lab_pin.sym} 620 350 0 1 {name=l21 lab=feedback4}
C {lab_pin.sym} 600 320 0 0 {name=l22 lab=out}
C {sky130_fd_pr/res_high_po.sym} 1040 320 0 0 {name=R7 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 290 0 1 {name=l23 lab=feedback4}
C {lab_pin.sym} 1040 350 0 1 {name=l24 lab=feedback5}
C {lab_pin.sym} 1020 320 0 0 {name=l25 lab=out}
C {sky130_fd_pr/res_high_po.sym} 1460 320 0 0 {name=R8 W=0.35 L=1004 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 290 0 1 {name=l26 lab=feedback5}
C {lab_pin.sym} 1460 350 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1440 320 0 0 {name=l28 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 320 0 0 {name=M1 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1860 320 0 0 {name=l30 lab=out}
C {lab_pin.sym} 1900 350 0 1 {name=l31 lab=sum}
C {lab_pin.sym} 1900 320 0 1 {name=l32 lab=vss}
T {clamp, wide so it holds the virtual ground before the amplifier clips at 1.62 v} 1920 360 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=in}
C {iopin.sym} -200 140 0 0 {name=p2 lab=sum}
C {iopin.sym} -200 180 0 0 {name=p3 lab=out}
C {iopin.sym} -200 220 0 0 {name=p4 lab=vss}
