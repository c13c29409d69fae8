v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 -30 30 30 30 {}
L 4 -30 -30 -30 30 {}
L 4 30 -30 30 30 {}
L 4 -50 0 -30 0 {}
L 4 30 0 50 0 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 20 -30 20 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=in dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=out dir=out}
B 5 -52.5 17.5 -47.5 22.5 {name=vbn dir=in}
B 5 -52.5 -22.5 -47.5 -17.5 {name=vbp dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {in} -27 -5 0 0 0.15 0.15 {}
T {out} 27 -5 0 1 0.15 0.15 {}
T {vbn} -27 15 0 0 0.15 0.15 {}
T {vbp} -27 -25 0 0 0.15 0.15 {}
T {@symname} -30 -45 0 0 0.15 0.15 {}
T {@name} 5 35 0 0 0.2 0.2 {}
