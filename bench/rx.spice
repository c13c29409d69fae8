kaomul_rx receiver at 0.8, 0.4 and 1.8 Vpp, 200 and 100 MHz
* Models, kaomul_rx and the kit cells come from signoff.

.param vsup={vdd}
.param amp=0.4 fin=200e6

* supplies, loads on their own rail so power_uw is the receiver alone
vdd vdd 0 {vsup}
vdl vdl 0 {vsup}

* source, 50 ohm and 1 pF of pad
vsrc src 0 sin({vsup/2} {amp} {fin} 0)
rsrc src ref_in 50
cpad ref_in 0 1p

xdut ref_in ref_p ref_n vdd 0 kaomul_rx

* next stage, one line input each
cwp ref_p 0 10f
cwn ref_n 0 10f
xlp ref_p 0 0 vdl vdl lp sky130_fd_sc_hd__inv_1
xln ref_n 0 0 vdl vdl ln sky130_fd_sc_hd__inv_1
cldp lp 0 5f
cldn ln 0 5f

.option method=trap
.control
set num_threads=1
* amplitude is half the peak to peak, 0.8, 0.4 and 1.8 Vpp
let c_amp = vector(6)
let c_fin = vector(6)
let c_amp[0] = 0.4
let c_fin[0] = 200e6
let c_amp[1] = 0.2
let c_fin[1] = 200e6
let c_amp[2] = 0.4
let c_fin[2] = 100e6
let c_amp[3] = 0.2
let c_fin[3] = 100e6
let c_amp[4] = 0.9
let c_fin[4] = 200e6
let c_amp[5] = 0.9
let c_fin[5] = 100e6
let nok = 0
let skmax = 0
let k = 0
while k < 6
  let a = c_amp[k]
  let f = c_fin[k]
  alterparam amp = $&a
  alterparam fin = $&f
  reset
  * 14 cycles, 200 steps a cycle, edges counted over 9 cycles from cycle 4,
  * timing measured from cycle 8
  let per = 1/f
  let tstep = per/200
  let tstop = 14*per
  let t0 = 8*per
  tran $&tstep $&tstop
  echo condition fin_hz $&f amp_v $&a
  let vh = v(vdd)[0]/2

  * Every input cycle must give one rise and one fall on each output. The
  * window opens a quarter period before the first ref_p rise after cycle 4
  * and holds 9 periods, so a receiver that drops, adds or doubles an edge
  * on either output is counted, and one that never rises misses all 36.
  let ncyc = 9
  let t4 = 4*per
  let ti1 = -1
  let tp1 = -1
  meas tran ti1 when v(ref_in)=$&vh rise=1 td=$&t4 > /dev/null
  let t = time
  let n = length(t)
  let tm = t[1,n-1]
  let si = v(ref_in) gt vh
  let sp = v(ref_p) gt vh
  let sn = v(ref_n) gt vh
  let di = si[1,n-1] - si[0,n-2]
  let dp = sp[1,n-1] - sp[0,n-2]
  let dn = sn[1,n-1] - sn[0,n-2]
  * An output that stops toggling fails the measures, so each one is taken only
  * where the edge count finds its edge after td.
  let left = floor(mean((dp gt 0)*(tm gt ti1))*(n-1) + 0.5)
  if ti1 > 0 and left > 0
    meas tran tp1 when v(ref_p)=$&vh rise=1 td=$&ti1 > /dev/null
  end
  let wi = (tm gt ti1 - per/4) * (tm le ti1 - per/4 + ncyc*per)
  let nin = floor(mean((di gt 0)*wi)*(n-1) + 0.5)
  if ti1 < 0 or nin <> ncyc
    echo error input did not run $&ncyc cycles from cycle 4, no count
  else
    if tp1 < 0
      let miss = 4*ncyc
    else
      let wa = tp1 - per/4
      let wb = wa + ncyc*per
      let w = (tm gt wa) * (tm le wb)
      let npr = floor(mean((dp gt 0)*w)*(n-1) + 0.5)
      let npf = floor(mean((dp lt 0)*w)*(n-1) + 0.5)
      let nnr = floor(mean((dn gt 0)*w)*(n-1) + 0.5)
      let nnf = floor(mean((dn lt 0)*w)*(n-1) + 0.5)
      let miss = abs(npr - ncyc) + abs(npf - ncyc) + abs(nnr - ncyc) + abs(nnf - ncyc)
      if wb > tstop - per/4
        echo error count window ends past the run, no count
        let miss = -1
      end
    end
    if miss >= 0 and k = 0
      echo missed_0p8vpp_200mhz = $&miss
    end
    if miss >= 0 and k = 1
      echo missed_0p4vpp_200mhz = $&miss
    end
    if miss >= 0 and k = 2
      echo missed_0p8vpp_100mhz = $&miss
    end
    if miss >= 0 and k = 3
      echo missed_0p4vpp_100mhz = $&miss
    end
    if miss >= 0 and k = 4
      echo missed_1p8vpp_200mhz = $&miss
    end
    if miss >= 0 and k = 5
      echo missed_1p8vpp_100mhz = $&miss
    end
  end

  let ok = 1
  let t_in = -1
  let t_pr = -1
  let t_pf = -1
  let t_pr2 = -1
  let t_nf = -1
  let t_nr = -1
  let ivdd = 0
  meas tran t_in when v(ref_in)=$&vh rise=1 td=$&t0 > /dev/null
  if t_in < 0
    let ok = 0
  end
  * each output edge is searched from the one before it on the same net
  let tw = t_in
  let left = floor(mean((dp gt 0)*(tm gt tw))*(n-1) + 0.5)
  if t_in > 0 and left > 0
    meas tran t_pr when v(ref_p)=$&vh rise=1 td=$&tw > /dev/null
  end
  let left = floor(mean((dn lt 0)*(tm gt tw))*(n-1) + 0.5)
  if t_in > 0 and left > 0
    meas tran t_nf when v(ref_n)=$&vh fall=1 td=$&tw > /dev/null
  end
  let tw = t_pr
  let left = floor(mean((dp lt 0)*(tm gt tw))*(n-1) + 0.5)
  if t_pr > 0 and left > 0
    meas tran t_pf when v(ref_p)=$&vh fall=1 td=$&tw > /dev/null
  end
  let tw = t_nf
  let left = floor(mean((dn gt 0)*(tm gt tw))*(n-1) + 0.5)
  if t_nf > 0 and left > 0
    meas tran t_nr when v(ref_n)=$&vh rise=1 td=$&tw > /dev/null
  end
  let tw = t_pf
  let left = floor(mean((dp gt 0)*(tm gt tw))*(n-1) + 0.5)
  if t_pf > 0 and left > 0
    meas tran t_pr2 when v(ref_p)=$&vh rise=1 td=$&tw > /dev/null
  end
  let tw = t0 + 2*per
  meas tran ivdd avg i(vdd) from=$&t0 to=$&tw > /dev/null
  if t_pr < 0 or t_pf < 0 or t_pr2 < 0 or t_nf < 0 or t_nr < 0
    let ok = 0
  end
  if t_pf < t_pr
    let ok = 0
  end
  * one ref_p period per input period
  if abs(t_pr2 - t_pr - per) > 0.02*per
    let ok = 0
  end
  if ivdd >= 0
    let ok = 0
  end
  if ok = 1
    let delay_ns = (t_pr - t_in)*1e9
    let duty_pct = 100*(t_pf - t_pr)/(t_pr2 - t_pr)
    let sk1 = abs(t_nf - t_pr)
    let sk2 = abs(t_nr - t_pf)
    let skew_ps = 1e12*sk1
    if sk2 > sk1
      let skew_ps = 1e12*sk2
    end
    let power_uw = -1e6*ivdd*v(vdd)[0]
    echo delay_ns = $&delay_ns
    echo duty_pct = $&duty_pct
    echo skew_ps = $&skew_ps
    echo power_uw = $&power_uw
    let nok = nok + 1
    if skew_ps > skmax
      let skmax = skew_ps
    end
  else
    echo error measure failed, no figures for this condition
  end
  let k = k + 1
end
* the worst skew, only once every condition has given its own
if nok = 6
  echo skew_max_ps = $&skmax
else
  echo error skew measured in $&nok of 6 conditions, no skew_max_ps
end
.endc
.end
