v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap splitter. Inverter gives o_n, an always-on transmission gate gives o_p.
Both cross mid-rail together, so the pulse gates see matched true and complement edges.} 0 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -320 0 0 {name=p1 lab=in}
C {devices/opin.sym} 120 -320 0 0 {name=p2 lab=o_n}
C {devices/opin.sym} 120 -290 0 0 {name=p3 lab=o_p}
C {devices/iopin.sym} 0 -260 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -230 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M1
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l4 lab=o_n}
T {1.0/0.15 twice the NMOS
for equal rise and fall} 160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=M2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l6 lab=o_n}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l8 lab=vss}
T {0.5/0.15 keeps the tap load
at 7.1 fF with the pulse gate
seen through the TG} 160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l10 lab=in}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l12 lab=o_p}
T {minimum width so the gate's
RC delay matches the inverter} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l14 lab=in}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l16 lab=o_p}
T {minimum width, on both
halves of the swing} 460 -60 0 0 0.2 0.2 {}
