v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Half cell: starved inverter, band bank, tap buffer} -300 -420 0 0 0.4 0.4 {}
T {20.5/0.3 starving, twice min L for flicker,
10.25 times the bias diode, two fingers as drawn.
Sized against the n so the falling edge takes
as long as the rising one at ss and the two
halves stay aligned.} -300 -320 0 0 0.2 0.2 {}
T {2/0.15 switch, well above starving current} -300 -210 0 0 0.2 0.2 {}
T {1/0.15 switch, well above starving current} -300 -130 0 0 0.2 0.2 {}
T {11.15/0.3 starving, sets the rising tap edge,
11.15 times the bias diode, twice min L for flicker,
as wide as one finger fits in the half, so 200 MHz
locks at ss below the flat top of band 0} -300 -50 0 0 0.2 0.2 {}
T {unit 2.75x2.75 um (about 15 fF),
band 7 near 3x band 0 delay} 260 -260 0 0 0.2 0.2 {}
T {switches 1/2/4 um, 0.15 um, R on
under 3 kohm so RC stays below 50 ps} 260 20 0 0 0.2 0.2 {}
T {buffer 8/0.5 p and 1.8/0.5 n, over the 2/0.5 and 1/0.5
trip point floor. The narrow n puts the trip point
high, so x falling through the starved n edge is
quick and takes as long as x rising, and the
halves stay aligned.} 860 -260 0 0 0.2 0.2 {}
T {ties 0.42/0.15 hold a switched-out plate on x,
minimum as they carry only its leakage and
the plate's small share of charge} 260 180 0 0 0.2 0.2 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=in}
C {opin.sym} -250 -380 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=sel0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=sel1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=sel2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPS
W=20.5
L=0.3
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MPI
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNI
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=b}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MNS
W=11.15
L=0.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 0 {name=l13 lab=b}
C {lab_pin.sym} -20 -20 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 10 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=C0 model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l17 lab=x}
C {lab_pin.sym} 300 -120 0 0 {name=l18 lab=k0}
C {sky130_fd_pr/nfet_01v8.sym} 280 -60 0 0 {name=MW0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 -90 0 0 {name=l19 lab=k0}
C {lab_pin.sym} 260 -60 0 0 {name=l20 lab=sel0}
C {lab_pin.sym} 300 -30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 300 -60 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=C1 model=cap_mim_m3_1 W=2.75 L=2.75 MF=2 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l23 lab=x}
C {lab_pin.sym} 500 -120 0 0 {name=l24 lab=k1}
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=MW1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -90 0 0 {name=l25 lab=k1}
C {lab_pin.sym} 460 -60 0 0 {name=l26 lab=sel1}
C {lab_pin.sym} 500 -30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 500 -60 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 0 0 {name=C2 model=cap_mim_m3_1 W=2.75 L=2.75 MF=4 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l29 lab=x}
C {lab_pin.sym} 700 -120 0 0 {name=l30 lab=k2}
C {sky130_fd_pr/nfet_01v8.sym} 680 -60 0 0 {name=MW2
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 -90 0 0 {name=l31 lab=k2}
C {lab_pin.sym} 660 -60 0 0 {name=l32 lab=sel2}
C {lab_pin.sym} 700 -30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 700 -60 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -180 0 0 {name=MBP
W=8
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 880 -180 0 0 {name=l36 lab=x}
C {lab_pin.sym} 920 -150 0 0 {name=l37 lab=out}
C {lab_pin.sym} 920 -180 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MBN
W=1.8
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 0 {name=l39 lab=out}
C {lab_pin.sym} 880 -100 0 0 {name=l40 lab=x}
C {lab_pin.sym} 920 -70 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 120 0 0 {name=MT0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 90 0 0 {name=l43 lab=k0}
C {lab_pin.sym} 260 120 0 0 {name=l44 lab=sel0}
C {lab_pin.sym} 300 150 0 0 {name=l45 lab=x}
C {lab_pin.sym} 300 120 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 120 0 0 {name=MT1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 90 0 0 {name=l47 lab=k1}
C {lab_pin.sym} 460 120 0 0 {name=l48 lab=sel1}
C {lab_pin.sym} 500 150 0 0 {name=l49 lab=x}
C {lab_pin.sym} 500 120 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 120 0 0 {name=MT2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 90 0 0 {name=l51 lab=k2}
C {lab_pin.sym} 660 120 0 0 {name=l52 lab=sel2}
C {lab_pin.sym} 700 150 0 0 {name=l53 lab=x}
C {lab_pin.sym} 700 120 0 1 {name=l54 lab=vdd}
