v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaomul_clksw glitch-free clock switch} -240 -260 0 0 0.5 0.5 {}
T {Line side enters on clk_line rises into dlclkp. Fallback side enters on clk_fb falls.
Each side enters only after the other reads released. rst_n forces only the request.
A line static for half a clk_fb period is released at once when fallback is requested.} -240 -200 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk_line}
C {ipin.sym} -200 40 0 0 {name=p2 lab=clk_fb}
C {ipin.sym} -200 80 0 0 {name=p3 lab=sel_fb}
C {ipin.sym} -200 120 0 0 {name=p4 lab=lost}
C {ipin.sym} -200 160 0 0 {name=p5 lab=slip}
C {ipin.sym} -200 200 0 0 {name=p6 lab=rst_n}
C {opin.sym} -120 260 0 0 {name=p7 lab=clk_sw}
C {opin.sym} -120 300 0 0 {name=p8 lab=on_fb}
C {iopin.sym} -200 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 400 0 0 {name=p10 lab=vss}

T {request to fallback, size 1
static, off the clock paths} 140 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/or4b_1.sym} 200 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 -60 0 0 {name=l1 sig_type=std_logic lab=sel_fb}
C {lab_pin.sym} 140 -20 0 0 {name=l2 sig_type=std_logic lab=lost}
C {lab_pin.sym} 140 20 0 0 {name=l3 sig_type=std_logic lab=slip}
C {lab_pin.sym} 140 60 0 0 {name=l4 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 260 0 0 1 {name=l5 sig_type=std_logic lab=req_fb}

T {line request, fallback released
size 1, a line period to settle} 140 150 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 200 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 180 0 0 {name=l6 sig_type=std_logic lab=req_fb}
C {lab_pin.sym} 140 220 0 0 {name=l7 sig_type=std_logic lab=fb_en}
C {lab_pin.sym} 260 200 0 1 {name=l8 sig_type=std_logic lab=line_req}

T {async release of a static line
size 1} 140 300 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 200 350 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 330 0 0 {name=l9 sig_type=std_logic lab=req_fb}
C {lab_pin.sym} 140 370 0 0 {name=l10 sig_type=std_logic lab=line_dead}
C {lab_pin.sym} 260 350 0 1 {name=l11 sig_type=std_logic lab=line_rb}

T {fallback wanted, size 1} 140 450 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 200 500 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 480 0 0 {name=l12 sig_type=std_logic lab=req_fb}
C {lab_pin.sym} 140 520 0 0 {name=l13 sig_type=std_logic lab=line_dead}
C {lab_pin.sym} 260 500 0 1 {name=l14 sig_type=std_logic lab=stay_b}

T {fallback request, line released
size 1} 140 600 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 200 650 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 630 0 0 {name=l15 sig_type=std_logic lab=line_en}
C {lab_pin.sym} 140 670 0 0 {name=l16 sig_type=std_logic lab=stay_b}
C {lab_pin.sym} 260 650 0 1 {name=l17 sig_type=std_logic lab=fb_req}

T {size 1, one more clk_line pin
clears the quiet detector while high} 140 740 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 200 800 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 800 0 0 {name=l18 sig_type=std_logic lab=clk_line}
C {lab_pin.sym} 240 800 0 1 {name=l19 sig_type=std_logic lab=line_hi_b}

T {line synchroniser, rising edges
size 1, clk_line load of three pins} 620 -90 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 700 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 -20 0 0 {name=l20 sig_type=std_logic lab=clk_line}
C {lab_pin.sym} 610 0 0 0 {name=l21 sig_type=std_logic lab=line_req}
C {lab_pin.sym} 610 20 0 0 {name=l22 sig_type=std_logic lab=line_rb}
C {lab_pin.sym} 790 -20 0 1 {name=l23 sig_type=std_logic lab=line_s1}
C {sky130_stdcells/dfrtp_1.sym} 700 150 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 130 0 0 {name=l24 sig_type=std_logic lab=clk_line}
C {lab_pin.sym} 610 150 0 0 {name=l25 sig_type=std_logic lab=line_s1}
C {lab_pin.sym} 610 170 0 0 {name=l26 sig_type=std_logic lab=line_rb}
C {lab_pin.sym} 790 130 0 1 {name=l27 sig_type=std_logic lab=line_en}

T {quiet detector, size 1, set on a
clk_fb fall and read on the next rise} 620 260 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 700 350 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 330 0 0 {name=l28 sig_type=std_logic lab=clk_fb}
C {lab_pin.sym} 610 350 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 610 370 0 0 {name=l30 sig_type=std_logic lab=line_hi_b}
C {lab_pin.sym} 790 330 0 1 {name=l31 sig_type=std_logic lab=quiet}
C {sky130_stdcells/dfrtp_1.sym} 700 500 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 480 0 0 {name=l32 sig_type=std_logic lab=clk_fb}
C {lab_pin.sym} 610 500 0 0 {name=l33 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 610 520 0 0 {name=l34 sig_type=std_logic lab=line_hi_b}
C {lab_pin.sym} 790 480 0 1 {name=l35 sig_type=std_logic lab=line_dead}

T {fallback synchroniser, size 1, falling
edges, no reset so no pulse is cut} 620 560 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 700 650 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 630 0 0 {name=l36 sig_type=std_logic lab=clk_fb}
C {lab_pin.sym} 610 650 0 0 {name=l37 sig_type=std_logic lab=fb_req}
C {lab_pin.sym} 610 670 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 790 630 0 1 {name=l39 sig_type=std_logic lab=fb_s1}
C {sky130_stdcells/dfrtn_1.sym} 700 800 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 780 0 0 {name=l40 sig_type=std_logic lab=clk_fb}
C {lab_pin.sym} 610 800 0 0 {name=l41 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 610 820 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 790 780 0 1 {name=l43 sig_type=std_logic lab=fb_en}

T {slip closes the gate a line rise later
size 1, one dlclkp pin} 1120 -90 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2b_1.sym} 1200 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -20 0 0 {name=l44 sig_type=std_logic lab=slip_s}
C {lab_pin.sym} 1140 20 0 0 {name=l45 sig_type=std_logic lab=line_en}
C {lab_pin.sym} 1260 0 0 1 {name=l46 sig_type=std_logic lab=line_gate}

T {line clock gate, size 1
GCLK sees one clkinv pin} 1120 80 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} 1200 150 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 140 0 0 {name=l47 sig_type=std_logic lab=clk_line}
C {lab_pin.sym} 1110 160 0 0 {name=l48 sig_type=std_logic lab=line_gate}
C {lab_pin.sym} 1290 140 0 1 {name=l49 sig_type=std_logic lab=gclk_line}

T {fallback gate, enable moves
only while clk_fb is low} 1120 230 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 300 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 280 0 0 {name=l50 sig_type=std_logic lab=clk_fb}
C {lab_pin.sym} 1140 320 0 0 {name=l51 sig_type=std_logic lab=fb_en}
C {lab_pin.sym} 1260 300 0 1 {name=l52 sig_type=std_logic lab=gfb_b}

T {clkinv size 1, then nand. An or2 here
stretched the high phase by 0.17 ns.} 1400 80 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 1480 150 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 150 0 0 {name=l68 sig_type=std_logic lab=gclk_line}
C {lab_pin.sym} 1520 150 0 1 {name=l69 sig_type=std_logic lab=gline_b}

T {output merge, size 2 drives
obuf input and wire} 1120 380 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1200 450 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 430 0 0 {name=l53 sig_type=std_logic lab=gline_b}
C {lab_pin.sym} 1140 470 0 0 {name=l54 sig_type=std_logic lab=gfb_b}
C {lab_pin.sym} 1260 450 0 1 {name=l55 sig_type=std_logic lab=clk_sw}

T {on_fb buffer, size 2 drives
band latches and pump gate} 1120 540 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1200 600 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 600 0 0 {name=l56 sig_type=std_logic lab=fb_en}
C {lab_pin.sym} 1240 600 0 1 {name=l57 sig_type=std_logic lab=on_fb}

T {wire est.} 1480 -100 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire est. clk_sw"}
C {lab_pin.sym} 1500 -30 0 0 {name=l58 sig_type=std_logic lab=clk_sw}
C {lab_pin.sym} 1500 30 0 0 {name=l59 sig_type=std_logic lab=vss}
C {capa.sym} 1600 0 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire est. gclk_line"}
C {lab_pin.sym} 1600 -30 0 0 {name=l60 sig_type=std_logic lab=gclk_line}
C {lab_pin.sym} 1600 30 0 0 {name=l61 sig_type=std_logic lab=vss}
C {capa.sym} 1700 0 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire est. gfb_b"}
C {lab_pin.sym} 1700 -30 0 0 {name=l62 sig_type=std_logic lab=gfb_b}
C {lab_pin.sym} 1700 30 0 0 {name=l63 sig_type=std_logic lab=vss}
C {capa.sym} 1800 0 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire est. on_fb to line and pump"}
C {lab_pin.sym} 1800 -30 0 0 {name=l64 sig_type=std_logic lab=on_fb}
C {lab_pin.sym} 1800 30 0 0 {name=l65 sig_type=std_logic lab=vss}
C {capa.sym} 1900 0 0 0 {name=C5 m=1 value=3f footprint=1206 device="wire est. clk_line fanout"}
C {lab_pin.sym} 1900 -30 0 0 {name=l66 sig_type=std_logic lab=clk_line}
C {lab_pin.sym} 1900 30 0 0 {name=l67 sig_type=std_logic lab=vss}
T {slip retimed on clk_line rises, size 1.
Raw slip met the gate's latch as it closed.} 1120 680 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 780 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 760 0 0 {name=l70 sig_type=std_logic lab=clk_line}
C {lab_pin.sym} 1110 780 0 0 {name=l71 sig_type=std_logic lab=slip}
C {lab_pin.sym} 1110 800 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1290 760 0 1 {name=l73 sig_type=std_logic lab=slip_s}
