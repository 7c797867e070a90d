v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=in dir=in}
L 7 -80 -80 -60 -80 {}
T {in} -55 -88 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=out dir=out}
L 7 -80 -40 -60 -40 {}
T {out} -55 -48 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vref dir=in}
L 7 -80 0 -60 0 {}
T {vref} -55 -8 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 7 -80 40 -60 40 {}
T {vdd} -55 32 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 7 -80 80 -60 80 {}
T {vss} -55 72 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=ib dir=in}
L 7 60 -80 80 -80 {}
T {ib} 55 -88 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=servo dir=out}
L 7 60 -40 80 -40 {}
T {servo} 55 -48 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=hold dir=out}
L 7 60 0 80 0 {}
T {hold} 55 -8 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=hold_n dir=out}
L 7 60 40 80 40 {}
T {hold_n} 55 32 0 1 0.2 0.2 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
