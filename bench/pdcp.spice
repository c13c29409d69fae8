* pdcp bench, detector and pump fed by the bias, every band at both window ends, and a missing reference edge
* One detector and pump, run once for each band and window end, once with edges removed, and
* once with preset held (design review, LR8).
* Models, kaomul_pdcp, kaomul_bias and the kit cells come from signoff.

* clock through 100 ohm, a kit NAND whose other input removes single edges, and a kit inverter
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

* starving gates of the line, 20 PMOS 21/0.3 on vbp and 20 NMOS 11/0.3 on vbn
.subckt lineload vbn vbp vdd vss
xmp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=21 nf=1 mult=20 m=20
xmn vss vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=11 nf=1 mult=20 m=20
.ends

* pd_fb skew of the pump run's second and third pairs
.param sk=200p
vdd vdd 0 {vdd}

* Band runs: a reference edge at 0.5 ns arms the detector, one pair at 2 ns with
* zero skew. pd_first and pd_end follow one stage (625 ps) after their edges.
* Pump run, band 0 mid window: pairs every 5 ns from 2 ns, zero skew, pd_fb sk
* late, sk early, slip cleared at 14.8 ns, then the reference and first tap lose
* the edge at 17 ns and the last tap and D9 lose it at 22 ns, a normal pair at
* 27 ns, slip cleared at 28.5 ns.
vref sr 0 pwl(0 0 0.5n 0 0.58n {vdd} 1n {vdd} 1.08n 0 2n 0 2.08n {vdd} 4.5n {vdd} 4.58n 0
+ 7n 0 7.08n {vdd} 9.5n {vdd} 9.58n 0 12n 0 12.08n {vdd} 14.5n {vdd} 14.58n 0
+ 17n 0 17.08n {vdd} 19.5n {vdd} 19.58n 0 22n 0 22.08n {vdd} 24.5n {vdd} 24.58n 0
+ 27n 0 27.08n {vdd} 29.5n {vdd} 29.58n 0)
vfirst sf 0 pwl(0 0 2.625n 0 2.705n {vdd} 5.125n {vdd} 5.205n 0
+ 7.625n 0 7.705n {vdd} 10.125n {vdd} 10.205n 0 12.625n 0 12.705n {vdd} 15.125n {vdd} 15.205n 0
+ 17.625n 0 17.705n {vdd} 20.125n {vdd} 20.205n 0 22.625n 0 22.705n {vdd} 25.125n {vdd} 25.205n 0
+ 27.625n 0 27.705n {vdd} 30.125n {vdd} 30.205n 0)
vfb sb 0 pwl(0 0 2n 0 2.08n {vdd} 4.5n {vdd} 4.58n 0
+ {7n+sk} 0 {7.08n+sk} {vdd} {9.5n+sk} {vdd} {9.58n+sk} 0
+ {12n-sk} 0 {12.08n-sk} {vdd} {14.5n-sk} {vdd} {14.58n-sk} 0
+ 17n 0 17.08n {vdd} 19.5n {vdd} 19.58n 0 22n 0 22.08n {vdd} 24.5n {vdd} 24.58n 0
+ 27n 0 27.08n {vdd} 29.5n {vdd} 29.58n 0)
vend se 0 pwl(0 0 2.625n 0 2.705n {vdd} 5.125n {vdd} 5.205n 0
+ {7.625n+sk} 0 {7.705n+sk} {vdd} {10.125n+sk} {vdd} {10.205n+sk} 0
+ {12.625n-sk} 0 {12.705n-sk} {vdd} {15.125n-sk} {vdd} {15.205n-sk} 0
+ 17.625n 0 17.705n {vdd} 20.125n {vdd} 20.205n 0 22.625n 0 22.705n {vdd} 25.125n {vdd} 25.205n 0
+ 27.625n 0 27.705n {vdd} 30.125n {vdd} 30.205n 0)

* Edge removal, off until the pump run sets vmiss to 1
vmiss miss 0 0
vdr dr 0 pwl(0 0 15.5n 0 15.58n 1 20.5n 1 20.58n 0)
vdf df 0 pwl(0 0 16n 0 16.08n 1 21n 1 21.08n 0)
vdb db 0 pwl(0 0 20.5n 0 20.58n 1 25.5n 1 25.58n 0)
vde de 0 pwl(0 0 21n 0 21.08n 1 26n 1 26.08n 0)
ber er 0 v={vdd}*(1-v(dr)*v(miss))
bef ef 0 v={vdd}*(1-v(df)*v(miss))
beb eb 0 v={vdd}*(1-v(db)*v(miss))
bee ee 0 v={vdd}*(1-v(de)*v(miss))

xa sr er pd_ref vdd 0 drvgate
xb sf ef pd_first vdd 0 drvgate
xc sb eb pd_fb vdd 0 drvgate
xd se ee pd_end vdd 0 drvgate

* armed from 0.13 ns, slip cleared until 0.23 ns, from 14.8 to 15.3 ns and from 28.5 to 29.5 ns
* The preset run (vpon 1) holds arm low, on_fb high and raises preset at 1 ns, as the logic does.
vpon pon 0 0
vpstep pstep 0 pwl(0 0 1n 0 1.08n 1)
varm sarm0 0 pwl(0 {vdd} 0.05n {vdd} 0.13n 0)
bsarm sarm 0 v=max(v(sarm0), {vdd}*v(pon))
bspre spre 0 v={vdd}*(1-v(pstep)*v(pon))
bsonfb sonfb 0 v={vdd}*(1-v(pon))
xe sarm arm vdd 0 drvlvl
xf spre preset vdd 0 drvlvl
xg sonfb onfb vdd 0 drvlvl
vclr sclr 0 pwl(0 0 0.15n 0 0.23n {vdd} 14.8n {vdd} 14.88n 0 15.3n 0 15.38n {vdd}
+ 28.5n {vdd} 28.58n 0 29.5n 0 29.58n {vdd})
xh sclr slip_clr vdd 0 drvlvl

* band bits through inverters, the sources are set for each run
vb0 sb0 0 {vdd}
vb1 sb1 0 {vdd}
vb2 sb2 0 {vdd}
xi sb0 b0 vdd 0 drvlvl
xj sb1 b1 vdd 0 drvlvl
xk sb2 b2 vdd 0 drvlvl

xdut pd_ref pd_fb pd_end pd_first arm preset onfb slip_clr b0 b1 b2 vctl icpn icpp slip vdd 0 kaomul_pdcp
* slip into the logic's synchroniser flop
xslipl 0 slip vdd 0 0 vdd vdd slip_q sky130_fd_sc_hd__dfrtp_1

* pump currents from the bias as in the loop, its vctl on the held node
xbias vctl vbn vbp icpn icpp win_hi win_lo acc_hi acc_lo vdd 0 kaomul_bias
xload vbn vbp vdd 0 lineload

* vctl held by 100 pF, current measured into it, the level is set for each run
vm vctl vc 0
cbig vc 0 100p
rbig vc set 1g
vset set 0 {vdd/3}

* The pump moves a few fC a cycle through switch transients of tens of fC, so
* the charge tolerance is 1 fC rather than 10 fC.
.option method=trap chgtol=1e-15 klu

.control
set num_threads=1
* Figures are taken on a 5 ps grid. Pair k at 2+5k ns owns 1.5+5k to 6.5+5k ns,
* indices 300+1000k to 1299+1000k. A band run ends at 4.5 ns, before its pair's
* falling clock edges, and its charge is taken from 1.5 to 4.5 ns.
let w = 5n
* as .param sk
let sk = 200p
* static error needs at least this much pump current
let icp_floor = 1u
let vd = @vdd[dc]
let quiet = 0

* every band at vctl = vdd/3, then 2 vdd/3
let m = 1
foreach e lo hi
  let vs = m*vd/3
  alter vset dc=$&vs
  foreach b 0 1 2 3 4 5 6 7
    * each band bit source feeds an inverter
    let s0 = vd*(1 - ($b - 2*floor($b/2)))
    let s1 = vd*(1 - (floor($b/2) - 2*floor($b/4)))
    let s2 = vd*(1 - floor($b/4))
    alter vb0 dc=$&s0
    alter vb1 dc=$&s1
    alter vb2 dc=$&s2
    tran 5p 4.5n 0 50p
    let qc = integ(i(vm))
    linearize v(vdd) v(xdut.up) v(xdut.dn) v(slip) qc
    let half = v(vdd)[0]/2
    let ovu = mean(v(xdut.up)[300,899] gt half)*3n*1e12
    let ovd = mean(v(xdut.dn)[300,899] gt half)*3n*1e12
    let qfc = (qc[900] - qc[300])*1e15
    * a pair with no UP or no DN pulse was not armed
    if ovu gt 0 and ovd gt 0
      echo "overlap_up_ps_b{$b}_$e = $&ovu"
      echo "overlap_dn_ps_b{$b}_$e = $&ovd"
      echo "qnet_fc_b{$b}_$e = $&qfc"
    else
      echo "error no pump pair at band $b $e, no figures"
    end
    if vecmax(v(slip)) gt half
      let quiet = 1
    end
  end
  let m = m + 1
end

* pump run, band 0 mid window
let vs = vd/2
alter vset dc=$&vs
alter vb0 dc=$&vd
alter vb1 dc=$&vd
alter vb2 dc=$&vd
alter vmiss dc=1
tran 5p 31n 0 50p
let qc = integ(i(vm))
linearize v(vdd) v(xdut.up) v(xdut.dn) v(xdut.dn_sw) v(slip) qc
let half = v(vdd)[0]/2
let overlap_up_ps_mid = mean(v(xdut.up)[300,1299] gt half)*w*1e12
let overlap_dn_ps_mid = mean(v(xdut.dn)[300,1299] gt half)*w*1e12
let q0 = qc[1300] - qc[300]
let qp = qc[2300] - qc[1300]
let qm = qc[3300] - qc[2300]
let qnet_fc_mid = q0*1e15
let iu = (qp - q0)/sk
let id = (q0 - qm)/sk
let icp_up_ua_mid = iu*1e6
let icp_dn_ua_mid = id*1e6
let ic = (iu + id)/2
* the zero-skew pair, then the two skewed pairs before the clear
if vecmax(v(slip)[0,1299]) gt half
  let quiet = 1
end
let slip_at_200ps_skew = vecmax(v(slip)[1300,2959]) gt half
echo "overlap_up_ps_mid = $&overlap_up_ps_mid"
echo "overlap_dn_ps_mid = $&overlap_dn_ps_mid"
echo "qnet_fc_mid = $&qnet_fc_mid"
echo "icp_up_ua_mid = $&icp_up_ua_mid"
echo "icp_dn_ua_mid = $&icp_dn_ua_mid"
if abs(ic) ge icp_floor
  let static_error_ps_mid = -q0/ic*1e12
  echo "static_error_ps_mid = $&static_error_ps_mid"
else
  echo "error pump current $&ic A under the floor, no static error"
end

* missing edge, DN alone at 17 ns, its partner at 22 ns
let capped_dn_ps = mean(v(xdut.dn_sw)[3300,4299] gt half)*w*1e12
let capped_q_fc = (qc[4300] - qc[3300])*1e15
let partner_q_fc = (qc[5300] - qc[4300])*1e15
let slip_before = v(slip)[3200] gt half
let slip_set = v(slip)[5680] gt half
let slip_after_clear = v(slip)[6180] gt half
echo "slip_before = $&slip_before"
echo "slip_set = $&slip_set"
echo "slip_after_clear = $&slip_after_clear"
echo "slip_zero_skew = $&quiet"
echo "slip_at_200ps_skew = $&slip_at_200ps_skew"
echo "capped_dn_ps = $&capped_dn_ps"
echo "capped_q_fc = $&capped_q_fc"
echo "partner_q_fc = $&partner_q_fc"

* preset held, band 0, vctl from vdd/3 on the loop capacitor alone, the 100 pF taken out.
* 120 ns of preset, about the logic's four ring cycles at the fastest ring.
let vs = vd/3
alter vset dc=$&vs
alter cbig = 1e-15
alter vpon dc=1
tran 20p 121n 0 200p
linearize v(vctl) v(preset)
let half = vd/2
let preset_level_v = mean(v(vctl)[5800,6050])
let preset_level_frac = preset_level_v/vd
let preset_drift_mv = (v(vctl)[6050] - v(vctl)[5550])*1e3
echo "preset_level_v = $&preset_level_v"
echo "preset_level_frac = $&preset_level_frac"
echo "preset_drift_mv = $&preset_drift_mv"
if vecmin(v(preset)[100,6050]) gt half
  * time below 0.95 vdd after the preset edge at 1 ns, vctl rises throughout
  let reach = 0.95*vd
  let preset_rise_ns = mean(v(vctl)[50,6050] lt reach)*6001*0.02
  echo "preset_rise_ns = $&preset_rise_ns"
else
  echo "error preset did not stay high in the preset run"
end
.endc
.end
