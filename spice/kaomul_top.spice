* kaomul analog top

* Logic-facing ports: band, arm, preset, slip_clr, false_clr, sel_fb, lost and rst_n come from the
* logic, the rest go to it. ref_clk is the line's tap_n[0], which no other block loads, so the
* watchdog's flop does not unbalance the detector's taps. Nets here carry no brackets because
* ngspice's wrdata cannot name them.
.subckt kaomul_top ref_in clk_out clk_ring clk_div8 ref_clk
+ band0 band1 band2 arm preset slip_clr false_clr sel_fb lost rst_n
+ win_hi win_lo acc_hi acc_lo false_2t slip on_fb duty_lo duty_hi vctl vdd vss

* receiver
xrx ref_in ref_p ref_n vdd vss kaomul_rx

* line
xvcdl ref_p ref_n
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8
+ ref_clk tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8
+ pd_ref pd_first pd_fb pd_end band0 band1 band2 on_fb vbn vbp vdd vss kaomul_vcdl

* detector and pump
xpdcp pd_ref pd_fb pd_end pd_first arm preset on_fb slip_clr band0 band1 band2
+ vctl icp_n icp_p slip vdd vss kaomul_pdcp

* bias and window
xbias vctl vbn vbp icp_n icp_p win_hi win_lo acc_hi acc_lo vdd vss kaomul_bias

* combiner and prescaler
xcomb tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8
+ false_clr clk_line false_2t vdd vss kaomul_comb
xpresc clk_line clk_div8 vdd vss kaomul_presc

* fallback ring, switch and output
xring clk_ring vdd vss kaomul_ring
xclksw clk_line clk_ring sel_fb lost slip rst_n clk_sw on_fb vdd vss kaomul_clksw
xobuf clk_sw clk_out vdd vss kaomul_obuf

* duty-cycle monitor on the output
xduty clk_out duty_lo duty_hi vdd vss kaomul_duty

* wire estimates between blocks
cw_clk_line clk_line vss 4f
cw_clk_sw clk_sw vss 3f
cw_vctl vctl vss 2f

.ends kaomul_top
