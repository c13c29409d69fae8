v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fallback ring oscillator} 0 -620 0 0 0.5 0.5 {}
T {The ring runs at 50 MHz and a toggle flop halves it, so clk_ring has 50% duty
whatever the rise and fall imbalance of the starved stages.
The poly resistor is the start-up path. It conducts from any vdd, so the bias has
no zero current state, and five inverting stages have no stable DC point.} 0 -580 0 0 0.25 0.25 {}
C {devices/opin.sym} 40 -460 0 0 {name=p1 lab=clk_ring}
C {devices/iopin.sym} 40 -430 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 40 -400 0 0 {name=p3 lab=vss}
T {bias} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -240 0 0 {name=R1
W=0.35
L=61
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 -210 0 1 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l3 lab=vss}
T {0.35 x 61 xhigh poly, 373 kohm, 2.6 uA at tt (0.97 V across it).
Its -2.5e-3 per K offsets the corner spread. The high corner
at 125 C and the low corner at -40 C land within 10%.} 130 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=MN1
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l7 lab=vss}
T {1 x 4 diode, matches the starving NMOS} 130 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -120 0 0 {name=MN2
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l11 lab=vss}
T {1 x 4 mirror, 1:1 into the PMOS diode} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -240 0 0 {name=MP1
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l12 lab=vbp}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l15 lab=vbp}
T {2 x 2 diode, matches the starving PMOS} 560 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -200 0 0 {name=C1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l17 lab=vss}
C {devices/capa.sym} 800 -200 0 0 {name=C2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l19 lab=vdd}
T {wire est. bias lines to six stages} 680 -150 0 0 0.2 0.2 {}
T {ring} 0 40 0 0 0.3 0.3 {}
C {kaomul_ring_stage.sym} 100 140 0 0 {name=x1}
C {devices/lab_pin.sym} 50 140 0 0 {name=l20 lab=r5}
C {devices/lab_pin.sym} 150 140 0 1 {name=l21 lab=r1}
C {devices/lab_pin.sym} 50 160 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 50 120 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 100 90 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 100 190 0 1 {name=l25 lab=vss}
C {kaomul_ring_stage.sym} 300 140 0 0 {name=x2}
C {devices/lab_pin.sym} 250 140 0 0 {name=l26 lab=r1}
C {devices/lab_pin.sym} 350 140 0 1 {name=l27 lab=r2}
C {devices/lab_pin.sym} 250 160 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 250 120 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 300 90 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 300 190 0 1 {name=l31 lab=vss}
C {kaomul_ring_stage.sym} 500 140 0 0 {name=x3}
C {devices/lab_pin.sym} 450 140 0 0 {name=l32 lab=r2}
C {devices/lab_pin.sym} 550 140 0 1 {name=l33 lab=r3}
C {devices/lab_pin.sym} 450 160 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 450 120 0 0 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 500 90 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 500 190 0 1 {name=l37 lab=vss}
C {kaomul_ring_stage.sym} 700 140 0 0 {name=x4}
C {devices/lab_pin.sym} 650 140 0 0 {name=l38 lab=r3}
C {devices/lab_pin.sym} 750 140 0 1 {name=l39 lab=r4}
C {devices/lab_pin.sym} 650 160 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 650 120 0 0 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 700 90 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 700 190 0 1 {name=l43 lab=vss}
C {kaomul_ring_stage.sym} 900 140 0 0 {name=x5}
C {devices/lab_pin.sym} 850 140 0 0 {name=l44 lab=r4}
C {devices/lab_pin.sym} 950 140 0 1 {name=l45 lab=r5}
C {devices/lab_pin.sym} 850 160 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 850 120 0 0 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 900 90 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 900 190 0 1 {name=l49 lab=vss}
T {five equal stages, each node loaded by one stage gate} 0 230 0 0 0.2 0.2 {}
T {buffer} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MP6S
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 400 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 120 370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 120 400 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 120 430 0 1 {name=l53 lab=s6p}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MP6
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 500 0 0 {name=l54 lab=r5}
C {devices/lab_pin.sym} 120 470 0 1 {name=l55 lab=s6p}
C {devices/lab_pin.sym} 120 500 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 120 530 0 1 {name=l57 lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=MN6
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 580 0 0 {name=l58 lab=r5}
C {devices/lab_pin.sym} 120 550 0 1 {name=l59 lab=b1}
C {devices/lab_pin.sym} 120 580 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 120 610 0 1 {name=l61 lab=s6n}
C {sky130_fd_pr/nfet_01v8.sym} 100 680 0 0 {name=MN6S
L=4
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 680 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 120 650 0 1 {name=l63 lab=s6n}
C {devices/lab_pin.sym} 120 680 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 120 710 0 1 {name=l65 lab=vss}
T {switches as in a ring stage, so r5 carries the same load as r1 to r4} 160 490 0 0 0.2 0.2 {}
T {starving at 2x the ring current, so b1 still swings
rail to rail at ss where the ring node is slowest} 160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MP7
L=1
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 500 0 0 {name=l66 lab=b1}
C {devices/lab_pin.sym} 820 470 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 820 500 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 820 530 0 1 {name=l69 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 800 580 0 0 {name=MN7
L=1
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 580 0 0 {name=l70 lab=b1}
C {devices/lab_pin.sym} 820 550 0 1 {name=l71 lab=b2}
C {devices/lab_pin.sym} 820 580 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 820 610 0 1 {name=l73 lab=vss}
T {1 um long, so its crowbar current on the
slow b1 edge stays near the ring current} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MP8
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l74 lab=b2}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l77 lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 580 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 580 0 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l79 lab=b3}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l81 lab=vss}
T {minimum inverter, sharp edge for the flop clock} 1260 560 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 1500 540 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 530 0 0 {name=l82 lab=b3}
C {devices/lab_pin.sym} 1410 550 0 0 {name=l83 lab=qn}
C {devices/lab_pin.sym} 1590 530 0 1 {name=l84 lab=q}
C {devices/lab_pin.sym} 1590 550 0 1 {name=l85 lab=qn}
T {toggle, divides by two for 50% duty} 1420 600 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 1750 540 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 540 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 1790 540 0 1 {name=l87 lab=clk_ring}
T {clkbuf_2 for four flop clocks and the switch input} 1680 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 800 0 0 {name=C3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 770 0 1 {name=l88 lab=b1}
C {devices/lab_pin.sym} 300 830 0 1 {name=l89 lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=C4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 770 0 1 {name=l90 lab=b2}
C {devices/lab_pin.sym} 400 830 0 1 {name=l91 lab=vss}
C {devices/capa.sym} 500 800 0 0 {name=C5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 770 0 1 {name=l92 lab=b3}
C {devices/lab_pin.sym} 500 830 0 1 {name=l93 lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=C6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 770 0 1 {name=l94 lab=q}
C {devices/lab_pin.sym} 600 830 0 1 {name=l95 lab=vss}
C {devices/capa.sym} 700 800 0 0 {name=C7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 770 0 1 {name=l96 lab=qn}
C {devices/lab_pin.sym} 700 830 0 1 {name=l97 lab=vss}
T {wire est. buffer nets} 280 860 0 0 0.2 0.2 {}
