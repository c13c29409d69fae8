v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaomul_rx reference receiver} -200 -1120 0 0 0.5 0.5 {}
T {Input coupling C1, stage 1 self-biased by R1 with gain C1/C2, Schmitt trigger, buffer, splitter, edge aligner, output drivers.
The amplifier unit is lvt n 1/0.3 with lvt p 3/0.35. Stage 1 and the Schmitt input stacks use it, so the
stage 1 trip point and the Schmitt centre track over corners. Standard Vt units left stage 1 near cut-off
at ss and -40 C. Stage 1 stays linear at 0.4 Vpp, so the Schmitt window is about 70 to 130 mV at the input.
A stopped input, or one that stops at its mid level, stays inside it whatever the mismatch, and 0.4 Vpp
still crosses it.} -200 -1080 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -980 0 0 {name=p1 lab=ref_in}
C {devices/opin.sym} -160 -940 0 0 {name=p2 lab=ref_p}
C {devices/opin.sym} -160 -900 0 0 {name=p3 lab=ref_n}
C {devices/iopin.sym} -200 -860 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -820 0 0 {name=p5 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l1 lab=ref_in}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l2 lab=a1}
T {15x15 um, about 0.47 pF.
Sets the gain with C2, large
against the stage 1 gates.} 20 -830 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_xhigh_po_0p35.sym} 250 -800 0 0 {name=R1 L=72 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -830 0 0 {name=l3 lab=o1}
C {devices/lab_pin.sym} 250 -770 0 0 {name=l4 lab=a1}
C {devices/lab_pin.sym} 230 -800 0 0 {name=l5 lab=vss}
T {0.35x72 um, about 400 kohm.
Biases stage 1 at its own trip point.
With C2 the corner is near 2 MHz, so a
100 MHz half period droops 5%.} 270 -830 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -800 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -830 0 0 {name=l6 lab=o1}
C {devices/lab_pin.sym} 500 -770 0 0 {name=l7 lab=a1}
T {10x10 um, about 0.21 pF.
Feedback, stage 1 gain near 1.9.
A stopped input leaves o1 where
it was and R1 brings it back to the
trip point, never across it.} 520 -830 0 0 0.2 0.2 {}






C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -500 0 0 {name=M3
L=0.35
W=3
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l21 lab=a1}
C {devices/lab_pin.sym} 270 -530 2 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 270 -470 2 0 {name=l23 lab=o1}
C {devices/lab_pin.sym} 270 -500 2 0 {name=l24 lab=vdd}
T {stage 1 p, four lvt units.
Standard units starve at ss and -40 C,
where Vtn plus Vtp nears 1.71 V. lvt keeps
120 uA there and the gain near 1.8.} 290 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -300 0 0 {name=M4
L=0.3
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l25 lab=a1}
C {devices/lab_pin.sym} 270 -330 2 0 {name=l26 lab=o1}
C {devices/lab_pin.sym} 270 -270 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 270 -300 2 0 {name=l28 lab=vss}
T {stage 1 n, four lvt units.
About 250 uA at the trip point,
120 uA at ss and -40 C.} 290 -250 0 0 0.2 0.2 {}



C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=M29
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 480 -500 0 0 {name=l150 lab=s}
C {devices/lab_pin.sym} 520 -530 2 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 520 -470 2 0 {name=l152 lab=sb}
C {devices/lab_pin.sym} 520 -500 2 0 {name=l153 lab=vdd}
T {buffer p, twice the branch size.
Sharp edges into the splitter, so
its two paths stay matched when o1
crosses the window slowly at 0.4 Vpp.} 540 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M30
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l154 lab=s}
C {devices/lab_pin.sym} 520 -330 2 0 {name=l155 lab=sb}
C {devices/lab_pin.sym} 520 -270 2 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 520 -300 2 0 {name=l157 lab=vss}
T {buffer n.} 540 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -620 0 0 {name=M7
L=0.35
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 730 -620 0 0 {name=l37 lab=o1}
C {devices/lab_pin.sym} 770 -650 2 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 770 -590 2 0 {name=l39 lab=sp}
C {devices/lab_pin.sym} 770 -620 2 0 {name=l40 lab=vdd}
T {Schmitt p stack, amplifier unit
so the centre tracks stage 1.} 790 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -500 0 0 {name=M8
L=0.35
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l41 lab=o1}
C {devices/lab_pin.sym} 770 -530 2 0 {name=l42 lab=sp}
C {devices/lab_pin.sym} 770 -470 2 0 {name=l43 lab=s}
C {devices/lab_pin.sym} 770 -500 2 0 {name=l44 lab=vdd}
T {Schmitt p stack, as M7.} 790 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -300 0 0 {name=M9
L=0.3
W=1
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
C {devices/lab_pin.sym} 730 -300 0 0 {name=l45 lab=o1}
C {devices/lab_pin.sym} 770 -330 2 0 {name=l46 lab=s}
C {devices/lab_pin.sym} 770 -270 2 0 {name=l47 lab=sn}
C {devices/lab_pin.sym} 770 -300 2 0 {name=l48 lab=vss}
T {Schmitt n stack, amplifier unit.} 790 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -180 0 0 {name=M10
L=0.3
W=1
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
C {devices/lab_pin.sym} 730 -180 0 0 {name=l49 lab=o1}
C {devices/lab_pin.sym} 770 -210 2 0 {name=l50 lab=sn}
C {devices/lab_pin.sym} 770 -150 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 770 -180 2 0 {name=l52 lab=vss}
T {Schmitt n stack, as M9.} 790 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -560 0 0 {name=M11
L=0.35
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -560 0 0 {name=l53 lab=s}
C {devices/lab_pin.sym} 1070 -590 2 0 {name=l54 lab=sp}
C {devices/lab_pin.sym} 1070 -530 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1070 -560 2 0 {name=l56 lab=vdd}
T {Schmitt p feedback, lvt.
1.5/0.35 against the lvt stack puts the
lower threshold 135 to 195 mV under the centre.} 1090 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1050 -240 0 0 {name=M12
L=0.3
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
C {devices/lab_pin.sym} 1030 -240 0 0 {name=l57 lab=s}
C {devices/lab_pin.sym} 1070 -270 2 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1070 -210 2 0 {name=l59 lab=sn}
C {devices/lab_pin.sym} 1070 -240 2 0 {name=l60 lab=vss}
T {Schmitt n feedback, standard Vt.
1/0.3 puts the upper threshold
105 mV (ff, 125 C) to 220 mV (ss, -40 C) above.
An lvt one left 55 mV or less at ff, 125 C.} 1090 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1350 -500 0 0 {name=M13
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
C {devices/lab_pin.sym} 1330 -500 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1370 -530 2 0 {name=l62 lab=sb}
C {devices/lab_pin.sym} 1370 -470 2 0 {name=l63 lab=t}
C {devices/lab_pin.sym} 1370 -500 2 0 {name=l64 lab=vdd}
T {splitter pass gate p.
Matches one inverter
delay of the n branch.} 1390 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1350 -300 0 0 {name=M14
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
C {devices/lab_pin.sym} 1330 -300 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1370 -330 2 0 {name=l66 lab=t}
C {devices/lab_pin.sym} 1370 -270 2 0 {name=l67 lab=sb}
C {devices/lab_pin.sym} 1370 -300 2 0 {name=l68 lab=vss}
T {splitter pass gate n.} 1390 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=M15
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
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l69 lab=t}
C {devices/lab_pin.sym} 1620 -530 2 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1620 -470 2 0 {name=l71 lab=pa}
C {devices/lab_pin.sym} 1620 -500 2 0 {name=l72 lab=vdd}
T {p branch inverter.
Minimum n, p twice n
for equal edges.} 1640 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M16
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
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l73 lab=t}
C {devices/lab_pin.sym} 1620 -330 2 0 {name=l74 lab=pa}
C {devices/lab_pin.sym} 1620 -270 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 -300 2 0 {name=l76 lab=vss}
T {p branch inverter n.} 1640 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1850 -500 0 0 {name=M17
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
C {devices/lab_pin.sym} 1830 -500 0 0 {name=l77 lab=sb}
C {devices/lab_pin.sym} 1870 -530 2 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1870 -470 2 0 {name=l79 lab=nx}
C {devices/lab_pin.sym} 1870 -500 2 0 {name=l80 lab=vdd}
T {n branch first inverter.
Same as M15, M16.} 1890 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1850 -300 0 0 {name=M18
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
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l81 lab=sb}
C {devices/lab_pin.sym} 1870 -330 2 0 {name=l82 lab=nx}
C {devices/lab_pin.sym} 1870 -270 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1870 -300 2 0 {name=l84 lab=vss}
T {n branch first inverter n.} 1890 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=M19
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
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l85 lab=nx}
C {devices/lab_pin.sym} 2120 -530 2 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2120 -470 2 0 {name=l87 lab=na}
C {devices/lab_pin.sym} 2120 -500 2 0 {name=l88 lab=vdd}
T {n branch second inverter.
Same as M15, M16.} 2140 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=M20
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
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l89 lab=nx}
C {devices/lab_pin.sym} 2120 -330 2 0 {name=l90 lab=na}
C {devices/lab_pin.sym} 2120 -270 2 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 -300 2 0 {name=l92 lab=vss}
T {n branch second inverter n.} 2140 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2350 -500 0 0 {name=M21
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
C {devices/lab_pin.sym} 2330 -500 0 0 {name=l93 lab=pa}
C {devices/lab_pin.sym} 2370 -530 2 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2370 -470 2 0 {name=l95 lab=na}
C {devices/lab_pin.sym} 2370 -500 2 0 {name=l96 lab=vdd}
T {edge aligner p, pa to na.
Minimum size, half the branch
p drive. Holds p and n
crossings within about 12 ps.} 2390 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2350 -300 0 0 {name=M22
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
C {devices/lab_pin.sym} 2330 -300 0 0 {name=l97 lab=pa}
C {devices/lab_pin.sym} 2370 -330 2 0 {name=l98 lab=na}
C {devices/lab_pin.sym} 2370 -270 2 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2370 -300 2 0 {name=l100 lab=vss}
T {edge aligner n, pa to na.} 2390 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=M23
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
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l101 lab=na}
C {devices/lab_pin.sym} 2620 -530 2 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2620 -470 2 0 {name=l103 lab=pa}
C {devices/lab_pin.sym} 2620 -500 2 0 {name=l104 lab=vdd}
T {edge aligner p, na to pa.
Same as M21.} 2640 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=M24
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
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l105 lab=na}
C {devices/lab_pin.sym} 2620 -330 2 0 {name=l106 lab=pa}
C {devices/lab_pin.sym} 2620 -270 2 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2620 -300 2 0 {name=l108 lab=vss}
T {edge aligner n, na to pa.} 2640 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2850 -500 0 0 {name=M25
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2830 -500 0 0 {name=l109 lab=na}
C {devices/lab_pin.sym} 2870 -530 2 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2870 -470 2 0 {name=l111 lab=ref_p}
C {devices/lab_pin.sym} 2870 -500 2 0 {name=l112 lab=vdd}
T {ref_p driver p.
Twice the branch size for
10 fF plus one line input,
edges near 60 ps.} 2890 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2850 -300 0 0 {name=M26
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2830 -300 0 0 {name=l113 lab=na}
C {devices/lab_pin.sym} 2870 -330 2 0 {name=l114 lab=ref_p}
C {devices/lab_pin.sym} 2870 -270 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2870 -300 2 0 {name=l116 lab=vss}
T {ref_p driver n.} 2890 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3100 -500 0 0 {name=M27
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 3080 -500 0 0 {name=l117 lab=pa}
C {devices/lab_pin.sym} 3120 -530 2 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 3120 -470 2 0 {name=l119 lab=ref_n}
C {devices/lab_pin.sym} 3120 -500 2 0 {name=l120 lab=vdd}
T {ref_n driver p.
Same as M25.} 3140 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3100 -300 0 0 {name=M28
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l121 lab=pa}
C {devices/lab_pin.sym} 3120 -330 2 0 {name=l122 lab=ref_n}
C {devices/lab_pin.sym} 3120 -270 2 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3120 -300 2 0 {name=l124 lab=vss}
T {ref_n driver n.} 3140 -280 0 0 0.2 0.2 {}

C {devices/capa.sym} 0 0 0 0 {name=C4 m=1 value=3f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l125 lab=a1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l126 lab=vss}
T {wire est. a1} 20 -20 0 0 0.2 0.2 {}

C {devices/capa.sym} 250 0 0 0 {name=C5 m=1 value=3f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l127 lab=o1}
C {devices/lab_pin.sym} 250 30 0 0 {name=l128 lab=vss}
T {wire est. o1} 270 -20 0 0 0.2 0.2 {}

C {devices/capa.sym} 500 0 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l129 lab=sb}
C {devices/lab_pin.sym} 500 30 0 0 {name=l130 lab=vss}
T {wire est. sb} 520 -20 0 0 0.2 0.2 {}


C {devices/capa.sym} 1050 0 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l133 lab=s}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l134 lab=vss}
T {wire est. s} 1070 -20 0 0 0.2 0.2 {}

C {devices/capa.sym} 1350 0 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l135 lab=t}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l136 lab=vss}
T {wire est. t} 1370 -20 0 0 0.2 0.2 {}

C {devices/capa.sym} 1600 0 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l137 lab=pa}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l138 lab=vss}
T {wire est. pa} 1620 -20 0 0 0.2 0.2 {}

C {devices/capa.sym} 1850 0 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 1850 -30 0 0 {name=l139 lab=nx}
C {devices/lab_pin.sym} 1850 30 0 0 {name=l140 lab=vss}
T {wire est. nx} 1870 -20 0 0 0.2 0.2 {}

C {devices/capa.sym} 2100 0 0 0 {name=C12 m=1 value=2f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l141 lab=na}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l142 lab=vss}
T {wire est. na} 2120 -20 0 0 0.2 0.2 {}


