v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=hit dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ib dir=in}
L 7 -80 -60 -60 -60 {}
T {inp} -55 -68 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
T {inn} -55 -28 0 0 0.2 0.2 {}
L 7 60 -60 80 -60 {}
T {hit} 55 -68 0 1 0.2 0.2 {}
L 7 60 -20 80 -20 {}
T {vdd} 55 -28 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
T {vss} 55 12 0 1 0.2 0.2 {}
L 7 -80 20 -60 20 {}
T {ib} -55 12 0 0 0.2 0.2 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
