v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Delay line: dummy D0, stages S1 to S8, dummy D9, band latches} -400 -700 0 0 0.4 0.4 {}
T {xs[0] is D0, xs[1] to xs[8] are S1 to S8, xs[9] is D9.
Every stage carries the same detector tap buffer, the
outputs of S2 to S7 only load it. Each tap leaves at the
line's edge and kaomul_comb loads all nine alike.} 300 -420 0 0 0.2 0.2 {}
T {kit dlxtp latches, transparent while band_en is high,
hold the band while the pump runs on the locked code} -400 -80 0 0 0.2 0.2 {}
T {Drawn in layout/kaomul_vcdl.tcl. Wire loads come from its extraction.} 800 -160 0 0 0.2 0.2 {}
T {No decoupling on vbn and vbp. The bias diodes alone
hold the starving-gate kickback, and a capacitor here
would put a pole inside the loop bandwidth.} 800 -80 0 0 0.2 0.2 {}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -620 0 0 {name=p2 lab=in_n}
C {opin.sym} -250 -640 0 0 {name=p3 lab=tap_p[0]}
C {opin.sym} -250 -620 0 0 {name=p4 lab=tap_p[1]}
C {opin.sym} -250 -600 0 0 {name=p5 lab=tap_p[2]}
C {opin.sym} -250 -580 0 0 {name=p6 lab=tap_p[3]}
C {opin.sym} -250 -560 0 0 {name=p7 lab=tap_p[4]}
C {opin.sym} -250 -540 0 0 {name=p8 lab=tap_p[5]}
C {opin.sym} -250 -520 0 0 {name=p9 lab=tap_p[6]}
C {opin.sym} -250 -500 0 0 {name=p10 lab=tap_p[7]}
C {opin.sym} -250 -480 0 0 {name=p11 lab=tap_p[8]}
C {opin.sym} -100 -640 0 0 {name=p12 lab=tap_n[0]}
C {opin.sym} -100 -620 0 0 {name=p13 lab=tap_n[1]}
C {opin.sym} -100 -600 0 0 {name=p14 lab=tap_n[2]}
C {opin.sym} -100 -580 0 0 {name=p15 lab=tap_n[3]}
C {opin.sym} -100 -560 0 0 {name=p16 lab=tap_n[4]}
C {opin.sym} -100 -540 0 0 {name=p17 lab=tap_n[5]}
C {opin.sym} -100 -520 0 0 {name=p18 lab=tap_n[6]}
C {opin.sym} -100 -500 0 0 {name=p19 lab=tap_n[7]}
C {opin.sym} -100 -480 0 0 {name=p20 lab=tap_n[8]}
C {opin.sym} 50 -640 0 0 {name=p21 lab=pd_ref}
C {opin.sym} 50 -620 0 0 {name=p22 lab=pd_first}
C {opin.sym} 50 -600 0 0 {name=p23 lab=pd_fb}
C {opin.sym} 50 -580 0 0 {name=p24 lab=pd_end}
C {ipin.sym} -400 -580 0 0 {name=p25 lab=band[0]}
C {ipin.sym} -400 -560 0 0 {name=p26 lab=band[1]}
C {ipin.sym} -400 -540 0 0 {name=p27 lab=band[2]}
C {ipin.sym} -400 -520 0 0 {name=p28 lab=band_en}
C {ipin.sym} -400 -500 0 0 {name=p29 lab=vbn}
C {ipin.sym} -400 -480 0 0 {name=p30 lab=vbp}
C {iopin.sym} -400 -460 0 0 {name=p31 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p32 lab=vss}
C {kaomul_vcdl_stage.sym} 400 -200 0 0 {name=xs[9:0]}
C {lab_pin.sym} 280 -320 0 0 {name=l1 lab=tap_p[8:0],in_p}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=tap_n[8:0],in_n}
C {lab_pin.sym} 520 -320 0 1 {name=l3 lab=d9_p,tap_p[8:0]}
C {lab_pin.sym} 520 -300 0 1 {name=l4 lab=d9_n,tap_n[8:0]}
C {lab_pin.sym} 520 -280 0 1 {name=l5 lab=pd_end,pd_fb,pd_dummy[7:2],pd_first,pd_ref}
C {lab_pin.sym} 280 -240 0 0 {name=l6 lab=bl[0]}
C {lab_pin.sym} 280 -220 0 0 {name=l7 lab=bl[1]}
C {lab_pin.sym} 280 -200 0 0 {name=l8 lab=bl[2]}
C {lab_pin.sym} 280 -160 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 280 -140 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=vss}
C {sky130_stdcells/dlxtp_1.sym} -200 -200 0 0 {name=xlat0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -290 -210 0 0 {name=l13 lab=band[0]}
C {lab_pin.sym} -290 -190 0 0 {name=l14 lab=band_en}
C {lab_pin.sym} -110 -210 0 1 {name=l15 lab=bl[0]}
C {sky130_stdcells/dlxtp_1.sym} -200 -140 0 0 {name=xlat1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -290 -150 0 0 {name=l16 lab=band[1]}
C {lab_pin.sym} -290 -130 0 0 {name=l17 lab=band_en}
C {lab_pin.sym} -110 -150 0 1 {name=l18 lab=bl[1]}
C {sky130_stdcells/dlxtp_1.sym} -200 -80 0 0 {name=xlat2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -290 -90 0 0 {name=l19 lab=band[2]}
C {lab_pin.sym} -290 -70 0 0 {name=l20 lab=band_en}
C {lab_pin.sym} -110 -90 0 1 {name=l21 lab=bl[2]}
