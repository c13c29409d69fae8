v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -80 120 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 80 120 80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=in dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=out dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=sel0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=sel1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=sel2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vbp dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=vdd dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=vss dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -130 0 0 0.2 0.2 {hcenter=true}
T {in} -95 -88 0 0 0.15 0.15 {}
T {out} 95 -88 0 1 0.15 0.15 {}
T {sel0} -95 -48 0 0 0.15 0.15 {}
T {sel1} -95 -28 0 0 0.15 0.15 {}
T {sel2} -95 -8 0 0 0.15 0.15 {}
T {vbn} -95 32 0 0 0.15 0.15 {}
T {vbp} -95 52 0 0 0.15 0.15 {}
T {vdd} -95 72 0 0 0.15 0.15 {}
T {vss} 95 72 0 1 0.15 0.15 {}
