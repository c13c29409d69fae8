v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ck dir=in}
L 4 -80 -30 -60 -30 {}
T {ck} -55 -34 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=q dir=out}
L 4 60 -30 80 -30 {}
T {q} 55 -34 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10 -60 10 {}
T {vdd} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 26 0 0 0.2 0.2 {}
T {@symname} -50 -70 0 0 0.2 0.2 {}
T {@name} -50 55 0 0 0.2 0.2 {}
