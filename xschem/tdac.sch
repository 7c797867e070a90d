v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MD1 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdd}
T {reference diode, eleven unit sources} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MD2 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=iref}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=MD3 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 1000 30 0 1 {name=l11 lab=iref}
C {lab_pin.sym} 1000 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MD4 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1340 30 0 1 {name=l15 lab=iref}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 0 0 0 {name=MD5 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1640 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1680 30 0 1 {name=l19 lab=iref}
C {lab_pin.sym} 1680 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MD6 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=iref}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=MD7 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 2360 30 0 1 {name=l27 lab=iref}
C {lab_pin.sym} 2360 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 0 0 0 {name=MD8 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2660 0 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 2700 30 0 1 {name=l31 lab=iref}
C {lab_pin.sym} 2700 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MD9 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 320 430 0 1 {name=l35 lab=iref}
C {lab_pin.sym} 320 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 400 0 0 {name=MD10 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 660 430 0 1 {name=l39 lab=iref}
C {lab_pin.sym} 660 400 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 400 0 0 {name=MD11 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 960 400 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 1000 430 0 1 {name=l43 lab=iref}
C {lab_pin.sym} 1000 400 0 1 {name=l44 lab=vdd}
C {tdac_inv.sym} 1320 400 0 0 {name=xinv_c0}
C {lab_pin.sym} 1260 400 0 0 {name=l45 lab=c0}
C {lab_pin.sym} 1260 420 0 0 {name=l46 lab=c0_n}
C {lab_pin.sym} 1260 440 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1260 460 0 0 {name=l48 lab=vss}
C {tdac_inv.sym} 1660 400 0 0 {name=xinv_c1}
C {lab_pin.sym} 1600 400 0 0 {name=l49 lab=c1}
C {lab_pin.sym} 1600 420 0 0 {name=l50 lab=c1_n}
C {lab_pin.sym} 1600 440 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1600 460 0 0 {name=l52 lab=vss}
C {tdac_inv.sym} 2000 400 0 0 {name=xinv_c2}
C {lab_pin.sym} 1940 400 0 0 {name=l53 lab=c2}
C {lab_pin.sym} 1940 420 0 0 {name=l54 lab=c2_n}
C {lab_pin.sym} 1940 440 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1940 460 0 0 {name=l56 lab=vss}
C {tdac_inv.sym} 2340 400 0 0 {name=xinv_c3}
C {lab_pin.sym} 2280 400 0 0 {name=l57 lab=c3}
C {lab_pin.sym} 2280 420 0 0 {name=l58 lab=c3_n}
C {lab_pin.sym} 2280 440 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2280 460 0 0 {name=l60 lab=vss}
C {tdac_inv.sym} 2680 400 0 0 {name=xinv_c4}
C {lab_pin.sym} 2620 400 0 0 {name=l61 lab=c4}
C {lab_pin.sym} 2620 420 0 0 {name=l62 lab=c4_n}
C {lab_pin.sym} 2620 440 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2620 460 0 0 {name=l64 lab=vss}
C {tdac_inv.sym} 300 800 0 0 {name=xinv_rnd}
C {lab_pin.sym} 240 800 0 0 {name=l65 lab=rnd}
C {lab_pin.sym} 240 820 0 0 {name=l66 lab=rnd_n}
C {lab_pin.sym} 240 840 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 240 860 0 0 {name=l68 lab=vss}
C {tdac_unit.sym} 640 800 0 0 {name=xu1}
C {lab_pin.sym} 580 800 0 0 {name=l69 lab=iref}
C {lab_pin.sym} 580 820 0 0 {name=l70 lab=c0}
C {lab_pin.sym} 580 840 0 0 {name=l71 lab=c0_n}
C {lab_pin.sym} 580 860 0 0 {name=l72 lab=vth}
C {lab_pin.sym} 580 880 0 0 {name=l73 lab=vb}
C {lab_pin.sym} 580 900 0 0 {name=l74 lab=vdd}
T {bit 0} 680 740 0 0 0.2 0.2 {}
C {tdac_unit.sym} 980 800 0 0 {name=xu2}
C {lab_pin.sym} 920 800 0 0 {name=l75 lab=iref}
C {lab_pin.sym} 920 820 0 0 {name=l76 lab=c1}
C {lab_pin.sym} 920 840 0 0 {name=l77 lab=c1_n}
C {lab_pin.sym} 920 860 0 0 {name=l78 lab=vth}
C {lab_pin.sym} 920 880 0 0 {name=l79 lab=vb}
C {lab_pin.sym} 920 900 0 0 {name=l80 lab=vdd}
T {bit 1} 1020 740 0 0 0.2 0.2 {}
C {tdac_unit.sym} 1320 800 0 0 {name=xu3}
C {lab_pin.sym} 1260 800 0 0 {name=l81 lab=iref}
C {lab_pin.sym} 1260 820 0 0 {name=l82 lab=c1}
C {lab_pin.sym} 1260 840 0 0 {name=l83 lab=c1_n}
C {lab_pin.sym} 1260 860 0 0 {name=l84 lab=vth}
C {lab_pin.sym} 1260 880 0 0 {name=l85 lab=vb}
C {lab_pin.sym} 1260 900 0 0 {name=l86 lab=vdd}
C {tdac_unit.sym} 1660 800 0 0 {name=xu4}
C {lab_pin.sym} 1600 800 0 0 {name=l87 lab=iref}
C {lab_pin.sym} 1600 820 0 0 {name=l88 lab=c2}
C {lab_pin.sym} 1600 840 0 0 {name=l89 lab=c2_n}
C {lab_pin.sym} 1600 860 0 0 {name=l90 lab=vth}
C {lab_pin.sym} 1600 880 0 0 {name=l91 lab=vb}
C {lab_pin.sym} 1600 900 0 0 {name=l92 lab=vdd}
T {bit 2} 1700 740 0 0 0.2 0.2 {}
C {tdac_unit.sym} 2000 800 0 0 {name=xu5}
C {lab_pin.sym} 1940 800 0 0 {name=l93 lab=iref}
C {lab_pin.sym} 1940 820 0 0 {name=l94 lab=c2}
C {lab_pin.sym} 1940 840 0 0 {name=l95 lab=c2_n}
C {lab_pin.sym} 1940 860 0 0 {name=l96 lab=vth}
C {lab_pin.sym} 1940 880 0 0 {name=l97 lab=vb}
C {lab_pin.sym} 1940 900 0 0 {name=l98 lab=vdd}
C {tdac_unit.sym} 2340 800 0 0 {name=xu6}
C {lab_pin.sym} 2280 800 0 0 {name=l99 lab=iref}
C {lab_pin.sym} 2280 820 0 0 {name=l100 lab=c2}
C {lab_pin.sym} 2280 840 0 0 {name=l101 lab=c2_n}
C {lab_pin.sym} 2280 860 0 0 {name=l102 lab=vth}
C {lab_pin.sym} 2280 880 0 0 {name=l103 lab=vb}
C {lab_pin.sym} 2280 900 0 0 {name=l104 lab=vdd}
C {tdac_unit.sym} 2680 800 0 0 {name=xu7}
C {lab_pin.sym} 2620 800 0 0 {name=l105 lab=iref}
C {lab_pin.sym} 2620 820 0 0 {name=l106 lab=c2}
C {lab_pin.sym} 2620 840 0 0 {name=l107 lab=c2_n}
C {lab_pin.sym} 2620 860 0 0 {name=l108 lab=vth}
C {lab_pin.sym} 2620 880 0 0 {name=l109 lab=vb}
C {lab_pin.sym} 2620 900 0 0 {name=l110 lab=vdd}
C {tdac_unit.sym} 300 1200 0 0 {name=xu8}
C {lab_pin.sym} 240 1200 0 0 {name=l111 lab=iref}
C {lab_pin.sym} 240 1220 0 0 {name=l112 lab=c3}
C {lab_pin.sym} 240 1240 0 0 {name=l113 lab=c3_n}
C {lab_pin.sym} 240 1260 0 0 {name=l114 lab=vth}
C {lab_pin.sym} 240 1280 0 0 {name=l115 lab=vb}
C {lab_pin.sym} 240 1300 0 0 {name=l116 lab=vdd}
T {bit 3} 340 1140 0 0 0.2 0.2 {}
C {tdac_unit.sym} 640 1200 0 0 {name=xu9}
C {lab_pin.sym} 580 1200 0 0 {name=l117 lab=iref}
C {lab_pin.sym} 580 1220 0 0 {name=l118 lab=c3}
C {lab_pin.sym} 580 1240 0 0 {name=l119 lab=c3_n}
C {lab_pin.sym} 580 1260 0 0 {name=l120 lab=vth}
C {lab_pin.sym} 580 1280 0 0 {name=l121 lab=vb}
C {lab_pin.sym} 580 1300 0 0 {name=l122 lab=vdd}
C {tdac_unit.sym} 980 1200 0 0 {name=xu10}
C {lab_pin.sym} 920 1200 0 0 {name=l123 lab=iref}
C {lab_pin.sym} 920 1220 0 0 {name=l124 lab=c3}
C {lab_pin.sym} 920 1240 0 0 {name=l125 lab=c3_n}
C {lab_pin.sym} 920 1260 0 0 {name=l126 lab=vth}
C {lab_pin.sym} 920 1280 0 0 {name=l127 lab=vb}
C {lab_pin.sym} 920 1300 0 0 {name=l128 lab=vdd}
C {tdac_unit.sym} 1320 1200 0 0 {name=xu11}
C {lab_pin.sym} 1260 1200 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 1260 1220 0 0 {name=l130 lab=c3}
C {lab_pin.sym} 1260 1240 0 0 {name=l131 lab=c3_n}
C {lab_pin.sym} 1260 1260 0 0 {name=l132 lab=vth}
C {lab_pin.sym} 1260 1280 0 0 {name=l133 lab=vb}
C {lab_pin.sym} 1260 1300 0 0 {name=l134 lab=vdd}
C {tdac_unit.sym} 1660 1200 0 0 {name=xu12}
C {lab_pin.sym} 1600 1200 0 0 {name=l135 lab=iref}
C {lab_pin.sym} 1600 1220 0 0 {name=l136 lab=c3}
C {lab_pin.sym} 1600 1240 0 0 {name=l137 lab=c3_n}
C {lab_pin.sym} 1600 1260 0 0 {name=l138 lab=vth}
C {lab_pin.sym} 1600 1280 0 0 {name=l139 lab=vb}
C {lab_pin.sym} 1600 1300 0 0 {name=l140 lab=vdd}
C {tdac_unit.sym} 2000 1200 0 0 {name=xu13}
C {lab_pin.sym} 1940 1200 0 0 {name=l141 lab=iref}
C {lab_pin.sym} 1940 1220 0 0 {name=l142 lab=c3}
C {lab_pin.sym} 1940 1240 0 0 {name=l143 lab=c3_n}
C {lab_pin.sym} 1940 1260 0 0 {name=l144 lab=vth}
C {lab_pin.sym} 1940 1280 0 0 {name=l145 lab=vb}
C {lab_pin.sym} 1940 1300 0 0 {name=l146 lab=vdd}
C {tdac_unit.sym} 2340 1200 0 0 {name=xu14}
C {lab_pin.sym} 2280 1200 0 0 {name=l147 lab=iref}
C {lab_pin.sym} 2280 1220 0 0 {name=l148 lab=c3}
C {lab_pin.sym} 2280 1240 0 0 {name=l149 lab=c3_n}
C {lab_pin.sym} 2280 1260 0 0 {name=l150 lab=vth}
C {lab_pin.sym} 2280 1280 0 0 {name=l151 lab=vb}
C {lab_pin.sym} 2280 1300 0 0 {name=l152 lab=vdd}
C {tdac_unit.sym} 2680 1200 0 0 {name=xu15}
C {lab_pin.sym} 2620 1200 0 0 {name=l153 lab=iref}
C {lab_pin.sym} 2620 1220 0 0 {name=l154 lab=c3}
C {lab_pin.sym} 2620 1240 0 0 {name=l155 lab=c3_n}
C {lab_pin.sym} 2620 1260 0 0 {name=l156 lab=vth}
C {lab_pin.sym} 2620 1280 0 0 {name=l157 lab=vb}
C {lab_pin.sym} 2620 1300 0 0 {name=l158 lab=vdd}
C {tdac_unit.sym} 300 1600 0 0 {name=xu16}
C {lab_pin.sym} 240 1600 0 0 {name=l159 lab=iref}
C {lab_pin.sym} 240 1620 0 0 {name=l160 lab=c4}
C {lab_pin.sym} 240 1640 0 0 {name=l161 lab=c4_n}
C {lab_pin.sym} 240 1660 0 0 {name=l162 lab=vth}
C {lab_pin.sym} 240 1680 0 0 {name=l163 lab=vb}
C {lab_pin.sym} 240 1700 0 0 {name=l164 lab=vdd}
T {bit 4} 340 1540 0 0 0.2 0.2 {}
C {tdac_unit.sym} 640 1600 0 0 {name=xu17}
C {lab_pin.sym} 580 1600 0 0 {name=l165 lab=iref}
C {lab_pin.sym} 580 1620 0 0 {name=l166 lab=c4}
C {lab_pin.sym} 580 1640 0 0 {name=l167 lab=c4_n}
C {lab_pin.sym} 580 1660 0 0 {name=l168 lab=vth}
C {lab_pin.sym} 580 1680 0 0 {name=l169 lab=vb}
C {lab_pin.sym} 580 1700 0 0 {name=l170 lab=vdd}
C {tdac_unit.sym} 980 1600 0 0 {name=xu18}
C {lab_pin.sym} 920 1600 0 0 {name=l171 lab=iref}
C {lab_pin.sym} 920 1620 0 0 {name=l172 lab=c4}
C {lab_pin.sym} 920 1640 0 0 {name=l173 lab=c4_n}
C {lab_pin.sym} 920 1660 0 0 {name=l174 lab=vth}
C {lab_pin.sym} 920 1680 0 0 {name=l175 lab=vb}
C {lab_pin.sym} 920 1700 0 0 {name=l176 lab=vdd}
C {tdac_unit.sym} 1320 1600 0 0 {name=xu19}
C {lab_pin.sym} 1260 1600 0 0 {name=l177 lab=iref}
C {lab_pin.sym} 1260 1620 0 0 {name=l178 lab=c4}
C {lab_pin.sym} 1260 1640 0 0 {name=l179 lab=c4_n}
C {lab_pin.sym} 1260 1660 0 0 {name=l180 lab=vth}
C {lab_pin.sym} 1260 1680 0 0 {name=l181 lab=vb}
C {lab_pin.sym} 1260 1700 0 0 {name=l182 lab=vdd}
C {tdac_unit.sym} 1660 1600 0 0 {name=xu20}
C {lab_pin.sym} 1600 1600 0 0 {name=l183 lab=iref}
C {lab_pin.sym} 1600 1620 0 0 {name=l184 lab=c4}
C {lab_pin.sym} 1600 1640 0 0 {name=l185 lab=c4_n}
C {lab_pin.sym} 1600 1660 0 0 {name=l186 lab=vth}
C {lab_pin.sym} 1600 1680 0 0 {name=l187 lab=vb}
C {lab_pin.sym} 1600 1700 0 0 {name=l188 lab=vdd}
C {tdac_unit.sym} 2000 1600 0 0 {name=xu21}
C {lab_pin.sym} 1940 1600 0 0 {name=l189 lab=iref}
C {lab_pin.sym} 1940 1620 0 0 {name=l190 lab=c4}
C {lab_pin.sym} 1940 1640 0 0 {name=l191 lab=c4_n}
C {lab_pin.sym} 1940 1660 0 0 {name=l192 lab=vth}
C {lab_pin.sym} 1940 1680 0 0 {name=l193 lab=vb}
C {lab_pin.sym} 1940 1700 0 0 {name=l194 lab=vdd}
C {tdac_unit.sym} 2340 1600 0 0 {name=xu22}
C {lab_pin.sym} 2280 1600 0 0 {name=l195 lab=iref}
C {lab_pin.sym} 2280 1620 0 0 {name=l196 lab=c4}
C {lab_pin.sym} 2280 1640 0 0 {name=l197 lab=c4_n}
C {lab_pin.sym} 2280 1660 0 0 {name=l198 lab=vth}
C {lab_pin.sym} 2280 1680 0 0 {name=l199 lab=vb}
C {lab_pin.sym} 2280 1700 0 0 {name=l200 lab=vdd}
C {tdac_unit.sym} 2680 1600 0 0 {name=xu23}
C {lab_pin.sym} 2620 1600 0 0 {name=l201 lab=iref}
C {lab_pin.sym} 2620 1620 0 0 {name=l202 lab=c4}
C {lab_pin.sym} 2620 1640 0 0 {name=l203 lab=c4_n}
C {lab_pin.sym} 2620 1660 0 0 {name=l204 lab=vth}
C {lab_pin.sym} 2620 1680 0 0 {name=l205 lab=vb}
C {lab_pin.sym} 2620 1700 0 0 {name=l206 lab=vdd}
C {tdac_unit.sym} 300 2000 0 0 {name=xu24}
C {lab_pin.sym} 240 2000 0 0 {name=l207 lab=iref}
C {lab_pin.sym} 240 2020 0 0 {name=l208 lab=c4}
C {lab_pin.sym} 240 2040 0 0 {name=l209 lab=c4_n}
C {lab_pin.sym} 240 2060 0 0 {name=l210 lab=vth}
C {lab_pin.sym} 240 2080 0 0 {name=l211 lab=vb}
C {lab_pin.sym} 240 2100 0 0 {name=l212 lab=vdd}
C {tdac_unit.sym} 640 2000 0 0 {name=xu25}
C {lab_pin.sym} 580 2000 0 0 {name=l213 lab=iref}
C {lab_pin.sym} 580 2020 0 0 {name=l214 lab=c4}
C {lab_pin.sym} 580 2040 0 0 {name=l215 lab=c4_n}
C {lab_pin.sym} 580 2060 0 0 {name=l216 lab=vth}
C {lab_pin.sym} 580 2080 0 0 {name=l217 lab=vb}
C {lab_pin.sym} 580 2100 0 0 {name=l218 lab=vdd}
C {tdac_unit.sym} 980 2000 0 0 {name=xu26}
C {lab_pin.sym} 920 2000 0 0 {name=l219 lab=iref}
C {lab_pin.sym} 920 2020 0 0 {name=l220 lab=c4}
C {lab_pin.sym} 920 2040 0 0 {name=l221 lab=c4_n}
C {lab_pin.sym} 920 2060 0 0 {name=l222 lab=vth}
C {lab_pin.sym} 920 2080 0 0 {name=l223 lab=vb}
C {lab_pin.sym} 920 2100 0 0 {name=l224 lab=vdd}
C {tdac_unit.sym} 1320 2000 0 0 {name=xu27}
C {lab_pin.sym} 1260 2000 0 0 {name=l225 lab=iref}
C {lab_pin.sym} 1260 2020 0 0 {name=l226 lab=c4}
C {lab_pin.sym} 1260 2040 0 0 {name=l227 lab=c4_n}
C {lab_pin.sym} 1260 2060 0 0 {name=l228 lab=vth}
C {lab_pin.sym} 1260 2080 0 0 {name=l229 lab=vb}
C {lab_pin.sym} 1260 2100 0 0 {name=l230 lab=vdd}
C {tdac_unit.sym} 1660 2000 0 0 {name=xu28}
C {lab_pin.sym} 1600 2000 0 0 {name=l231 lab=iref}
C {lab_pin.sym} 1600 2020 0 0 {name=l232 lab=c4}
C {lab_pin.sym} 1600 2040 0 0 {name=l233 lab=c4_n}
C {lab_pin.sym} 1600 2060 0 0 {name=l234 lab=vth}
C {lab_pin.sym} 1600 2080 0 0 {name=l235 lab=vb}
C {lab_pin.sym} 1600 2100 0 0 {name=l236 lab=vdd}
C {tdac_unit.sym} 2000 2000 0 0 {name=xu29}
C {lab_pin.sym} 1940 2000 0 0 {name=l237 lab=iref}
C {lab_pin.sym} 1940 2020 0 0 {name=l238 lab=c4}
C {lab_pin.sym} 1940 2040 0 0 {name=l239 lab=c4_n}
C {lab_pin.sym} 1940 2060 0 0 {name=l240 lab=vth}
C {lab_pin.sym} 1940 2080 0 0 {name=l241 lab=vb}
C {lab_pin.sym} 1940 2100 0 0 {name=l242 lab=vdd}
C {tdac_unit.sym} 2340 2000 0 0 {name=xu30}
C {lab_pin.sym} 2280 2000 0 0 {name=l243 lab=iref}
C {lab_pin.sym} 2280 2020 0 0 {name=l244 lab=c4}
C {lab_pin.sym} 2280 2040 0 0 {name=l245 lab=c4_n}
C {lab_pin.sym} 2280 2060 0 0 {name=l246 lab=vth}
C {lab_pin.sym} 2280 2080 0 0 {name=l247 lab=vb}
C {lab_pin.sym} 2280 2100 0 0 {name=l248 lab=vdd}
C {tdac_unit.sym} 2680 2000 0 0 {name=xu31}
C {lab_pin.sym} 2620 2000 0 0 {name=l249 lab=iref}
C {lab_pin.sym} 2620 2020 0 0 {name=l250 lab=c4}
C {lab_pin.sym} 2620 2040 0 0 {name=l251 lab=c4_n}
C {lab_pin.sym} 2620 2060 0 0 {name=l252 lab=vth}
C {lab_pin.sym} 2620 2080 0 0 {name=l253 lab=vb}
C {lab_pin.sym} 2620 2100 0 0 {name=l254 lab=vdd}
C {tdac_half.sym} 300 2400 0 0 {name=xhalf}
C {lab_pin.sym} 240 2400 0 0 {name=l255 lab=iref}
C {lab_pin.sym} 240 2420 0 0 {name=l256 lab=rnd}
C {lab_pin.sym} 240 2440 0 0 {name=l257 lab=rnd_n}
C {lab_pin.sym} 240 2460 0 0 {name=l258 lab=vth}
C {lab_pin.sym} 240 2480 0 0 {name=l259 lab=vb}
C {lab_pin.sym} 240 2500 0 0 {name=l260 lab=vdd}
T {rounding cell} 340 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 2400 0 0 {name=RTH W=0.35 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 2370 0 0 {name=l261 lab=vth}
C {lab_pin.sym} 640 2430 0 0 {name=l262 lab=vb}
C {lab_pin.sym} 620 2400 0 0 {name=l263 lab=vss}
T {R_TH, one unit of R_REF} 680 2340 0 0 0.2 0.2 {}
C {tdac_buffer.sym} 980 2400 0 0 {name=xbuf}
C {lab_pin.sym} 920 2400 0 0 {name=l264 lab=vref}
C {lab_pin.sym} 920 2420 0 0 {name=l265 lab=vb}
C {lab_pin.sym} 920 2440 0 0 {name=l266 lab=vb}
C {lab_pin.sym} 920 2460 0 0 {name=l267 lab=iref}
C {lab_pin.sym} 920 2480 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 920 2500 0 0 {name=l269 lab=vss}
T {copy of vref, sinks the dumped current too} 1020 2340 0 0 0.2 0.2 {}
T {pedestal, four units always on: code 15 with rnd near 4 fc on the typical sample} 1360 2340 0 0 0.2 0.2 {}
C {tdac_unit.sym} 1320 2400 0 0 {name=xped1}
C {lab_pin.sym} 1260 2400 0 0 {name=lped0a lab=iref}
C {lab_pin.sym} 1260 2420 0 0 {name=lped0b lab=vdd}
C {lab_pin.sym} 1260 2440 0 0 {name=lped0c lab=vss}
C {lab_pin.sym} 1260 2460 0 0 {name=lped0d lab=vth}
C {lab_pin.sym} 1260 2480 0 0 {name=lped0e lab=vb}
C {lab_pin.sym} 1260 2500 0 0 {name=lped0f lab=vdd}
C {tdac_unit.sym} 1660 2400 0 0 {name=xped2}
C {lab_pin.sym} 1600 2400 0 0 {name=lped1a lab=iref}
C {lab_pin.sym} 1600 2420 0 0 {name=lped1b lab=vdd}
C {lab_pin.sym} 1600 2440 0 0 {name=lped1c lab=vss}
C {lab_pin.sym} 1600 2460 0 0 {name=lped1d lab=vth}
C {lab_pin.sym} 1600 2480 0 0 {name=lped1e lab=vb}
C {lab_pin.sym} 1600 2500 0 0 {name=lped1f lab=vdd}
C {tdac_unit.sym} 2000 2400 0 0 {name=xped3}
C {lab_pin.sym} 1940 2400 0 0 {name=lped2a lab=iref}
C {lab_pin.sym} 1940 2420 0 0 {name=lped2b lab=vdd}
C {lab_pin.sym} 1940 2440 0 0 {name=lped2c lab=vss}
C {lab_pin.sym} 1940 2460 0 0 {name=lped2d lab=vth}
C {lab_pin.sym} 1940 2480 0 0 {name=lped2e lab=vb}
C {lab_pin.sym} 1940 2500 0 0 {name=lped2f lab=vdd}
C {tdac_unit.sym} 2340 2400 0 0 {name=xped4}
C {lab_pin.sym} 2280 2400 0 0 {name=lped3a lab=iref}
C {lab_pin.sym} 2280 2420 0 0 {name=lped3b lab=vdd}
C {lab_pin.sym} 2280 2440 0 0 {name=lped3c lab=vss}
C {lab_pin.sym} 2280 2460 0 0 {name=lped3d lab=vth}
C {lab_pin.sym} 2280 2480 0 0 {name=lped3e lab=vb}
C {lab_pin.sym} 2280 2500 0 0 {name=lped3f lab=vdd}
C {ipin.sym} 0 0 0 0 {name=p1 lab=c0}
C {ipin.sym} 0 40 0 0 {name=p2 lab=c1}
C {ipin.sym} 0 80 0 0 {name=p3 lab=c2}
C {ipin.sym} 0 120 0 0 {name=p4 lab=c3}
C {ipin.sym} 0 160 0 0 {name=p5 lab=c4}
C {ipin.sym} 0 200 0 0 {name=p6 lab=rnd}
C {ipin.sym} 0 240 0 0 {name=p7 lab=vref}
C {opin.sym} 0 280 0 0 {name=p8 lab=vth}
C {iopin.sym} 0 320 0 0 {name=p9 lab=iref}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vss}
