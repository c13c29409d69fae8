v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Stage: p and n halves, weak cross coupling, detector tap buffer} -300 -300 0 0 0.4 0.4 {}
T {keepers 0.42/1 um, about a tenth of the
tap buffer drive, align the halves only} 600 -260 0 0 0.2 0.2 {}
T {tap buffer 0.84/0.42 then 1.68/0.84 at min L,
drives one flop clock pin plus wire and
loads every tap the same} 600 140 0 0 0.2 0.2 {}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=in_n}
C {opin.sym} -250 -260 0 0 {name=p3 lab=out_p}
C {opin.sym} -250 -240 0 0 {name=p4 lab=out_n}
C {opin.sym} -250 -220 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=sel0}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=sel1}
C {ipin.sym} -400 -180 0 0 {name=p8 lab=sel2}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 -140 0 0 {name=p10 lab=vbp}
C {iopin.sym} -400 -120 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p12 lab=vss}
C {kaomul_vcdl_half.sym} 200 0 0 0 {name=xhp}
C {lab_pin.sym} 80 -80 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 320 -80 0 1 {name=l2 lab=out_p}
C {lab_pin.sym} 80 -40 0 0 {name=l3 lab=sel0}
C {lab_pin.sym} 80 -20 0 0 {name=l4 lab=sel1}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=sel2}
C {lab_pin.sym} 80 40 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 80 60 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 80 80 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 320 80 0 1 {name=l9 lab=vss}
C {kaomul_vcdl_half.sym} 200 400 0 0 {name=xhn}
C {lab_pin.sym} 80 320 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 320 320 0 1 {name=l11 lab=out_n}
C {lab_pin.sym} 80 360 0 0 {name=l12 lab=sel0}
C {lab_pin.sym} 80 380 0 0 {name=l13 lab=sel1}
C {lab_pin.sym} 80 400 0 0 {name=l14 lab=sel2}
C {lab_pin.sym} 80 440 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 80 460 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 80 480 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=MKP1
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -210 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 580 -180 0 0 {name=l20 lab=out_p}
C {lab_pin.sym} 620 -150 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 620 -180 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MKN1
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 0 {name=l23 lab=out_n}
C {lab_pin.sym} 580 -100 0 0 {name=l24 lab=out_p}
C {lab_pin.sym} 620 -70 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=MKP2
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -210 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 780 -180 0 0 {name=l28 lab=out_n}
C {lab_pin.sym} 820 -150 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 820 -180 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MKN2
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 0 {name=l31 lab=out_p}
C {lab_pin.sym} 780 -100 0 0 {name=l32 lab=out_n}
C {lab_pin.sym} 820 -70 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=MQP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -10 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 580 20 0 0 {name=l36 lab=out_p}
C {lab_pin.sym} 620 50 0 0 {name=l37 lab=pm}
C {lab_pin.sym} 620 20 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MQN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=l39 lab=pm}
C {lab_pin.sym} 580 100 0 0 {name=l40 lab=out_p}
C {lab_pin.sym} 620 130 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 20 0 0 {name=MQP2
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -10 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 780 20 0 0 {name=l44 lab=pm}
C {lab_pin.sym} 820 50 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 820 20 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MQN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l47 lab=pd}
C {lab_pin.sym} 780 100 0 0 {name=l48 lab=pm}
C {lab_pin.sym} 820 130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l50 lab=vss}
