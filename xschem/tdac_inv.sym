v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
L 7 -60 0 -40 0 {}
T {in} -35 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=out dir=out}
L 7 -60 20 -40 20 {}
T {out} -35 14 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vdd dir=inout}
L 7 -60 40 -40 40 {}
T {vdd} -35 34 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vss dir=inout}
L 7 -60 60 -40 60 {}
T {vss} -35 54 0 0 0.12 0.12 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
