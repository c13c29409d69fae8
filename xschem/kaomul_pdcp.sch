v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaomul_pdcp  phase detector, charge pump, loop capacitor} -1200 -300 0 0 0.5 0.5 {}
T {Pump units per band are kcp x (7 + 2 (1 - band[0]) + 4 (1 - band[1]) + 8 (1 - band[2])), 21 at band 0 down to 7 at band 7. The units fall as the band rises because the line's delay slope grows with the band capacitance.} -1200 -240 0 0 0.25 0.25 {}
T {Sources are driven rail to rail, so an idle leg holds no tail charge for vctl.} -1200 -210 0 0 0.25 0.25 {}
C {devices/ipin.sym} -1200 0 0 0 {name=p1 lab=pd_ref}
C {devices/ipin.sym} -1200 40 0 0 {name=p2 lab=pd_fb}
C {devices/ipin.sym} -1200 80 0 0 {name=p3 lab=pd_end}
C {devices/ipin.sym} -1200 120 0 0 {name=p4 lab=pd_first}
C {devices/ipin.sym} -1200 160 0 0 {name=p5 lab=arm}
C {devices/ipin.sym} -1200 200 0 0 {name=p6 lab=preset}
C {devices/ipin.sym} -1200 240 0 0 {name=p7 lab=on_fb}
C {devices/ipin.sym} -1200 280 0 0 {name=p8 lab=slip_clr}
C {devices/ipin.sym} -1200 320 0 0 {name=p9 lab=band[0]}
C {devices/ipin.sym} -1200 360 0 0 {name=p10 lab=band[1]}
C {devices/ipin.sym} -1200 400 0 0 {name=p11 lab=band[2]}
C {devices/iopin.sym} -1200 440 0 0 {name=p12 lab=vctl}
C {devices/iopin.sym} -1200 480 0 0 {name=p13 lab=icp_n}
C {devices/iopin.sym} -1200 520 0 0 {name=p14 lab=icp_p}
C {devices/opin.sym} -1200 560 0 0 {name=p15 lab=slip}
C {devices/iopin.sym} -1200 600 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -1200 640 0 0 {name=p17 lab=vss}
C {devices/code_shown.sym} -1200 700 0 0 {name=PUMP only_toplevel=false value=".param kcp=1"}
T {kcp scales every pump leg. A unit carries icp_n / 2, 2.6 to 7.6 uA across the window at tt. Inside the acceptance window alpha stays between 0.08 and 0.35 at 100 to 200 MHz at every corner. Smaller units on a smaller capacitor gave the same alpha, but their switching charge set a static error near 90 ps.} -1200 780 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xfarm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=pd_ref}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=arm}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=arm}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=armq}
T {arm retimed on pd_ref, cleared at once} -60 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=xfup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 -20 0 0 {name=l5 lab=pd_ref}
C {devices/lab_pin.sym} 310 0 0 0 {name=l6 lab=armq}
C {devices/lab_pin.sym} 310 20 0 0 {name=l7 lab=rstb}
C {devices/lab_pin.sym} 490 -20 0 0 {name=l8 lab=up}
T {UP flop} 340 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 0 0 0 {name=xfdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 710 -20 0 0 {name=l9 lab=pd_fb}
C {devices/lab_pin.sym} 710 0 0 0 {name=l10 lab=armq}
C {devices/lab_pin.sym} 710 20 0 0 {name=l11 lab=rstb}
C {devices/lab_pin.sym} 890 -20 0 0 {name=l12 lab=dn}
T {DN flop} 740 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 0 0 0 {name=xfdum VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 -20 0 0 {name=l13 lab=pd_fb}
C {devices/lab_pin.sym} 1110 0 0 0 {name=l14 lab=lo}
C {devices/lab_pin.sym} 1110 20 0 0 {name=l15 lab=lo}
C {devices/lab_pin.sym} 1290 -20 0 0 {name=l16 lab=dum_q}
T {dummy clock pin, pd_fb loaded as pd_ref} 1140 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 0 0 0 {name=xftup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1510 -20 0 0 {name=l17 lab=first_d}
C {devices/lab_pin.sym} 1510 0 0 0 {name=l18 lab=tup_d}
C {devices/lab_pin.sym} 1510 20 0 0 {name=l19 lab=busy}
C {devices/lab_pin.sym} 1690 -20 0 0 {name=l20 lab=tup}
T {UP time-out at pd_first} 1540 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2000 0 0 0 {name=xftdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1910 -20 0 0 {name=l21 lab=end_d}
C {devices/lab_pin.sym} 1910 0 0 0 {name=l22 lab=tdn_d}
C {devices/lab_pin.sym} 1910 20 0 0 {name=l23 lab=busy}
C {devices/lab_pin.sym} 2090 -20 0 0 {name=l24 lab=tdn}
T {DN time-out at pd_end} 1940 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2400 0 0 0 {name=xfslip VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2310 -20 0 0 {name=l25 lab=tout}
C {devices/lab_pin.sym} 2310 0 0 0 {name=l26 lab=hi}
C {devices/lab_pin.sym} 2310 20 0 0 {name=l27 lab=slip_rb}
C {devices/lab_pin.sym} 2490 -20 0 0 {name=l28 lab=slip}
T {sticky slip, slip_clr resets} 2340 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 300 0 0 {name=xnboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 280 0 0 {name=l29 lab=up}
C {devices/lab_pin.sym} -60 320 0 0 {name=l30 lab=dn}
C {devices/lab_pin.sym} 60 300 0 0 {name=l31 lab=both_b}
T {both set} -40 330 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 400 300 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 280 0 0 {name=l32 lab=both_d}
C {devices/lab_pin.sym} 340 320 0 0 {name=l33 lab=armq}
C {devices/lab_pin.sym} 460 300 0 0 {name=l34 lab=rstb}
T {reset, also while disarmed} 360 330 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 800 300 0 0 {name=xbusy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 280 0 0 {name=l35 lab=up}
C {devices/lab_pin.sym} 740 320 0 0 {name=l36 lab=dn}
C {devices/lab_pin.sym} 860 300 0 0 {name=l37 lab=busy}
T {time-outs held reset while idle} 760 330 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 300 0 0 {name=xpass VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 280 0 0 {name=l38 lab=tup}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l39 lab=tdn}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l40 lab=pass}
T {time-out blanks both legs} 1160 330 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1600 300 0 0 {name=xupg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1540 280 0 0 {name=l41 lab=up}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l42 lab=pass}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l43 lab=up_b}
T {UP gate} 1560 330 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2400 300 0 0 {name=xdng VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 280 0 0 {name=l47 lab=dn}
C {devices/lab_pin.sym} 2340 320 0 0 {name=l48 lab=pass}
C {devices/lab_pin.sym} 2460 300 0 0 {name=l49 lab=dn_b}
T {DN gate} 2360 330 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 2800 300 0 0 {name=xtout VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2740 280 0 0 {name=l50 lab=tup}
C {devices/lab_pin.sym} 2740 320 0 0 {name=l51 lab=tdn}
C {devices/lab_pin.sym} 2860 300 0 0 {name=l52 lab=tout}
T {either time-out} 2760 330 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 3200 300 0 0 {name=xpre VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3140 280 0 0 {name=l53 lab=preset}
C {devices/lab_pin.sym} 3140 320 0 0 {name=l54 lab=on_fb}
C {devices/lab_pin.sym} 3260 300 0 0 {name=l55 lab=pre_b}
T {preset only on fallback} 3160 330 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 0 600 0 0 {name=xtupd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 560 0 0 {name=l56 lab=dn}
C {devices/lab_pin.sym} -60 600 0 0 {name=l57 lab=up}
C {devices/lab_pin.sym} -60 640 0 0 {name=l58 lab=rstb}
C {devices/lab_pin.sym} 60 600 0 0 {name=l59 lab=tup_d}
T {UP alone, not in reset} -40 660 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 400 600 0 0 {name=xtdnd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 560 0 0 {name=l60 lab=up}
C {devices/lab_pin.sym} 340 600 0 0 {name=l61 lab=dn}
C {devices/lab_pin.sym} 340 640 0 0 {name=l62 lab=rstb}
C {devices/lab_pin.sym} 460 600 0 0 {name=l63 lab=tdn_d}
T {DN alone, not in reset} 360 660 0 0 0.2 0.2 {}
C {sky130_stdcells/conb_1.sym} 800 600 0 0 {name=xtie VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 580 0 0 {name=l64 lab=hi}
C {devices/lab_pin.sym} 860 620 0 0 {name=l65 lab=lo}
T {tie cell} 760 650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 900 0 0 {name=xrd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 900 0 0 {name=l66 lab=both_b}
C {devices/lab_pin.sym} 40 900 0 0 {name=l67 lab=both_i}
C {sky130_stdcells/inv_1.sym} 300 900 0 0 {name=xrd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 900 0 0 {name=l68 lab=both_i}
C {devices/lab_pin.sym} 340 900 0 0 {name=l69 lab=both_d}
T {reset delay, overlap 0.38 ns at tt} -40 930 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 600 900 0 0 {name=xdfirst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 900 0 0 {name=l70 lab=pd_first}
C {devices/lab_pin.sym} 640 900 0 0 {name=l71 lab=first_m}
C {sky130_stdcells/dlygate4sd1_1.sym} 900 900 0 0 {name=xdend VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 900 0 0 {name=l72 lab=pd_end}
C {devices/lab_pin.sym} 940 900 0 0 {name=l73 lab=end_m}
C {sky130_stdcells/dlygate4sd1_1.sym} 1200 900 0 0 {name=xdfirst2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 900 0 0 {name=l256 lab=first_m}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l257 lab=first_d}
C {sky130_stdcells/dlygate4sd1_1.sym} 1500 900 0 0 {name=xdend2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 900 0 0 {name=l258 lab=end_m}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l259 lab=end_d}
T {Two delay gates on each time-out clock, because the UP alone or DN alone level that the time-out flop samples ends a clock to Q, an and3b and a setup time after the partner edge. The time-out then needs 300 ps or more of skew at every corner at 200 MHz.} 560 930 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 900 0 0 {name=xupi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 900 0 0 {name=l80 lab=up_b}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l81 lab=up_p}
C {sky130_stdcells/inv_4.sym} 2400 900 0 0 {name=xupdrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 900 0 0 {name=l82 lab=up_p}
C {devices/lab_pin.sym} 2440 900 0 0 {name=l83 lab=up_sw_b}
T {x4 drive for sharp source edges} 2360 930 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 2700 900 0 0 {name=xdndrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2660 900 0 0 {name=l84 lab=dn_b}
C {devices/lab_pin.sym} 2740 900 0 0 {name=l85 lab=dn_sw}
T {x4 drive, as UP} 2660 930 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3000 900 0 0 {name=xclr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2960 900 0 0 {name=l86 lab=slip_clr}
C {devices/lab_pin.sym} 3040 900 0 0 {name=l87 lab=slip_rb}
C {sky130_stdcells/inv_1.sym} 3300 900 0 0 {name=xbandb0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3260 900 0 0 {name=l88 lab=band[0]}
C {devices/lab_pin.sym} 3340 900 0 0 {name=l89 lab=band_b[0]}
C {sky130_stdcells/inv_1.sym} 3600 900 0 0 {name=xbandb1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 900 0 0 {name=l90 lab=band[1]}
C {devices/lab_pin.sym} 3640 900 0 0 {name=l91 lab=band_b[1]}
C {sky130_stdcells/inv_1.sym} 3900 900 0 0 {name=xbandb2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3860 900 0 0 {name=l92 lab=band[2]}
C {devices/lab_pin.sym} 3940 900 0 0 {name=l93 lab=band_b[2]}
T {band complements for leg gate clamps} 3260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MND L=0.5 W=1 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l94 lab=icp_n}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l95 lab=icp_n}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l97 lab=vss}
T {DN diode, two units of 5 uA} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MNCS0 L=0.5 W=1 mult=\{7*kcp\} nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l98 lab=vctl}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l99 lab=icp_n}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l100 lab=snc}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l101 lab=vss}
T {DN base leg, units as the diode, L 0.5 keeps gate charge low} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MNCS1 L=0.5 W=1 mult=\{2*kcp\} nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l102 lab=vctl}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l103 lab=gn1}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l104 lab=snc}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l105 lab=vss}
T {leg on while band[0] is low} 840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MNCS2 L=0.5 W=1 mult=\{4*kcp\} nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l106 lab=vctl}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l107 lab=gn2}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l108 lab=snc}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l109 lab=vss}
T {band[1] leg, 0.4 of base} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MNCS3 L=0.5 W=1 mult=\{8*kcp\} nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l110 lab=vctl}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l111 lab=gn3}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l112 lab=snc}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l113 lab=vss}
T {band[2] leg, 0.8 of base} 1640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MNSW L=0.15 W=8 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l114 lab=snc}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l115 lab=dn_sw}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l117 lab=vss}
T {DN source switch, 6 mV at band 0, since its drop degenerates the legs} 2040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MRNCS L=0.5 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 0 {name=l118 lab=vrep}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l119 lab=icp_n}
C {devices/lab_pin.sym} 2420 1330 0 0 {name=l120 lab=rn1}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l121 lab=vss}
T {replica DN, one unit} 2440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1300 0 0 {name=MRNSW L=0.15 W=0.53 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=l122 lab=rn1}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2820 1300 0 0 {name=l125 lab=vss}
T {replica switch on, MNSW over 15 for the same drop at band 0} 2840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1300 0 0 {name=MAA L=0.5 W=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 1270 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 3180 1300 0 0 {name=l127 lab=vrep}
C {devices/lab_pin.sym} 3220 1330 0 0 {name=l128 lab=tail}
C {devices/lab_pin.sym} 3220 1300 0 0 {name=l129 lab=vss}
T {servo pair, low Vt and wide to work down to vctl 0.6 V} 3240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1300 0 0 {name=MAB L=0.5 W=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1270 0 0 {name=l130 lab=icp_p}
C {devices/lab_pin.sym} 3580 1300 0 0 {name=l131 lab=vctl}
C {devices/lab_pin.sym} 3620 1330 0 0 {name=l132 lab=tail}
C {devices/lab_pin.sym} 3620 1300 0 0 {name=l133 lab=vss}
T {servo output trims the UP diode current} 3640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1300 0 0 {name=MTAIL L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1270 0 0 {name=l134 lab=tail}
C {devices/lab_pin.sym} 3980 1300 0 0 {name=l135 lab=icp_n}
C {devices/lab_pin.sym} 4020 1330 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 4020 1300 0 0 {name=l137 lab=vss}
T {servo tail 10 uA, UP trim range 25% either way} 4040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNGP1 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l138 lab=icp_n}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l139 lab=band_b[0]}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l140 lab=gn1}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l141 lab=vss}
T {band leg gate pass, 3 um, so the source step of the leg does not kick its gate} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNGP2 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l142 lab=icp_n}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l143 lab=band_b[1]}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l144 lab=gn2}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l145 lab=vss}
T {as MNGP1} 440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNGP3 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l146 lab=icp_n}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l147 lab=band_b[2]}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l148 lab=gn3}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l149 lab=vss}
T {as MNGP1} 840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNGO1 L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l150 lab=gn1}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l151 lab=band[0]}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l153 lab=vss}
T {off leg gate to vss, minimum} 1240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MNGO2 L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l154 lab=gn2}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l155 lab=band[1]}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l157 lab=vss}
T {as MNGO1} 1640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MNGO3 L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l158 lab=gn3}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l159 lab=band[2]}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l161 lab=vss}
T {as MNGO1} 2040 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MPGP1 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l162 lab=icp_p}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l163 lab=band_b[0]}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l164 lab=gp1}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l165 lab=vss}
T {NMOS passes the low UP bias better than PMOS} 2440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MPGP2 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l166 lab=icp_p}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l167 lab=band_b[1]}
C {devices/lab_pin.sym} 2820 1630 0 0 {name=l168 lab=gp2}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l169 lab=vss}
T {as MPGP1} 2840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1600 0 0 {name=MPGP3 L=0.15 W=3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1570 0 0 {name=l170 lab=icp_p}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l171 lab=band_b[2]}
C {devices/lab_pin.sym} 3220 1630 0 0 {name=l172 lab=gp3}
C {devices/lab_pin.sym} 3220 1600 0 0 {name=l173 lab=vss}
T {as MPGP1} 3240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1600 0 0 {name=MPCL L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1570 0 0 {name=l174 lab=spc}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=l175 lab=up_sw_b}
C {devices/lab_pin.sym} 3620 1630 0 0 {name=l176 lab=spcl}
C {devices/lab_pin.sym} 3620 1600 0 0 {name=l177 lab=vss}
T {UP source to vss when idle, cuts the legs off at once} 3640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1600 0 0 {name=MPCLS L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1570 0 0 {name=l260 lab=spcl}
C {devices/lab_pin.sym} 3980 1600 0 0 {name=l261 lab=pre_b}
C {devices/lab_pin.sym} 4020 1630 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 4020 1600 0 0 {name=l263 lab=vss}
T {opens the UP clamp during preset. A grounded UP source let the legs conduct backwards from vctl, and preset stopped 0.3 to 0.45 V short of vdd. 4 um, four times the clamp, so the clamp cuts the legs off as before. The zero-skew error at band 0 mid window moved by 1.5 ps at tt and 3 ps at ss.} 4040 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1600 0 0 {name=MPSP L=0.15 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1570 0 0 {name=l264 lab=vdd}
C {devices/lab_pin.sym} 4380 1600 0 0 {name=l265 lab=pre_b}
C {devices/lab_pin.sym} 4420 1630 0 0 {name=l266 lab=spc}
C {devices/lab_pin.sym} 4420 1600 0 0 {name=l267 lab=vdd}
T {holds the UP source at vdd during preset, so the legs push vctl up with the preset device. 4 um to carry the 21 units of band 0 with little drop. The UP switch path is left as it was, so UP and DN keep their delays.} 4440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPD L=0.5 W=1.45 mult=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l178 lab=icp_p}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l179 lab=icp_p}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l181 lab=vdd}
T {UP diode, 10 uA plus half the servo tail. W 1.45 centres the servo, vrep within 15 mV of vctl at the lock points.} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=MPCS0 L=0.5 W=2.14 mult=\{7*kcp\} nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l182 lab=vctl}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l183 lab=icp_p}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l184 lab=spc}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l185 lab=vdd}
T {UP legs 7% wider than the replica unit. The servo matches UP to DN in DC, and the wider legs make up the charge that the source-switched UP legs lose at turn-on, 6 to 10% of the overlap at every corner.} 440 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1900 0 0 {name=MPCS1 L=0.5 W=2.14 mult=\{2*kcp\} nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l186 lab=vctl}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l187 lab=gp1}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l188 lab=spc}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l189 lab=vdd}
T {band[0] leg} 840 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=MPCS2 L=0.5 W=2.14 mult=\{4*kcp\} nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l190 lab=vctl}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l191 lab=gp2}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l192 lab=spc}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l193 lab=vdd}
T {band[1] leg} 1240 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=MPCS3 L=0.5 W=2.14 mult=\{8*kcp\} nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1930 0 0 {name=l194 lab=vctl}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l195 lab=gp3}
C {devices/lab_pin.sym} 1620 1870 0 0 {name=l196 lab=spc}
C {devices/lab_pin.sym} 1620 1900 0 0 {name=l197 lab=vdd}
T {band[2] leg} 1640 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1900 0 0 {name=MPSW L=0.15 W=16 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1930 0 0 {name=l198 lab=spc}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l199 lab=up_sw_b}
C {devices/lab_pin.sym} 2020 1870 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 2020 1900 0 0 {name=l201 lab=vdd}
T {UP source switch, 10 mV at band 0, as MNSW} 2040 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1900 0 0 {name=MRPCS L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1930 0 0 {name=l202 lab=vrep}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l203 lab=icp_p}
C {devices/lab_pin.sym} 2420 1870 0 0 {name=l204 lab=rp1}
C {devices/lab_pin.sym} 2420 1900 0 0 {name=l205 lab=vdd}
T {replica UP, one unit} 2440 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1900 0 0 {name=MRPSW L=0.15 W=1.07 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1930 0 0 {name=l206 lab=rp1}
C {devices/lab_pin.sym} 2780 1900 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2820 1870 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 2820 1900 0 0 {name=l209 lab=vdd}
T {replica switch on, MPSW over 15 for the same drop at band 0} 2840 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1900 0 0 {name=MNCL L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1930 0 0 {name=l210 lab=snc}
C {devices/lab_pin.sym} 3180 1900 0 0 {name=l211 lab=dn_sw}
C {devices/lab_pin.sym} 3220 1870 0 0 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 3220 1900 0 0 {name=l213 lab=vdd}
T {DN source to vdd when idle, cuts the legs off at once} 3240 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1900 0 0 {name=MPGO1 L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1930 0 0 {name=l214 lab=gp1}
C {devices/lab_pin.sym} 3580 1900 0 0 {name=l215 lab=band_b[0]}
C {devices/lab_pin.sym} 3620 1870 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 3620 1900 0 0 {name=l217 lab=vdd}
T {off leg gate to vdd, minimum} 3640 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1900 0 0 {name=MPGO2 L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1930 0 0 {name=l218 lab=gp2}
C {devices/lab_pin.sym} 3980 1900 0 0 {name=l219 lab=band_b[1]}
C {devices/lab_pin.sym} 4020 1870 0 0 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 4020 1900 0 0 {name=l221 lab=vdd}
T {as MPGO1} 4040 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1900 0 0 {name=MPGO3 L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1930 0 0 {name=l222 lab=gp3}
C {devices/lab_pin.sym} 4380 1900 0 0 {name=l223 lab=band_b[2]}
C {devices/lab_pin.sym} 4420 1870 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 4420 1900 0 0 {name=l225 lab=vdd}
T {as MPGO1} 4440 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1900 0 0 {name=MPRE L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1930 0 0 {name=l226 lab=vctl}
C {devices/lab_pin.sym} 4780 1900 0 0 {name=l227 lab=pre_b}
C {devices/lab_pin.sym} 4820 1870 0 0 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 4820 1900 0 0 {name=l229 lab=vdd}
T {preset, 1 pF to vdd in about 5 ns, L 0.5 for low leakage} 4840 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2300 0 0 {name=CLOOP model=cap_mim_m3_1 W=40.6 L=40.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l230 lab=vctl}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l231 lab=vss}
T {loop capacitor 3.3 pF, alpha 0.08 to 0.35 over bands and corners} 30 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2300 0 0 {name=CBN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2270 0 0 {name=l232 lab=icp_n}
C {devices/lab_pin.sym} 400 2330 0 0 {name=l233 lab=vss}
T {1.3 pF holds DN bias against source kicks} 430 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2300 0 0 {name=CBP model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2270 0 0 {name=l234 lab=icp_p}
C {devices/lab_pin.sym} 800 2330 0 0 {name=l235 lab=vdd}
T {1.3 pF holds UP bias against source kicks and is the servo dominant pole, settling in 10 to 20 ns} 830 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2300 0 0 {name=CW10 m=1 value=3f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l236 lab=vrep}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=l237 lab=vss}
T {wire est. vrep. No capacitor on vrep. The replica would have to slew one whenever vctl moves, and the servo takes that current from every UP leg.} 1230 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2300 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 1600 2270 0 0 {name=l238 lab=vctl}
C {devices/lab_pin.sym} 1600 2330 0 0 {name=l239 lab=vss}
T {wire est. vctl} 1630 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2300 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 2000 2270 0 0 {name=l240 lab=up_sw_b}
C {devices/lab_pin.sym} 2000 2330 0 0 {name=l241 lab=vss}
T {wire est.} 2030 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2300 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 2400 2270 0 0 {name=l242 lab=dn_sw}
C {devices/lab_pin.sym} 2400 2330 0 0 {name=l243 lab=vss}
T {wire est.} 2430 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 2300 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 2800 2270 0 0 {name=l244 lab=pd_ref}
C {devices/lab_pin.sym} 2800 2330 0 0 {name=l245 lab=vss}
T {wire est.} 2830 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 2300 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 3200 2270 0 0 {name=l246 lab=pd_fb}
C {devices/lab_pin.sym} 3200 2330 0 0 {name=l247 lab=vss}
T {wire est., as pd_ref} 3230 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 2300 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 3600 2270 0 0 {name=l248 lab=pd_first}
C {devices/lab_pin.sym} 3600 2330 0 0 {name=l249 lab=vss}
T {wire est.} 3630 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 2300 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 4000 2270 0 0 {name=l250 lab=pd_end}
C {devices/lab_pin.sym} 4000 2330 0 0 {name=l251 lab=vss}
T {wire est.} 4030 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 2300 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 4400 2270 0 0 {name=l252 lab=icp_n}
C {devices/lab_pin.sym} 4400 2330 0 0 {name=l253 lab=vss}
T {wire est.} 4430 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 2300 0 0 {name=CW9 m=1 value=5f footprint=1206 device="wire est."}
C {devices/lab_pin.sym} 4800 2270 0 0 {name=l254 lab=icp_p}
C {devices/lab_pin.sym} 4800 2330 0 0 {name=l255 lab=vss}
T {wire est.} 4830 2340 0 0 0.2 0.2 {}
