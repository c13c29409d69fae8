v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kaomul_duty duty-cycle monitor on clk_out} -300 -800 0 0 0.4 0.4 {}
T {The sensing inverter's output averages to vdd times one less the duty.
Two RC poles leave 4.3 mV of ripple at 400 MHz at tt and 7.8 mV at ff, under the hysteresis.
The filter settles with a 28 ns tail at ss, and the last flag edge comes by 206 ns there.
The window is 0.45 and 0.55 of vdd from one divider, so it tracks the average.
duty_lo is high below 45% duty and duty_hi above 55%, both asynchronous.
Each comparator adds about 0.5% of duty of hysteresis either side of its threshold.} -300 -750 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk_out}
C {opin.sym} -400 -580 0 0 {name=p2 lab=duty_lo}
C {opin.sym} -400 -560 0 0 {name=p3 lab=duty_hi}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSP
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
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {sensing p 0.84/0.15 against n 0.5/0.15 sets equal
delays on clk_out's 130 ps edges at ss. A wider p
shortens the low phase of sn there by 2% of duty.} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSN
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {n 0.5/0.15, 2 fF with MSP on clk_out} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -100 0 0 {name=R1
L=27
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -130 0 0 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 400 -70 0 0 {name=l10 sig_type=std_logic lab=f1}
C {lab_pin.sym} 380 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
T {200 kohm, about 60 times the inverter's
on-resistance, first pole with C1 at 10.6 ns} 430 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l12 sig_type=std_logic lab=f1}
C {lab_pin.sym} 600 -70 0 0 {name=l13 sig_type=std_logic lab=vss}
T {5x5 um, 53 fF} 630 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 -100 0 0 {name=R2
L=30
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -130 0 0 {name=l14 sig_type=std_logic lab=f1}
C {lab_pin.sym} 800 -70 0 0 {name=l15 sig_type=std_logic lab=filt}
C {lab_pin.sym} 780 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {221 kohm, second pole} 830 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l17 sig_type=std_logic lab=filt}
C {lab_pin.sym} 1000 -70 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2x2 um, 9 fF, the comparator
gates on filt add several times that} 1030 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 -300 0 0 {name=RDA
L=93.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -270 0 0 {name=l20 sig_type=std_logic lab=r_lo}
C {lab_pin.sym} 1280 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
T {divider 295 kohm, about 2.7 uA, on 0.69 um
poly, 4.6 times the area of 0.35 um for half the sigma} 1330 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 -200 0 0 {name=RDB
L=20.8
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l22 sig_type=std_logic lab=r_lo}
C {lab_pin.sym} 1300 -170 0 0 {name=l23 sig_type=std_logic lab=r_hi}
C {lab_pin.sym} 1280 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {65.5 kohm, two ninths of RDA,
r_lo 0.55 and r_hi 0.45 of vdd} 1330 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 -100 0 0 {name=RDC
L=93.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -130 0 0 {name=l25 sig_type=std_logic lab=r_hi}
C {lab_pin.sym} 1300 -70 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -100 0 0 {name=l27 sig_type=std_logic lab=vss}
T {as RDA} 1330 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 -300 0 0 {name=RB
L=80
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -330 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -270 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1680 -300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {bias 590 kohm,
about 1.8 uA at tt} 1730 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MB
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
C {lab_pin.sym} 1720 -130 0 1 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1680 -100 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 -70 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l34 sig_type=std_logic lab=vss}
T {bias diode 0.42/1,
the comparator tails' size} 1760 -120 0 0 0.2 0.2 {}
C {kaomul_duty_cmp.sym} 2200 -300 0 0 {name=xlo}
C {lab_pin.sym} 2100 -340 0 0 {name=l35 sig_type=std_logic lab=filt}
C {lab_pin.sym} 2100 -320 0 0 {name=l36 sig_type=std_logic lab=r_lo}
C {lab_pin.sym} 2300 -340 0 1 {name=l37 sig_type=std_logic lab=duty_lo}
C {lab_pin.sym} 2100 -300 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2100 -280 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -280 0 1 {name=l40 sig_type=std_logic lab=vss}
T {duty_lo while the average is above r_lo} 2100 -420 0 0 0.2 0.2 {}
C {kaomul_duty_cmp.sym} 2200 -100 0 0 {name=xhi}
C {lab_pin.sym} 2100 -140 0 0 {name=l41 sig_type=std_logic lab=r_hi}
C {lab_pin.sym} 2100 -120 0 0 {name=l42 sig_type=std_logic lab=filt}
C {lab_pin.sym} 2300 -140 0 1 {name=l43 sig_type=std_logic lab=duty_hi}
C {lab_pin.sym} 2100 -100 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2100 -80 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -80 0 1 {name=l46 sig_type=std_logic lab=vss}
T {duty_hi while the average is below r_hi} 2100 -220 0 0 0.2 0.2 {}
T {wire est.} -300 200 0 0 0.2 0.2 {}
C {capa.sym} -300 300 0 0 {name=Cwi m=1 value=5f footprint=1206 device="wire est. clk_out"}
C {lab_pin.sym} -300 270 0 0 {name=l47 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} -300 330 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} -200 300 0 0 {name=Cws m=1 value=2f footprint=1206 device="wire est. sn"}
C {lab_pin.sym} -200 270 0 0 {name=l49 sig_type=std_logic lab=sn}
C {lab_pin.sym} -200 330 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} -100 300 0 0 {name=Cwf m=1 value=2f footprint=1206 device="wire est. filt"}
C {lab_pin.sym} -100 270 0 0 {name=l51 sig_type=std_logic lab=filt}
C {lab_pin.sym} -100 330 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 0 300 0 0 {name=Cwl m=1 value=2f footprint=1206 device="wire est. r_lo"}
C {lab_pin.sym} 0 270 0 0 {name=l53 sig_type=std_logic lab=r_lo}
C {lab_pin.sym} 0 330 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 100 300 0 0 {name=Cwh m=1 value=2f footprint=1206 device="wire est. r_hi"}
C {lab_pin.sym} 100 270 0 0 {name=l55 sig_type=std_logic lab=r_hi}
C {lab_pin.sym} 100 330 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 200 300 0 0 {name=Cwb m=1 value=2f footprint=1206 device="wire est. vbn"}
C {lab_pin.sym} 200 270 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 200 330 0 0 {name=l58 sig_type=std_logic lab=vss}
