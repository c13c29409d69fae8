v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Line bias, pump reference and control window} -400 -560 0 0 0.4 0.4 {}
T {24/0.5 lvt follower, conducts across the whole
window so the delay slope has no dead zone} -400 -200 0 0 0.2 0.2 {}
T {RD 1.41/1.6 um xhigh po (about 2.4 kohm) sets the
vctl gain of the reference} -400 140 0 0 0.2 0.2 {}
T {RF 1.41/20 um xhigh po (about 30 kohm) from the diode to vss is
the floor current and the start-up path. It bounds
the delay at low vctl and leaves no zero-current state.} 0 140 0 0 0.2 0.2 {}
T {diodes 12/0.3 p and 6/0.3 n at 50 to 230 uA put the vbp
and vbn poles near 70 MHz or more at every corner,
over 5 times the loop bandwidth. Twice min L as the line.} 0 -440 0 0 0.2 0.2 {}
T {pump mirrors 0.84/0.3 and 0.42/0.3, 0.07 of the
diodes, 10 uA mid window} 600 -440 0 0 0.2 0.2 {}
T {divider 60 um xhigh po (about 340 kohm), 5 uA.
Full window at 2 vdd/3 and vdd/3, acceptance
window at 0.58 vdd and 0.38 vdd. 0.38 gives adjacent
bands 10% overlap at ss, and holds the ff loop gain
under the bandwidth limit.} 1000 -200 0 0 0.2 0.2 {}
T {wire est.} 700 140 0 0 0.2 0.2 {}
C {ipin.sym} -400 -520 0 0 {name=p1 lab=vctl}
C {opin.sym} -250 -520 0 0 {name=p2 lab=vbn}
C {opin.sym} -250 -500 0 0 {name=p3 lab=vbp}
C {opin.sym} -250 -480 0 0 {name=p4 lab=icp_n}
C {opin.sym} -250 -460 0 0 {name=p5 lab=icp_p}
C {opin.sym} -250 -440 0 0 {name=p6 lab=win_hi}
C {opin.sym} -250 -420 0 0 {name=p7 lab=win_lo}
C {opin.sym} -250 -400 0 0 {name=p10 lab=acc_hi}
C {opin.sym} -250 -380 0 0 {name=p11 lab=acc_lo}
C {iopin.sym} -400 -500 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -100 0 0 {name=M1
W=24
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -180 -130 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=vctl}
C {lab_pin.sym} -180 -70 0 0 {name=l3 lab=sd}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} -180 60 0 0 {name=RD
L=1.6
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} -180 30 0 0 {name=l5 lab=sd}
C {lab_pin.sym} -180 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -200 60 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 100 60 0 0 {name=RF
L=20
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 30 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 100 90 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 80 60 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
W=12
L=0.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2
W=12
L=0.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 220 -270 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 220 -300 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN2
W=6
L=0.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 180 -100 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 220 -70 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP3
W=0.84
L=0.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 620 -270 0 0 {name=l25 lab=icp_n}
C {lab_pin.sym} 620 -300 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN3
W=0.42
L=0.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 0 {name=l27 lab=icp_p}
C {lab_pin.sym} 780 -100 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 820 -70 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l30 lab=vss}
C {capa.sym} 700 60 0 0 {name=CWN m=1 value=10f}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=icp_n}
C {lab_pin.sym} 700 90 0 0 {name=l32 lab=vss}
C {capa.sym} 800 60 0 0 {name=CWP m=1 value=10f}
C {lab_pin.sym} 800 30 0 0 {name=l33 lab=icp_p}
C {lab_pin.sym} 800 90 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -300 0 0 {name=RT
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1100 -270 0 0 {name=l36 lab=th}
C {lab_pin.sym} 1080 -300 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -200 0 0 {name=RMA
L=5.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -230 0 0 {name=l38 lab=th}
C {lab_pin.sym} 1100 -170 0 0 {name=l39 lab=ah}
C {lab_pin.sym} 1080 -200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -200 0 0 {name=RMB
L=12
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l56 lab=ah}
C {lab_pin.sym} 1200 -170 0 0 {name=l57 lab=al}
C {lab_pin.sym} 1180 -200 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -200 0 0 {name=RMC
L=2.8
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l59 lab=al}
C {lab_pin.sym} 1300 -170 0 0 {name=l60 lab=tl}
C {lab_pin.sym} 1280 -200 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -100 0 0 {name=RB
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -130 0 0 {name=l41 lab=tl}
C {lab_pin.sym} 1100 -70 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1080 -100 0 0 {name=l43 lab=vss}
C {kaomul_bias_cmp.sym} 1400 -300 0 0 {name=xhi}
C {lab_pin.sym} 1300 -340 0 0 {name=l44 lab=vctl}
C {lab_pin.sym} 1300 -320 0 0 {name=l45 lab=th}
C {lab_pin.sym} 1500 -340 0 1 {name=l46 lab=win_hi}
C {lab_pin.sym} 1300 -300 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 1300 -280 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1500 -280 0 1 {name=l49 lab=vss}
C {kaomul_bias_cmp.sym} 1400 -100 0 0 {name=xlo}
C {lab_pin.sym} 1300 -140 0 0 {name=l50 lab=tl}
C {lab_pin.sym} 1300 -120 0 0 {name=l51 lab=vctl}
C {lab_pin.sym} 1500 -140 0 1 {name=l52 lab=win_lo}
C {lab_pin.sym} 1300 -100 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 1300 -80 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1500 -80 0 1 {name=l55 lab=vss}
T {acceptance pair, the same comparator} 1300 40 0 0 0.2 0.2 {}
C {kaomul_bias_cmp.sym} 1400 100 0 0 {name=xah}
C {lab_pin.sym} 1300 60 0 0 {name=l62 lab=vctl}
C {lab_pin.sym} 1300 80 0 0 {name=l63 lab=ah}
C {lab_pin.sym} 1500 60 0 1 {name=l64 lab=acc_hi}
C {lab_pin.sym} 1300 100 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1300 120 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1500 120 0 1 {name=l67 lab=vss}
C {kaomul_bias_cmp.sym} 1400 300 0 0 {name=xal}
C {lab_pin.sym} 1300 260 0 0 {name=l68 lab=al}
C {lab_pin.sym} 1300 280 0 0 {name=l69 lab=vctl}
C {lab_pin.sym} 1500 260 0 1 {name=l70 lab=acc_lo}
C {lab_pin.sym} 1300 300 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 1300 320 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1500 320 0 1 {name=l73 lab=vss}
T {Slew boost. Above the window the pump reference gets three
more mirror units, so vctl leaves preset four times faster.
Inside the window the boost is off and alpha is unchanged.} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MP4
W=2.52
L=0.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 450 0 0 {name=lMP4d lab=bst}
C {lab_pin.sym} 580 420 0 0 {name=lMP4g lab=vbp}
C {lab_pin.sym} 620 390 0 0 {name=lMP4s lab=vdd}
C {lab_pin.sym} 620 420 0 1 {name=lMP4b lab=vdd}
T {3 x MP3} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 420 0 0 {name=MPS
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 450 0 0 {name=lMPSd lab=icp_n}
C {lab_pin.sym} 780 420 0 0 {name=lMPSg lab=whb}
C {lab_pin.sym} 820 390 0 0 {name=lMPSs lab=bst}
C {lab_pin.sym} 820 420 0 1 {name=lMPSb lab=vdd}
T {boost switch} 840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=MPI
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 450 0 0 {name=lMPId lab=whb}
C {lab_pin.sym} 980 420 0 0 {name=lMPIg lab=win_hi}
C {lab_pin.sym} 1020 390 0 0 {name=lMPIs lab=vdd}
C {lab_pin.sym} 1020 420 0 1 {name=lMPIb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MNI
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 510 0 0 {name=lMNId lab=whb}
C {lab_pin.sym} 980 540 0 0 {name=lMNIg lab=win_hi}
C {lab_pin.sym} 1020 570 0 0 {name=lMNIs lab=vss}
C {lab_pin.sym} 1020 540 0 1 {name=lMNIb lab=vss}
T {switch driver, minimum} 1040 580 0 0 0.2 0.2 {}
