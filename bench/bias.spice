kaomul_bias settling of vbp and vbn after a 20 mV vctl step, Elmore time constants
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vctl at the low end of the acceptance window, stepped by 20 mV through the
* loop capacitor's own impedance at 200 MHz is far below 1 kohm, so 100 ohm stands in
.param frac = 0.38
.param vstart = {frac*vdd}
vctl vsrc 0 pwl(0 {vstart} 20n {vstart} 20.01n {vstart + 0.02})
rctl vsrc vctl 100

vdd vdd 0 {vdd}

xdut vctl vbn vbp icp_n icp_p win_hi win_lo acc_hi acc_lo vdd 0 kaomul_bias

* line at rest as the starving load on vbn and vbp, band 0
xline in_p in_n tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8
+ pr pf pb pe 0 0 0 0 vbn vbp vdd 0 kaomul_vcdl
vin_p in_p 0 0
vin_n in_n 0 {vdd}

* pump at rest as the load on icp_n and icp_p
xpump 0 0 0 0 0 0 vdd vdd 0 0 0 vcp icp_n icp_p slip vdd 0 kaomul_pdcp
xslipl 0 slip vdd 0 0 vdd vdd slip_q sky130_fd_sc_hd__dfrtp_1
vcp vcp 0 {0.5*vdd}

* comparator outputs into logic flop inputs
cwh win_hi 0 2f
cwl win_lo 0 2f
cah acc_hi 0 2f
cal acc_lo 0 2f

.option method=trap
.control
set num_threads=1
let ok = 1
foreach point 0.38 0.58
  alterparam frac = $point
  reset
  tran 20p 60n 0 100p
  foreach node vbp vbn
    let v0 = -1
    let v1 = -1
    meas tran v0 avg v($node) from=16n to=20n > /dev/null
    meas tran v1 avg v($node) from=56n to=60n > /dev/null
    let span = v1 - v0
    if abs(span) < 1m
      let ok = 0
    end
    let rest = 1 - (v($node) - v0)/span
    let elmore = -1
    meas tran elmore integ rest from=20n to=60n > /dev/null
    if elmore <= 0
      let ok = 0
    end
    if $node eq 'vbp'
      let tau_vbp = elmore*1e9
    else
      let tau_vbn = elmore*1e9
    end
  end
  if ok > 0
    let tau_own = tau_vbn - tau_vbp
    echo "tau_vbp_ns = $&tau_vbp"
    echo "tau_vbn_ns = $&tau_vbn"
    echo "tau_vbn_own_ns = $&tau_own"
  else
    echo "bias bench: a measurement failed, no figures printed"
  end
end
.endc
.end
