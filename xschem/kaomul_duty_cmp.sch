v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kaomul_duty_cmp comparator with cross-coupled load hysteresis} -300 -700 0 0 0.4 0.4 {}
T {Inputs sit near half of vdd and move slowly, so the stage runs on about 1.8 uA.
out is high while inp is above inn.} -300 -650 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -560 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input pair 4/1 lvt, four times
the area of 2/0.5 for half the offset,
same W/L keeps the tail saturated} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=t}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as M1} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT
L=1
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
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=t}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail 0.42/1, the bias
diode's size, about 1.8 uA} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3
L=1
W=2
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
C {lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -170 0 1 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {diode load 2/1, four times
the area of 1/0.5 against offset} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4
L=1
W=2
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
C {lab_pin.sym} 320 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -170 0 1 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {as M3} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=M5
L=1
W=3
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
C {lab_pin.sym} 20 -380 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -350 0 0 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -320 0 1 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -350 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cross pair 3/1, 1.5 times the diode,
hysteresis 18 mV tt, 20 ss, 16 ff} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=M6
L=1
W=3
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
C {lab_pin.sym} 320 -380 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -350 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 -320 0 1 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -350 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {as M5} 360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M7
L=1
W=2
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
C {lab_pin.sym} 920 -230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 -170 0 1 {name=l31 sig_type=std_logic lab=c}
C {lab_pin.sym} 920 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {mirror of M3} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M8
L=1
W=2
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
C {lab_pin.sym} 1220 -230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {mirror of M4} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M9
L=1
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
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=c}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=c}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1/1 mirror, four times
the area like the loads} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M10
L=1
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
C {lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=c}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as M9} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M11
L=0.15
W=0.84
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
C {lab_pin.sym} 1520 -230 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1520 -170 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {min inverter
to rail levels} 1560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M12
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
C {lab_pin.sym} 1520 -30 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l50 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1520 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as M11} 1560 -20 0 0 0.2 0.2 {}
T {wire est.} 1780 -150 0 0 0.2 0.2 {}
C {capa.sym} 1800 -100 0 0 {name=Cwo m=1 value=5f footprint=1206 device="wire est. out"}
C {lab_pin.sym} 1800 -130 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 1800 -70 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 1900 -100 0 0 {name=Cwa m=1 value=1f footprint=1206 device="wire est. o1"}
C {lab_pin.sym} 1900 -130 0 0 {name=l55 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1900 -70 0 0 {name=l56 sig_type=std_logic lab=vss}
