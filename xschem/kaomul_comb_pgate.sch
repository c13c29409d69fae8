v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pulse gate, p = a AND NOT b and its complement p_n.
p comes from a NOR of (a_n, b_p), p_n from a NAND of (a_p, b_n).
Every input sees 2.2 um of gate, so each splitter output is loaded alike.} 0 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=a_p}
C {devices/ipin.sym} 0 -370 0 0 {name=p2 lab=a_n}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=b_p}
C {devices/ipin.sym} 0 -310 0 0 {name=p4 lab=b_n}
C {devices/opin.sym} 120 -400 0 0 {name=p5 lab=p}
C {devices/opin.sym} 120 -370 0 0 {name=p6 lab=p_n}
C {devices/iopin.sym} 0 -280 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -250 0 1 {name=p8 lab=vss}
T {NOR, output p} 80 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=M1
L=0.15
W=1.6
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
C {devices/lab_pin.sym} 80 -120 0 0 {name=l1 lab=b_p}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l4 lab=nu}
T {1.6/0.15, series pair sized
2.7x the NMOS, since the
switching device sits at the output} 160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -10 0 0 {name=M2
L=0.15
W=1.6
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
C {devices/lab_pin.sym} 80 -10 0 0 {name=l5 lab=a_n}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l6 lab=nu}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 120 20 0 1 {name=l8 lab=p}
T {1.6/0.15, switching input
next to the output} 160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 80 100 0 0 {name=l9 lab=a_n}
C {devices/lab_pin.sym} 120 70 0 1 {name=l10 lab=p}
C {devices/lab_pin.sym} 120 100 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 120 130 0 1 {name=l12 lab=vss}
T {0.6/0.15 drives 11 fF of
XNOR, XOR and flag inputs} 160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 210 0 0 {name=M4
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 80 210 0 0 {name=l13 lab=b_p}
C {devices/lab_pin.sym} 120 180 0 1 {name=l14 lab=p}
C {devices/lab_pin.sym} 120 210 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 240 0 1 {name=l16 lab=vss}
T {0.6/0.15 drives 11 fF of
XNOR, XOR and flag inputs} 160 190 0 0 0.2 0.2 {}
T {NAND, output p_n} 480 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -120 0 0 {name=M5
L=0.15
W=1.1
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
C {devices/lab_pin.sym} 480 -120 0 0 {name=l17 lab=a_p}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l20 lab=p_n}
T {1.1/0.15 so the input
matches the NOR's 2.2 um} 560 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -10 0 0 {name=M6
L=0.15
W=1.1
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
C {devices/lab_pin.sym} 480 -10 0 0 {name=l21 lab=b_n}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 520 20 0 1 {name=l24 lab=p_n}
T {1.1/0.15 as M5} 560 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M7
L=0.15
W=1.1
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
C {devices/lab_pin.sym} 480 100 0 0 {name=l25 lab=a_p}
C {devices/lab_pin.sym} 520 70 0 1 {name=l26 lab=p_n}
C {devices/lab_pin.sym} 520 100 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 130 0 1 {name=l28 lab=nd}
T {1.1/0.15, series pair near
the single NOR NMOS} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 210 0 0 {name=M8
L=0.15
W=1.1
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
C {devices/lab_pin.sym} 480 210 0 0 {name=l29 lab=b_n}
C {devices/lab_pin.sym} 520 180 0 1 {name=l30 lab=nd}
C {devices/lab_pin.sym} 520 210 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 240 0 1 {name=l32 lab=vss}
T {1.1/0.15 as M7} 560 190 0 0 0.2 0.2 {}
