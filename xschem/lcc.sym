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
B 5 -82.5 -82.5 -77.5 -77.5 {name=in dir=inout}
L 7 -80 -80 -60 -80 {}
T {in} -55 -88 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=reference dir=in}
L 7 -80 -40 -60 -40 {}
T {reference} -55 -48 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=servo dir=in}
L 7 -80 0 -60 0 {}
T {servo} -55 -8 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vref dir=in}
L 7 -80 40 -60 40 {}
T {vref} -55 32 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
L 7 -80 80 -60 80 {}
T {vdd} -55 72 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vss dir=inout}
L 7 60 -80 80 -80 {}
T {vss} 55 -88 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ib dir=in}
L 7 60 -40 80 -40 {}
T {ib} 55 -48 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=hold dir=in}
L 7 60 0 80 0 {}
T {hold} 55 -8 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=hold_n dir=in}
L 7 60 40 80 40 {}
T {hold_n} 55 32 0 1 0.2 0.2 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
