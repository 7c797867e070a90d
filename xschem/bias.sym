v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 180 {}
L 4 40 180 -40 180 {}
L 4 -40 180 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 7 -60 0 -40 0 {}
T {vdd} -35 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
L 7 -60 20 -40 20 {}
T {vss} -35 14 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vbg dir=out}
L 7 -60 40 -40 40 {}
T {vbg} -35 34 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vref_sh dir=out}
L 7 -60 60 -40 60 {}
T {vref_sh} -35 54 0 0 0.12 0.12 {}
B 5 -62.5 77.5 -57.5 82.5 {name=ib_csa dir=inout}
L 7 -60 80 -40 80 {}
T {ib_csa} -35 74 0 0 0.12 0.12 {}
B 5 -62.5 97.5 -57.5 102.5 {name=ib_lcc dir=inout}
L 7 -60 100 -40 100 {}
T {ib_lcc} -35 94 0 0 0.12 0.12 {}
B 5 -62.5 117.5 -57.5 122.5 {name=ib_sh dir=inout}
L 7 -60 120 -40 120 {}
T {ib_sh} -35 114 0 0 0.12 0.12 {}
B 5 -62.5 137.5 -57.5 142.5 {name=ib_disc dir=inout}
L 7 -60 140 -40 140 {}
T {ib_disc} -35 134 0 0 0.12 0.12 {}
B 5 -62.5 157.5 -57.5 162.5 {name=iref dir=inout}
L 7 -60 160 -40 160 {}
T {iref} -35 154 0 0 0.12 0.12 {}
T {@symname} -30 185 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
