* kaomul loop on behavioural line, bias and pump
.include blocks.spice
vdd vdd 0 1.8
vref ref_p 0 pulse(0 1.8 1n 50p 50p 2.45n 5n)
bref_n ref_n 0 v = 1.8 - v(ref_p)
xline ref_p ref_n tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8
+ pd_ref pd_first pd_fb pd_end 0 0 0 0 vbn vbp vdd 0 kaomul_vcdl_beh
xpdcp pd_ref pd_fb pd_end pd_first vdd 0 0 0 0 0 0 vctl icp_n icp_p slip vdd 0 kaomul_pdcp_beh
xbias vctl vbn vbp icp_n icp_p win_hi win_lo vdd 0 kaomul_bias_beh
.ic v(vctl)=0.80
.options method=trap
.control
set num_threads=1
tran 5p 300n 0 10p
set wr_singlescale
set wr_vecnames
wrdata loop_beh.txt v(tp0) v(tp8) v(vctl)
quit 0
.endc
.end
