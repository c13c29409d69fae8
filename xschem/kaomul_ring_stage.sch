v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starved inverter stage} 0 -420 0 0 0.4 0.4 {}
T {2 x 2 starving PMOS, copy of the bias diode. Kept small because its
gate capacitance to vdd drags vbp up with a supply ramp. A 5 x 4 device
held the ring off until the ramp ended.} 300 -250 0 0 0.2 0.2 {}
T {0.84 / 0.5 switch, 2x the NMOS width for an even trip point.
At 0.3 long the ring fell into a small swing mode at twice the rate.} 300 -150 0 0 0.2 0.2 {}
T {0.42 / 0.5 switch, same reason} 300 -30 0 0 0.2 0.2 {}
T {1 x 4 starving NMOS, copy of the bias diode.
Long device for low flicker noise.} 300 60 0 0 0.2 0.2 {}
T {wire est.} 820 -90 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -320 0 0 {name=p1 lab=in}
C {devices/opin.sym} 40 -290 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 40 -260 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} 40 -230 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} 40 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -170 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPS
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l4 lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l6 lab=sp}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l8 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=MN
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 10 0 1 {name=l12 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MNS
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 80 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 220 50 0 1 {name=l14 lab=sn}
C {devices/lab_pin.sym} 220 80 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 110 0 1 {name=l16 lab=vss}
C {devices/capa.sym} 780 -80 0 0 {name=CW
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 -110 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 780 -50 0 1 {name=l18 lab=vss}
