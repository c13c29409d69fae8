v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Window comparator with cross-coupled load hysteresis} -300 -460 0 0 0.4 0.4 {}
T {input pair 2/0.5 lvt, keeps the tail in
saturation at a 0.6 V common mode at ss} -300 60 0 0 0.2 0.2 {}
T {tail 0.42/1 on vbn, about 3 uA} 300 60 0 0 0.2 0.2 {}
T {diode loads 1/0.5, cross pair 1.5/0.5,
ratio 1.5 gives about 20 mV of hysteresis} -300 -360 0 0 0.2 0.2 {}
T {second stage 1/0.5 p, 0.5/0.5 n mirror,
then a min inverter to rail levels} 500 -360 0 0 0.2 0.2 {}
T {wire est.} 1320 -150 0 0 0.2 0.2 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=inn}
C {opin.sym} -250 -420 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=t}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=t}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=t}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=a}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=a}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=b}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=b}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M5
W=1.5
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=b}
C {lab_pin.sym} 20 -270 0 0 {name=l23 lab=a}
C {lab_pin.sym} 20 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M6
W=1.5
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l26 lab=a}
C {lab_pin.sym} 220 -270 0 0 {name=l27 lab=b}
C {lab_pin.sym} 220 -300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M7
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=a}
C {lab_pin.sym} 620 -170 0 0 {name=l31 lab=c}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M8
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 820 -170 0 0 {name=l35 lab=o1}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M9
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 0 {name=l37 lab=c}
C {lab_pin.sym} 580 -100 0 0 {name=l38 lab=c}
C {lab_pin.sym} 620 -70 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M10
W=0.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 0 {name=l41 lab=o1}
C {lab_pin.sym} 780 -100 0 0 {name=l42 lab=c}
C {lab_pin.sym} 820 -70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M11
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l46 lab=o1}
C {lab_pin.sym} 1020 -170 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 0 {name=l49 lab=out}
C {lab_pin.sym} 980 -100 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 1020 -70 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l52 lab=vss}
C {capa.sym} 1300 -150 0 0 {name=Cwo m=1 value=5f}
C {lab_pin.sym} 1300 -180 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1300 -120 0 0 {name=l54 lab=vss}
