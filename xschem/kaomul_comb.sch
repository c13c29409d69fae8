v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edge combiner. clk_line = p0 XOR p1 XOR p2 XOR p3 with p_k = tap_p[2k] AND NOT tap_p[2k+1].
Every clk_line edge is a rising tap edge, so the reference duty cycle drops out.
Each tap drives one splitter. Each pulse gate makes p_k and p_n_k, and the XNOR tree takes both.
The duty offset is the mean of the NOR and NAND skews, so splitter mismatch cancels to first order.} 0 -1100 0 0 0.35 0.35 {}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=tap_p[0]}
C {devices/ipin.sym} 0 -870 0 0 {name=p2 lab=tap_p[1]}
C {devices/ipin.sym} 0 -840 0 0 {name=p3 lab=tap_p[2]}
C {devices/ipin.sym} 0 -810 0 0 {name=p4 lab=tap_p[3]}
C {devices/ipin.sym} 0 -780 0 0 {name=p5 lab=tap_p[4]}
C {devices/ipin.sym} 0 -750 0 0 {name=p6 lab=tap_p[5]}
C {devices/ipin.sym} 0 -720 0 0 {name=p7 lab=tap_p[6]}
C {devices/ipin.sym} 0 -690 0 0 {name=p8 lab=tap_p[7]}
C {devices/ipin.sym} 0 -570 0 0 {name=p14 lab=tap_p[8]}
C {devices/ipin.sym} 0 -660 0 0 {name=p9 lab=false_clr}
C {devices/opin.sym} 160 -900 0 0 {name=p10 lab=clk_line}
C {devices/opin.sym} 160 -870 0 0 {name=p11 lab=false_2t}
C {devices/iopin.sym} 0 -630 0 1 {name=p12 lab=vdd}
C {devices/iopin.sym} 0 -600 0 1 {name=p13 lab=vss}
T {Splitters, one per tap. Tap 8 gets its own with a dummy pulse gate, so all nine taps carry one load.} 0 -480 0 0 0.3 0.3 {}
C {kaomul_comb_split.sym} 100 -400 0 0 {name=xs[8:0]}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=tap_p[8:0]}
C {devices/lab_pin.sym} 180 -430 0 1 {name=l2 lab=tn[8:0]}
C {devices/lab_pin.sym} 180 -410 0 1 {name=l3 lab=tp[8:0]}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l5 lab=vss}
C {devices/capa.sym} 300 -380 0 0 {name=Cwn[8:0] m=1 value=0.5f}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l6 lab=tn[8:0]}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l7 lab=vss}
C {devices/capa.sym} 400 -380 0 0 {name=Cwp[8:0] m=1 value=0.5f}
C {devices/lab_pin.sym} 400 -410 0 1 {name=l8 lab=tp[8:0]}
C {devices/lab_pin.sym} 400 -350 0 1 {name=l9 lab=vss}
T {wire est. 0.5 fF
splitter to gate} 430 -400 0 0 0.2 0.2 {}
T {Pulse gates} 0 -260 0 0 0.3 0.3 {}
C {kaomul_comb_pgate.sym} 100 -100 0 0 {name=xg0}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l10 lab=tp[0]}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l11 lab=tn[0]}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l12 lab=tp[1]}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l13 lab=tn[1]}
C {devices/lab_pin.sym} 180 -180 0 1 {name=l14 lab=p[0]}
C {devices/lab_pin.sym} 180 -160 0 1 {name=l15 lab=pn[0]}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l17 lab=vss}
C {kaomul_comb_pgate.sym} 400 -100 0 0 {name=xg1}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l18 lab=tp[2]}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l19 lab=tn[2]}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l20 lab=tp[3]}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l21 lab=tn[3]}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l22 lab=p[1]}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l23 lab=pn[1]}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l25 lab=vss}
C {kaomul_comb_pgate.sym} 700 -100 0 0 {name=xg2}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l26 lab=tp[4]}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l27 lab=tn[4]}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l28 lab=tp[5]}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l29 lab=tn[5]}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l30 lab=p[2]}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l31 lab=pn[2]}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l33 lab=vss}
C {kaomul_comb_pgate.sym} 1000 -100 0 0 {name=xg3}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l34 lab=tp[6]}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l35 lab=tn[6]}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l36 lab=tp[7]}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l37 lab=tn[7]}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l38 lab=p[3]}
C {devices/lab_pin.sym} 1080 -160 0 1 {name=l39 lab=pn[3]}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l41 lab=vss}
C {devices/capa.sym} 1200 -130 0 0 {name=Cwq[3:0] m=1 value=1f}
C {devices/lab_pin.sym} 1200 -160 0 1 {name=l42 lab=p[3:0]}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l43 lab=vss}
C {devices/capa.sym} 1300 -130 0 0 {name=Cwr[3:0] m=1 value=1f}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l44 lab=pn[3:0]}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l45 lab=vss}
T {wire est. 1 fF
gate to XNOR and flag} 1330 -150 0 0 0.2 0.2 {}
T {First level. An XOR and an XNOR of the same pair give the true and complement outputs.
Each gate sees its two pulses from the same state, so p0 and p1 edges take mirror paths.} 0 40 0 0 0.3 0.3 {}
C {kaomul_comb_xnor.sym} 100 200 0 0 {name=xx0}
C {devices/lab_pin.sym} 20 120 0 0 {name=l46 lab=p[0]}
C {devices/lab_pin.sym} 20 140 0 0 {name=l47 lab=pn[0]}
C {devices/lab_pin.sym} 20 160 0 0 {name=l48 lab=p[1]}
C {devices/lab_pin.sym} 20 180 0 0 {name=l49 lab=pn[1]}
C {devices/lab_pin.sym} 180 120 0 1 {name=l50 lab=x01n}
C {devices/lab_pin.sym} 20 260 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 0 {name=l52 lab=vss}
C {kaomul_comb_xor.sym} 400 200 0 0 {name=xx1}
C {devices/lab_pin.sym} 320 120 0 0 {name=l53 lab=p[0]}
C {devices/lab_pin.sym} 320 140 0 0 {name=l54 lab=pn[0]}
C {devices/lab_pin.sym} 320 160 0 0 {name=l55 lab=p[1]}
C {devices/lab_pin.sym} 320 180 0 0 {name=l56 lab=pn[1]}
C {devices/lab_pin.sym} 480 120 0 1 {name=l57 lab=x01}
C {devices/lab_pin.sym} 320 260 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 320 280 0 0 {name=l59 lab=vss}
C {kaomul_comb_xnor.sym} 700 200 0 0 {name=xx2}
C {devices/lab_pin.sym} 620 120 0 0 {name=l60 lab=p[2]}
C {devices/lab_pin.sym} 620 140 0 0 {name=l61 lab=pn[2]}
C {devices/lab_pin.sym} 620 160 0 0 {name=l62 lab=p[3]}
C {devices/lab_pin.sym} 620 180 0 0 {name=l63 lab=pn[3]}
C {devices/lab_pin.sym} 780 120 0 1 {name=l64 lab=x23n}
C {devices/lab_pin.sym} 620 260 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 620 280 0 0 {name=l66 lab=vss}
C {kaomul_comb_xor.sym} 1000 200 0 0 {name=xx3}
C {devices/lab_pin.sym} 920 120 0 0 {name=l67 lab=p[2]}
C {devices/lab_pin.sym} 920 140 0 0 {name=l68 lab=pn[2]}
C {devices/lab_pin.sym} 920 160 0 0 {name=l69 lab=p[3]}
C {devices/lab_pin.sym} 920 180 0 0 {name=l70 lab=pn[3]}
C {devices/lab_pin.sym} 1080 120 0 1 {name=l71 lab=x23}
C {devices/lab_pin.sym} 920 260 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 920 280 0 0 {name=l73 lab=vss}
C {devices/capa.sym} 1200 170 0 0 {name=Cwx[3:0] m=1 value=1f}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l74 lab=x01,x01n,x23,x23n}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l75 lab=vss}
T {wire est. 1 fF
level 1 to level 2} 1230 150 0 0 0.2 0.2 {}
T {Second level. The XNOR xx4 makes clk_b, the XOR xx5 is its load twin.} 0 340 0 0 0.3 0.3 {}
C {kaomul_comb_xnor.sym} 100 500 0 0 {name=xx4}
C {devices/lab_pin.sym} 20 420 0 0 {name=l76 lab=x01}
C {devices/lab_pin.sym} 20 440 0 0 {name=l77 lab=x01n}
C {devices/lab_pin.sym} 20 460 0 0 {name=l78 lab=x23}
C {devices/lab_pin.sym} 20 480 0 0 {name=l79 lab=x23n}
C {devices/lab_pin.sym} 180 420 0 1 {name=l80 lab=clk_b}
C {devices/lab_pin.sym} 20 560 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 20 580 0 0 {name=l82 lab=vss}
C {kaomul_comb_xor.sym} 400 500 0 0 {name=xx5}
C {devices/lab_pin.sym} 320 420 0 0 {name=l83 lab=x01}
C {devices/lab_pin.sym} 320 440 0 0 {name=l84 lab=x01n}
C {devices/lab_pin.sym} 320 460 0 0 {name=l85 lab=x23}
C {devices/lab_pin.sym} 320 480 0 0 {name=l86 lab=x23n}
C {devices/lab_pin.sym} 480 420 0 1 {name=l87 lab=clk_t}
C {devices/lab_pin.sym} 320 560 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 320 580 0 0 {name=l89 lab=vss}
C {devices/capa.sym} 600 470 0 0 {name=Cwy[1:0] m=1 value=1f}
C {devices/lab_pin.sym} 600 440 0 1 {name=l90 lab=clk_b,clk_t}
C {devices/lab_pin.sym} 600 500 0 1 {name=l91 lab=vss}
T {wire est. 1 fF} 630 450 0 0 0.2 0.2 {}
T {Output inverter and its matched dummy} 700 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 440 0 0 {name=M1
L=0.15
W=2.4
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
C {devices/lab_pin.sym} 780 440 0 0 {name=l92 lab=clk_b}
C {devices/lab_pin.sym} 820 410 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 820 440 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 820 470 0 1 {name=l95 lab=clk_line}
T {2.4/0.15 drives about 25 fF
of divider, switch and wire,
sized for equal edges} 860 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=M2
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 780 540 0 0 {name=l96 lab=clk_b}
C {devices/lab_pin.sym} 820 510 0 1 {name=l97 lab=clk_line}
C {devices/lab_pin.sym} 820 540 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 820 570 0 1 {name=l99 lab=vss}
T {1.2/0.15, at 1.0 clk_line fell
late at ss and the shortest
low phase was 596 ps} 860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 440 0 0 {name=M3
L=0.15
W=2.4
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
C {devices/lab_pin.sym} 1080 440 0 0 {name=l100 lab=clk_t}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l103 lab=clk_dum}
T {2.4/0.15 loads clk_t
as M1 loads clk_b} 1160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 540 0 0 {name=M4
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 1080 540 0 0 {name=l104 lab=clk_t}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l105 lab=clk_dum}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l107 lab=vss}
T {1.2/0.15 as M2} 1160 520 0 0 0.2 0.2 {}
T {Two-period flag. p0 and p2 overlap only when taps 4 to 7 repeat taps 0 to 3.
The and2 clocks a kit flop with D high. false_clr high holds it clear.
Three dummy gates give p1, p3 and every p_n the same kit-cell load.} 0 660 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 100 800 0 0 {name=xc0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 780 0 0 {name=l108 lab=p[0]}
C {devices/lab_pin.sym} 40 820 0 0 {name=l109 lab=p[2]}
C {devices/lab_pin.sym} 160 800 0 1 {name=l110 lab=coin}
C {sky130_stdcells/and2_1.sym} 100 920 0 0 {name=xc1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 900 0 0 {name=l111 lab=p[1]}
C {devices/lab_pin.sym} 40 940 0 0 {name=l112 lab=p[3]}
C {devices/lab_pin.sym} 160 920 0 1 {name=l113 lab=dum1}
C {sky130_stdcells/nor2_1.sym} 100 1040 0 0 {name=xc2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 1020 0 0 {name=l114 lab=pn[0]}
C {devices/lab_pin.sym} 40 1060 0 0 {name=l115 lab=pn[2]}
C {devices/lab_pin.sym} 160 1040 0 1 {name=l116 lab=dum2}
C {sky130_stdcells/nor2_1.sym} 100 1160 0 0 {name=xc3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 1140 0 0 {name=l117 lab=pn[1]}
C {devices/lab_pin.sym} 40 1180 0 0 {name=l118 lab=pn[3]}
C {devices/lab_pin.sym} 160 1160 0 1 {name=l119 lab=dum3}
C {sky130_stdcells/dfrtp_1.sym} 400 800 0 0 {name=xf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 780 0 0 {name=l120 lab=coin}
C {devices/lab_pin.sym} 310 800 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 310 820 0 0 {name=l122 lab=clr_n}
C {devices/lab_pin.sym} 490 780 0 1 {name=l123 lab=false_2t}
C {sky130_stdcells/inv_1.sym} 400 920 0 0 {name=xi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 920 0 0 {name=l124 lab=false_clr}
C {devices/lab_pin.sym} 440 920 0 1 {name=l125 lab=clr_n}
C {devices/capa.sym} 600 830 0 0 {name=Cwc m=1 value=1f}
C {devices/lab_pin.sym} 600 800 0 1 {name=l126 lab=coin}
C {devices/lab_pin.sym} 600 860 0 1 {name=l127 lab=vss}
T {wire est. 1 fF} 630 810 0 0 0.2 0.2 {}
T {Tap wires from the line's top edge, about 4 um of metal 2 each
(floor plan: the combiner row along the line's p side, each splitter
over its own tap). The riser inside the line is in its extraction.} 600 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -600 0 0 {name=Cwt[8:0] m=1 value=0.5f}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l201 lab=tap_p[8:0]}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l202 lab=vss}
T {Dummy pulse gate on tap 8, an even tap, its partner at rest low} 1300 -260 0 0 0.2 0.2 {}
C {kaomul_comb_pgate.sym} 1400 -100 0 0 {name=xgd}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l203 lab=tp[8]}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l204 lab=tn[8]}
C {devices/lab_pin.sym} 1320 -140 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1480 -180 0 1 {name=l207 lab=dm_q}
C {devices/lab_pin.sym} 1480 -160 0 1 {name=l208 lab=dm_qn}
C {devices/lab_pin.sym} 1320 -40 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l210 lab=vss}
