* pdcp bench, detector and pump at zero skew and with a missing reference edge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/kaomul_pdcp.spice
.option seed=1

* clock through 100 ohm and two kit inverters, as the line's detector buffers
.subckt drvclk in out vdd vss
r1 in a 100
x1 a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
x2 b vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends

* gated clock for removing single edges
.subckt drvgate in en out vdd vss
r1 in a 100
r2 en b 100
x1 a b vss vss vdd vdd c sky130_fd_sc_hd__nand2_1
x2 c vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends

* logic level through 100 ohm and one kit inverter
.subckt drvlvl in out vdd vss
r1 in a 100
x1 a vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends

* vctl held by 100 pF, current measured into it
.subckt hold vctl set vss
vm vctl vc 0
cbig vc vss 100p
rbig vc set 1g
.ends

* 200 MHz, pd_first and pd_end one stage (625 ps) after their edges
.subckt skewcell vctl vdd vss sk=0
vref sr vss pulse(0 {vdd} 2n 80p 80p 2.42n 5n)
vfirst sf vss pulse(0 {vdd} 2.625n 80p 80p 2.42n 5n)
vfb sb vss pulse(0 {vdd} {2n+sk} 80p 80p 2.42n 5n)
vend se vss pulse(0 {vdd} {2.625n+sk} 80p 80p 2.42n 5n)
xa sr pd_ref vdd vss drvclk
xb sf pd_first vdd vss drvclk
xc sb pd_fb vdd vss drvclk
xd se pd_end vdd vss drvclk
varm sarm vss pwl(0 {vdd} 4n {vdd} 4.08n 0)
xe sarm arm vdd vss drvlvl
xf vdd preset vdd vss drvlvl
xg vdd onfb vdd vss drvlvl
vclr sclr vss pwl(0 0 1n 0 1.08n {vdd})
xh sclr slip_clr vdd vss drvlvl
xi vdd b0 vdd vss drvlvl
xj vdd b1 vdd vss drvlvl
xk vdd b2 vdd vss drvlvl
iin vdd icpn 10u
iout icpp vss 10u
xdut pd_ref pd_fb pd_end pd_first arm preset onfb slip_clr b0 b1 b2 vctl icpn icpp slip vdd vss kaomul_pdcp
.ends

* reference and first tap lose the edge at 27 ns, last tap and D9 lose it one period later
.subckt slipcell vctl vdd vss
vref sr vss pulse(0 {vdd} 2n 80p 80p 2.42n 5n)
vfirst sf vss pulse(0 {vdd} 2.625n 80p 80p 2.42n 5n)
vfb sb vss pulse(0 {vdd} 2n 80p 80p 2.42n 5n)
vend se vss pulse(0 {vdd} 2.625n 80p 80p 2.42n 5n)
venr er vss pwl(0 {vdd} 25.5n {vdd} 25.58n 0 30.5n 0 30.58n {vdd})
venf ef vss pwl(0 {vdd} 26n {vdd} 26.08n 0 31n 0 31.08n {vdd})
venb eb vss pwl(0 {vdd} 30.5n {vdd} 30.58n 0 35.5n 0 35.58n {vdd})
vene ee vss pwl(0 {vdd} 31n {vdd} 31.08n 0 36n 0 36.08n {vdd})
xa sr er pd_ref vdd vss drvgate
xb sf ef pd_first vdd vss drvgate
xc sb eb pd_fb vdd vss drvgate
xd se ee pd_end vdd vss drvgate
varm sarm vss pwl(0 {vdd} 4n {vdd} 4.08n 0)
xe sarm arm vdd vss drvlvl
xf vdd preset vdd vss drvlvl
xg vdd onfb vdd vss drvlvl
vclr sclr vss pwl(0 0 1n 0 1.08n {vdd} 38n {vdd} 38.08n 0 39n 0 39.08n {vdd})
xh sclr slip_clr vdd vss drvlvl
xi vdd b0 vdd vss drvlvl
xj vdd b1 vdd vss drvlvl
xk vdd b2 vdd vss drvlvl
iin vdd icpn 10u
iout icpp vss 10u
xdut pd_ref pd_fb pd_end pd_first arm preset onfb slip_clr b0 b1 b2 vctl icpn icpp slip vdd vss kaomul_pdcp
.ends

vdd vdd 0 {vdd}
vlo slo 0 {vdd/3}
vhi shi 0 {2*vdd/3}

* window low end, zero skew and 200 ps either way
x1 a1 vdd 0 skewcell sk=0
x2 a2 vdd 0 skewcell sk=200p
x3 a3 vdd 0 skewcell sk=-200p
xh1 a1 slo 0 hold
xh2 a2 slo 0 hold
xh3 a3 slo 0 hold

* window high end
x4 a4 vdd 0 skewcell sk=0
x5 a5 vdd 0 skewcell sk=200p
x6 a6 vdd 0 skewcell sk=-200p
xh4 a4 shi 0 hold
xh5 a5 shi 0 hold
xh6 a6 shi 0 hold

* missing edge, mid window
x7 a7 vdd 0 slipcell
xh7 a7 smid 0 hold
vmid smid 0 {vdd/2}

.control
set num_threads=1
option method=trap
tran 5p 42n
linearize v(vdd) v(x1.xdut.up) v(x1.xdut.dn) v(x4.xdut.up) v(x4.xdut.dn) v(x7.xdut.dn_sw) v(x7.slip) v(x1.slip) v(x4.slip) i(v.xh1.vm) i(v.xh2.vm) i(v.xh3.vm) i(v.xh4.vm) i(v.xh5.vm) i(v.xh6.vm) i(v.xh7.vm)
let half = v(vdd)[0]/2

* Figures are means over fixed windows of the 5 ps grid, so nothing here can fall back on a stale measure.
* reset overlap, armed cycle at 27 ns
let w = 5n
let overlap_up_ps_lo = mean(v(x1.xdut.up)[5300,6299] gt half)*w*1e12
let overlap_dn_ps_lo = mean(v(x1.xdut.dn)[5300,6299] gt half)*w*1e12
let overlap_up_ps_hi = mean(v(x4.xdut.up)[5300,6299] gt half)*w*1e12
let overlap_dn_ps_hi = mean(v(x4.xdut.dn)[5300,6299] gt half)*w*1e12

* charge per cycle over four cycles from 22 ns
let q1 = mean(i(v.xh1.vm)[4400,8399])*w
let q2 = mean(i(v.xh2.vm)[4400,8399])*w
let q3 = mean(i(v.xh3.vm)[4400,8399])*w
let q4 = mean(i(v.xh4.vm)[4400,8399])*w
let q5 = mean(i(v.xh5.vm)[4400,8399])*w
let q6 = mean(i(v.xh6.vm)[4400,8399])*w
let qnet_fc_lo = q1*1e15
let qnet_fc_hi = q4*1e15

* pump current from the 200 ps skews
let icp_up_ua_lo = (q2-q1)/200p*1e6
let icp_dn_ua_lo = (q1-q3)/200p*1e6
let icp_up_ua_hi = (q5-q4)/200p*1e6
let icp_dn_ua_hi = (q4-q6)/200p*1e6
let static_error_ps_lo = -q1/((icp_up_ua_lo+icp_dn_ua_lo)/2e6)*1e12
let static_error_ps_hi = -q4/((icp_up_ua_hi+icp_dn_ua_hi)/2e6)*1e12

* missing edge, DN alone from 27 ns, partner at 32 ns
let capped_dn_ps = mean(v(x7.xdut.dn_sw)[5300,6299] gt half)*w*1e12
let capped_q_fc = mean(i(v.xh7.vm)[5300,6299])*w*1e15
let partner_q_fc = mean(i(v.xh7.vm)[6300,7299])*w*1e15
let slip_before = v(x7.slip)[5200] gt half
let slip_set = v(x7.slip)[7500] gt half
let slip_after_clear = v(x7.slip)[8300] gt half
let slip_zero_skew = vecmax(v(x1.slip)[4000,8400]) gt half or vecmax(v(x4.slip)[4000,8400]) gt half

echo "overlap_up_ps_lo = $&overlap_up_ps_lo"
echo "overlap_dn_ps_lo = $&overlap_dn_ps_lo"
echo "overlap_up_ps_hi = $&overlap_up_ps_hi"
echo "overlap_dn_ps_hi = $&overlap_dn_ps_hi"
echo "qnet_fc_lo = $&qnet_fc_lo"
echo "qnet_fc_hi = $&qnet_fc_hi"
echo "icp_up_ua_lo = $&icp_up_ua_lo"
echo "icp_dn_ua_lo = $&icp_dn_ua_lo"
echo "icp_up_ua_hi = $&icp_up_ua_hi"
echo "icp_dn_ua_hi = $&icp_dn_ua_hi"
echo "static_error_ps_lo = $&static_error_ps_lo"
echo "static_error_ps_hi = $&static_error_ps_hi"
echo "slip_before = $&slip_before"
echo "slip_set = $&slip_set"
echo "slip_after_clear = $&slip_after_clear"
echo "slip_zero_skew = $&slip_zero_skew"
echo "capped_dn_ps = $&capped_dn_ps"
echo "capped_q_fc = $&capped_q_fc"
echo "partner_q_fc = $&partner_q_fc"
.endc
.end
