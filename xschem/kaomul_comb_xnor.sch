v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Symmetric XNOR, y = NOT (a XOR b), from true and complement inputs.
Swapping a with b and a_n with b_n maps the circuit onto itself.
Each pull-up branch is split in two halves with the stack order reversed.
Every input sees 0.8 um of NMOS and 2 x 0.7 um of PMOS, 2.2 um in all.} 0 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -480 0 0 {name=p1 lab=a}
C {devices/ipin.sym} 0 -450 0 0 {name=p2 lab=a_n}
C {devices/ipin.sym} 0 -420 0 0 {name=p3 lab=b}
C {devices/ipin.sym} 0 -390 0 0 {name=p4 lab=b_n}
C {devices/opin.sym} 120 -480 0 0 {name=p5 lab=y}
C {devices/iopin.sym} 0 -360 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -330 0 1 {name=p7 lab=vss}
T {Pull-up halves, each 0.7/0.15 in series pairs.
Two halves give 0.7 um per branch against 0.4 um of pull-down.
The series NMOS pair is the slow side here, so it gets the extra width.} 0 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=M1
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 80 -180 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l4 lab=u1}
T {0.7/0.15} 130 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=M2
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 80 -80 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l6 lab=u1}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l8 lab=y}
T {0.7/0.15} 130 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=M3
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 280 -180 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l12 lab=u2}
T {0.7/0.15} 330 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M4
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 280 -80 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l14 lab=u2}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l16 lab=y}
T {0.7/0.15} 330 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=M5
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 480 -180 0 0 {name=l17 lab=a_n}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l20 lab=u3}
T {0.7/0.15} 530 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=M6
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 480 -80 0 0 {name=l21 lab=b_n}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l22 lab=u3}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l24 lab=y}
T {0.7/0.15} 530 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -180 0 0 {name=M7
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 680 -180 0 0 {name=l25 lab=b_n}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l28 lab=u4}
T {0.7/0.15} 730 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=M8
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 680 -80 0 0 {name=l29 lab=a_n}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l30 lab=u4}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l32 lab=y}
T {0.7/0.15} 730 -100 0 0 0.2 0.2 {}
T {Pull-down, 0.8/0.15 series pairs, a with b_n and b with a_n} 0 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M9
L=0.15
W=0.8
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
C {devices/lab_pin.sym} 80 100 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 120 70 0 1 {name=l34 lab=y}
C {devices/lab_pin.sym} 120 100 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 130 0 1 {name=l36 lab=d1}
T {0.8/0.15} 130 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M10
L=0.15
W=0.8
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
C {devices/lab_pin.sym} 80 200 0 0 {name=l37 lab=b_n}
C {devices/lab_pin.sym} 120 170 0 1 {name=l38 lab=d1}
C {devices/lab_pin.sym} 120 200 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 120 230 0 1 {name=l40 lab=vss}
T {0.8/0.15} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M11
L=0.15
W=0.8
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
C {devices/lab_pin.sym} 280 100 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} 320 70 0 1 {name=l42 lab=y}
C {devices/lab_pin.sym} 320 100 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 320 130 0 1 {name=l44 lab=d2}
T {0.8/0.15} 330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M12
L=0.15
W=0.8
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
C {devices/lab_pin.sym} 280 200 0 0 {name=l45 lab=a_n}
C {devices/lab_pin.sym} 320 170 0 1 {name=l46 lab=d2}
C {devices/lab_pin.sym} 320 200 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 230 0 1 {name=l48 lab=vss}
T {0.8/0.15} 330 180 0 0 0.2 0.2 {}
