v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaomul_obuf two-stage tapered buffer} -240 -300 0 0 0.5 0.5 {}
T {Load is 100 fF of serializer plus wire. Stage ratio about 5.
First stage P to N ratio sets the duty distortion of clksw and obuf together.} -240 -240 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -120 60 0 0 {name=p2 lab=out}
C {iopin.sym} -200 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vss}

T {first stage 1.4/1 um, weak P
cancels the nand's shortened high phase} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1
L=0.15
W=1.4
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
C {lab_pin.sym} 180 -100 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l4 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2
L=0.15
W=1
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
C {lab_pin.sym} 180 100 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 70 0 1 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l8 sig_type=std_logic lab=vss}

T {output stage 2 x 5/2.5 um
drives 120 fF, 5 times its input} 460 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M3
L=0.15
W=10
nf=2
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
C {lab_pin.sym} 580 -100 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 -130 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l12 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M4
L=0.15
W=5
nf=2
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
C {lab_pin.sym} 580 100 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 70 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l16 sig_type=std_logic lab=vss}

T {wire est.} 780 -60 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire est. out to serializer"}
C {lab_pin.sym} 800 -30 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {capa.sym} 400 0 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire est. mid"}
C {lab_pin.sym} 400 -30 0 0 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 400 30 0 0 {name=l20 sig_type=std_logic lab=vss}
