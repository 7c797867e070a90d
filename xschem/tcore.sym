v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 280 {}
L 4 40 280 -40 280 {}
L 4 -40 280 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=in}
L 7 -60 0 -40 0 {}
T {inp} -35 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vref dir=in}
L 7 -60 20 -40 20 {}
T {vref} -35 14 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=iref dir=inout}
L 7 -60 40 -40 40 {}
T {iref} -35 34 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=ib dir=in}
L 7 -60 60 -40 60 {}
T {ib} -35 54 0 0 0.12 0.12 {}
B 5 -62.5 77.5 -57.5 82.5 {name=c0 dir=in}
L 7 -60 80 -40 80 {}
T {c0} -35 74 0 0 0.12 0.12 {}
B 5 -62.5 97.5 -57.5 102.5 {name=c1 dir=in}
L 7 -60 100 -40 100 {}
T {c1} -35 94 0 0 0.12 0.12 {}
B 5 -62.5 117.5 -57.5 122.5 {name=c2 dir=in}
L 7 -60 120 -40 120 {}
T {c2} -35 114 0 0 0.12 0.12 {}
B 5 -62.5 137.5 -57.5 142.5 {name=c3 dir=in}
L 7 -60 140 -40 140 {}
T {c3} -35 134 0 0 0.12 0.12 {}
B 5 -62.5 157.5 -57.5 162.5 {name=c4 dir=in}
L 7 -60 160 -40 160 {}
T {c4} -35 154 0 0 0.12 0.12 {}
B 5 -62.5 177.5 -57.5 182.5 {name=rnd dir=in}
L 7 -60 180 -40 180 {}
T {rnd} -35 174 0 0 0.12 0.12 {}
B 5 -62.5 197.5 -57.5 202.5 {name=hit dir=out}
L 7 -60 200 -40 200 {}
T {hit} -35 194 0 0 0.12 0.12 {}
B 5 -62.5 217.5 -57.5 222.5 {name=vth dir=out}
L 7 -60 220 -40 220 {}
T {vth} -35 214 0 0 0.12 0.12 {}
B 5 -62.5 237.5 -57.5 242.5 {name=vdd dir=inout}
L 7 -60 240 -40 240 {}
T {vdd} -35 234 0 0 0.12 0.12 {}
B 5 -62.5 257.5 -57.5 262.5 {name=vss dir=inout}
L 7 -60 260 -40 260 {}
T {vss} -35 254 0 0 0.12 0.12 {}
T {@symname} -30 285 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
