v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2. A nine-transistor rising-edge TSPC flop with D fed from its own qb,
and a static inverter that drives the next stage's clock.
qb toggles on each rising ck edge. The two states are the only states of the loop,
so the stage divides from the first clock edges after power-up, with an unknown phase.} 0 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -460 0 0 {name=p1 lab=ck}
C {devices/opin.sym} 120 -460 0 0 {name=p2 lab=q}
C {devices/iopin.sym} 0 -430 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -400 0 1 {name=p4 lab=vss}
T {Input latch, x = NOT qb while ck is low} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=M1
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
C {devices/lab_pin.sym} 80 -240 0 0 {name=l1 lab=qb}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l4 lab=a}
T {1.0/0.15 series pair
charges x within half
a period at 800 MHz, ss} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -130 0 0 {name=M2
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
C {devices/lab_pin.sym} 80 -130 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l6 lab=a}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=x}
T {1.0/0.15 as M1} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=M3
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
C {devices/lab_pin.sym} 80 -20 0 0 {name=l9 lab=qb}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l10 lab=x}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 120 10 0 1 {name=l12 lab=vss}
T {0.5/0.15 single device
balances the PMOS pair} 160 -40 0 0 0.2 0.2 {}
T {Precharge stage, y high while ck is low, y = NOT x after ck rises} 400 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -240 0 0 {name=M4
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
C {devices/lab_pin.sym} 480 -240 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l16 lab=y}
T {1.0/0.15 precharge in half
a period at 800 MHz} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -130 0 0 {name=M5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l18 lab=y}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l20 lab=b}
T {1.0/0.15 series pair
discharges y fast} 560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l21 lab=ck}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l22 lab=b}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 10 0 1 {name=l24 lab=vss}
T {1.0/0.15 as M5} 560 -40 0 0 0.2 0.2 {}
T {Output stage, qb = NOT y while ck is high, held while ck is low} 800 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=M7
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
C {devices/lab_pin.sym} 880 -240 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l28 lab=qb}
T {1.0/0.15 pulls qb up
against the series NMOS} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -130 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l30 lab=qb}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l32 lab=c}
T {1.0/0.15 series pair} 960 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l34 lab=c}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 10 0 1 {name=l36 lab=vss}
T {1.0/0.15 as M8} 960 -40 0 0 0.2 0.2 {}
T {Static output inverter} 1200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -240 0 0 {name=M10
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
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1320 -240 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l40 lab=q}
T {1.0/0.15 keeps the next clock
static while qb floats} 1360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -130 0 0 {name=M11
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
C {devices/lab_pin.sym} 1280 -130 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l42 lab=q}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l44 lab=vss}
T {0.5/0.15 half the PMOS} 1360 -150 0 0 0.2 0.2 {}
