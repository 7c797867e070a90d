v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=in dir=in}
L 7 -80 -80 -60 -80 {}
T {in} -55 -88 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sum dir=inout}
L 7 -80 -40 -60 -40 {}
T {sum} -55 -48 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=out dir=inout}
L 7 60 -80 80 -80 {}
T {out} 55 -88 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vss dir=inout}
L 7 60 -40 80 -40 {}
T {vss} 55 -48 0 1 0.2 0.2 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
