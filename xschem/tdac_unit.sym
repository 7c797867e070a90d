v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 120 {}
L 4 40 120 -40 120 {}
L 4 -40 120 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=bias dir=in}
L 7 -60 0 -40 0 {}
T {bias} -35 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=sel dir=in}
L 7 -60 20 -40 20 {}
T {sel} -35 14 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=sel_n dir=in}
L 7 -60 40 -40 40 {}
T {sel_n} -35 34 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=out dir=out}
L 7 -60 60 -40 60 {}
T {out} -35 54 0 0 0.12 0.12 {}
B 5 -62.5 77.5 -57.5 82.5 {name=dump dir=out}
L 7 -60 80 -40 80 {}
T {dump} -35 74 0 0 0.12 0.12 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vdd dir=inout}
L 7 -60 100 -40 100 {}
T {vdd} -35 94 0 0 0.12 0.12 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
