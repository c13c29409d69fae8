v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Prescaler, clk_div8 = clk_in / 8 from three TSPC divide-by-2 stages.
No reset. Each stage starts dividing on the first clk_in edges in an unknown phase,
which the edge-counting monitor does not see.} 0 -400 0 0 0.35 0.35 {}
C {devices/ipin.sym} 0 -280 0 0 {name=p1 lab=clk_in}
C {devices/opin.sym} 120 -280 0 0 {name=p2 lab=clk_div8}
C {devices/iopin.sym} 0 -250 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -220 0 1 {name=p4 lab=vss}
C {kaomul_presc_tspc.sym} 100 -100 0 0 {name=xd0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=clk_in}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l2 lab=c2}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l4 lab=vss}
C {kaomul_presc_tspc.sym} 400 -100 0 0 {name=xd1}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l5 lab=c2}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l6 lab=c4}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l8 lab=vss}
C {kaomul_presc_tspc.sym} 700 -100 0 0 {name=xd2}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l9 lab=c4}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l10 lab=clk_div8}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l12 lab=vss}
T {Same stage three times. The later stages run slower than they could,
and their power is small beside the first.} 0 0 0 0 0.25 0.25 {}
C {devices/capa.sym} 260 -40 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l13 lab=c2}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l14 lab=vss}
C {devices/capa.sym} 560 -40 0 0 {name=Cw4 m=1 value=1f}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l15 lab=c4}
C {devices/lab_pin.sym} 560 -10 0 1 {name=l16 lab=vss}
T {wire est. 1 fF
stage to stage} 280 -60 0 0 0.2 0.2 {}
