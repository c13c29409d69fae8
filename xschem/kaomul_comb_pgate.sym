v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=a_p dir=in}
L 4 -80 -80 -60 -80 {}
T {a_p} -55 -84 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=a_n dir=in}
L 4 -80 -60 -60 -60 {}
T {a_n} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b_p dir=in}
L 4 -80 -40 -60 -40 {}
T {b_p} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b_n dir=in}
L 4 -80 -20 -60 -20 {}
T {b_n} -55 -24 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=p dir=out}
L 4 60 -80 80 -80 {}
T {p} 55 -84 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=p_n dir=out}
L 4 60 -60 80 -60 {}
T {p_n} 55 -64 0 1 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
L 4 -80 60 -60 60 {}
T {vdd} -55 56 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 76 0 0 0.2 0.2 {}
T {@symname} -50 -120 0 0 0.2 0.2 {}
T {@name} -50 105 0 0 0.2 0.2 {}
