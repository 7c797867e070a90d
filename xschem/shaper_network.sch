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
T {rpz 1.05 megohm in eight segments, nulls the tail 10 us after 200 fc} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 100 0 0 {name=C2 W=44.57 L=44.57 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l6 lab=pole}
C {lab_pin.sym} 1040 130 0 1 {name=l7 lab=vss}
T {shunt, keeps 2 pf on the csa at high frequency} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 100 0 0 {name=R2 W=0.35 L=143.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 70 0 1 {name=l8 lab=pole}
C {lab_pin.sym} 1460 130 0 1 {name=l9 lab=sum}
C {lab_pin.sym} 1440 100 0 0 {name=l10 lab=vss}
T {rin: (cz + shunt).(rpz || rin) = 1 us} 1500 140 0 0 0.2 0.2 {}
T {rs 6 megohm in eight segments: wells of three on sum, five on out} 1920 140 0 0 0.2 0.2 {}
T {the split cancels most of the poly capacitance} 240 360 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=R21 W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 670 0 1 {name=l902x lab=in}
C {lab_pin.sym} 200 730 0 1 {name=l903x lab=rpz1}
C {lab_pin.sym} 180 700 0 0 {name=l904x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 700 0 0 {name=R22 W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 670 0 1 {name=l905x lab=rpz1}
C {lab_pin.sym} 620 730 0 1 {name=l906x lab=rpz2}
C {lab_pin.sym} 600 700 0 0 {name=l907x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 700 0 0 {name=R23 W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 670 0 1 {name=l908x lab=rpz2}
C {lab_pin.sym} 1040 730 0 1 {name=l909x lab=rpz3}
C {lab_pin.sym} 1020 700 0 0 {name=l910x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 700 0 0 {name=R24 W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 670 0 1 {name=l911x lab=rpz3}
C {lab_pin.sym} 1460 730 0 1 {name=l912x lab=rpz4}
C {lab_pin.sym} 1440 700 0 0 {name=l913x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 920 0 0 {name=R25 W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 890 0 1 {name=l914x lab=rpz4}
C {lab_pin.sym} 200 950 0 1 {name=l915x lab=rpz5}
C {lab_pin.sym} 180 920 0 0 {name=l916x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 920 0 0 {name=R26 W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 890 0 1 {name=l917x lab=rpz5}
C {lab_pin.sym} 620 950 0 1 {name=l918x lab=rpz6}
C {lab_pin.sym} 600 920 0 0 {name=l919x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 920 0 0 {name=R27 W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 890 0 1 {name=l920x lab=rpz6}
C {lab_pin.sym} 1040 950 0 1 {name=l921x lab=rpz7}
C {lab_pin.sym} 1020 920 0 0 {name=l922x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 920 0 0 {name=R28 W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 890 0 1 {name=l923x lab=rpz7}
C {lab_pin.sym} 1460 950 0 1 {name=l924x lab=pole}
C {lab_pin.sym} 1440 920 0 0 {name=l925x lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R31 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l952x lab=sum}
C {lab_pin.sym} 200 1230 0 1 {name=l953x lab=feedback1}
C {lab_pin.sym} 180 1200 0 0 {name=l954x lab=sum}
C {sky130_fd_pr/res_high_po.sym} 620 1200 0 0 {name=R32 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1170 0 1 {name=l955x lab=feedback1}
C {lab_pin.sym} 620 1230 0 1 {name=l956x lab=feedback2}
C {lab_pin.sym} 600 1200 0 0 {name=l957x lab=sum}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=R33 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l958x lab=feedback2}
C {lab_pin.sym} 1040 1230 0 1 {name=l959x lab=feedback3}
C {lab_pin.sym} 1020 1200 0 0 {name=l960x lab=sum}
C {sky130_fd_pr/res_high_po.sym} 1460 1200 0 0 {name=R34 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1170 0 1 {name=l961x lab=feedback3}
C {lab_pin.sym} 1460 1230 0 1 {name=l962x lab=feedback4}
C {lab_pin.sym} 1440 1200 0 0 {name=l963x lab=out}
C {sky130_fd_pr/res_high_po.sym} 200 1420 0 0 {name=R35 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1390 0 1 {name=l964x lab=feedback4}
C {lab_pin.sym} 200 1450 0 1 {name=l965x lab=feedback5}
C {lab_pin.sym} 180 1420 0 0 {name=l966x lab=out}
C {sky130_fd_pr/res_high_po.sym} 620 1420 0 0 {name=R36 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1390 0 1 {name=l967x lab=feedback5}
C {lab_pin.sym} 620 1450 0 1 {name=l968x lab=feedback6}
C {lab_pin.sym} 600 1420 0 0 {name=l969x lab=out}
C {sky130_fd_pr/res_high_po.sym} 1040 1420 0 0 {name=R37 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1390 0 1 {name=l970x lab=feedback6}
C {lab_pin.sym} 1040 1450 0 1 {name=l971x lab=feedback7}
C {lab_pin.sym} 1020 1420 0 0 {name=l972x lab=out}
C {sky130_fd_pr/res_high_po.sym} 1460 1420 0 0 {name=R38 W=0.35 L=753 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1390 0 1 {name=l973x lab=feedback7}
C {lab_pin.sym} 1460 1450 0 1 {name=l974x lab=out}
C {lab_pin.sym} 1440 1420 0 0 {name=l975x lab=out}
