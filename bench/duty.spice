kaomul_duty on kaomul_obuf's output at 50, 47, 53, 43 and 57% duty at 800 MHz and 50% at 400 MHz
* Models, the leaves and the kit cells come from signoff.
* Each case is a source with 50 ps edges through 100 ohm and two kit inverters into
* kaomul_obuf, whose output carries the serializer, its wire and the monitor. Each monitor
* has its own supply, so its power is its own. The flags load one synchroniser flop each.

* The inverters and the buffer stretch the high phase by about 60 ps at tt, so each source's
* high time is that much shorter and clk_out reaches the case's duty there.
.param tedge=50p tstretch=60p
vdd vdd 0 {vdd}

.subckt dutycase clk_out duty_lo duty_hi vdd vmon vss per=1.25n duty=0.5
vs s vss pulse(0 {vdd} 0.2n {tedge} {tedge} {duty*per-tedge-tstretch} {per})
rs s a 100
xa a vss vss vdd vdd b sky130_fd_sc_hd__inv_2
xb b vss vss vdd vdd c sky130_fd_sc_hd__inv_2
xob c clk_out vdd vss kaomul_obuf
cser clk_out vss 100f
xmon clk_out duty_lo duty_hi vmon vss kaomul_duty
xflo vss duty_lo vdd vss vss vdd vdd qlo sky130_fd_sc_hd__dfrtp_1
xfhi vss duty_hi vdd vss vss vdd vdd qhi sky130_fd_sc_hd__dfrtp_1
cwlo duty_lo vss 10f
cwhi duty_hi vss 10f
.ends

* case tags are MHz and duty in percent
vm_800_50 vm_800_50 0 {vdd}
vm_400_50 vm_400_50 0 {vdd}
vm_800_47 vm_800_47 0 {vdd}
vm_800_53 vm_800_53 0 {vdd}
vm_800_43 vm_800_43 0 {vdd}
vm_800_57 vm_800_57 0 {vdd}
x_800_50 clk_800_50 lo_800_50 hi_800_50 vdd vm_800_50 0 dutycase per=1.25n duty=0.50
x_400_50 clk_400_50 lo_400_50 hi_400_50 vdd vm_400_50 0 dutycase per=2.5n duty=0.50
x_800_47 clk_800_47 lo_800_47 hi_800_47 vdd vm_800_47 0 dutycase per=1.25n duty=0.47
x_800_53 clk_800_53 lo_800_53 hi_800_53 vdd vm_800_53 0 dutycase per=1.25n duty=0.53
x_800_43 clk_800_43 lo_800_43 hi_800_43 vdd vm_800_43 0 dutycase per=1.25n duty=0.43
x_800_57 clk_800_57 lo_800_57 hi_800_57 vdd vm_800_57 0 dutycase per=1.25n duty=0.57

* 25 ps steps give 50 a cycle at 800 MHz. The last flag edge comes by about 205 ns at ss, at 47 and
* 57% duty where the flag clears or sets on the filter's tail. The flags are read over the last 40 ns
* of 300, the filter's drift between the last two 40 ns windows.
.option method=trap
.control
set num_threads=1
tran 25p 300n 0 25p
let vh = 0.5*v(vdd)[0]
let vtop = 0.9*v(vdd)[0]
let vbot = 0.1*v(vdd)[0]
let nfail = 0
foreach k 800_50 400_50 800_47 800_53 800_43 800_57
  let ok = 1

  * duty at clk_out over eight cycles from 275 ns, crossings at half vdd
  let t0 = 275n
  let tfirst = -1
  let hsum = 0
  repeat 8
    let tr = -1
    let tf = -1
    meas tran tr when v(clk_$k)=$&vh rise=1 td=$&t0 > /dev/null
    meas tran tf when v(clk_$k)=$&vh fall=1 td=$&tr > /dev/null
    if tr < 0
      let ok = 0
    end
    if tf < tr
      let ok = 0
    end
    if tfirst < 0
      let tfirst = tr
    end
    let hsum = hsum + tf - tr
    let t0 = tf
  end
  let tlast = -1
  meas tran tlast when v(clk_$k)=$&vh rise=1 td=$&t0 > /dev/null
  if tlast <= tfirst
    let ok = 0
  end

  * flags over the last 40 ns, full logic levels only
  let lmin = -10
  let lmax = -10
  let hmin = -10
  let hmax = -10
  meas tran lmin min v(lo_$k) from=260n to=300n > /dev/null
  meas tran lmax max v(lo_$k) from=260n to=300n > /dev/null
  meas tran hmin min v(hi_$k) from=260n to=300n > /dev/null
  meas tran hmax max v(hi_$k) from=260n to=300n > /dev/null
  if lmax < -1
    let ok = 0
  end
  if hmax < -1
    let ok = 0
  end
  let flag_lo = 0.5
  if lmin > vtop
    let flag_lo = 1
  end
  if lmax < vbot
    let flag_lo = 0
  end
  let flag_hi = 0.5
  if hmin > vtop
    let flag_hi = 1
  end
  if hmax < vbot
    let flag_hi = 0
  end

  * filter average in the last two windows, ripple over the last 10 ns
  let fa = -1
  let fb = -1
  let fmn = -1
  let fmx = -1
  meas tran fa avg v(x_{$k}.xmon.filt) from=220n to=260n > /dev/null
  meas tran fb avg v(x_{$k}.xmon.filt) from=260n to=300n > /dev/null
  meas tran fmn min v(x_{$k}.xmon.filt) from=290n to=300n > /dev/null
  meas tran fmx max v(x_{$k}.xmon.filt) from=290n to=300n > /dev/null
  if fa <= 0
    let ok = 0
  end
  if fb <= 0
    let ok = 0
  end
  if fmx < fmn
    let ok = 0
  end

  * thresholds of this monitor
  let rlo = -1
  let rhi = -1
  meas tran rlo avg v(x_{$k}.xmon.r_lo) from=260n to=300n > /dev/null
  meas tran rhi avg v(x_{$k}.xmon.r_hi) from=260n to=300n > /dev/null
  if rhi <= 0
    let ok = 0
  end
  if rlo <= rhi
    let ok = 0
  end

  * last flag edge, the settling time, searched only on a flag that crossed half vdd
  let tset = 0
  foreach f lo hi
    let wmin = -1
    let wmax = -1
    meas tran wmin min v({$f}_$k) from=0 to=300n > /dev/null
    meas tran wmax max v({$f}_$k) from=0 to=300n > /dev/null
    if wmin < vh
      if wmax > vh
        let tx = -1
        meas tran tx when v({$f}_$k)=$&vh cross=last > /dev/null
        if tx < 0
          let ok = 0
        end
        if tx > tset
          let tset = tx
        end
      end
    end
  end

  * monitor power over the same 40 ns
  let pin = -v(vm_$k)*i(vm_$k)
  let pw = -1
  meas tran pw avg pin from=260n to=300n > /dev/null
  if pw <= 0
    let ok = 0
  end

  if ok > 0
    let duty_pct = 100*hsum/(tlast - tfirst)
    let filt_v = fb
    let drift_mv = 1000*(fb - fa)
    let ripple_mv = 1000*(fmx - fmn)
    let r_lo_pct = 100*(1 - rlo/v(vdd)[0])
    let r_hi_pct = 100*(1 - rhi/v(vdd)[0])
    let sensed_pct = 100*(1 - fb/v(vdd)[0])
    let settle_ns = tset*1e9
    let power_uw = pw*1e6
    echo "duty_pct_$k = $&duty_pct"
    echo "sensed_pct_$k = $&sensed_pct"
    echo "filt_v_$k = $&filt_v"
    echo "drift_mv_$k = $&drift_mv"
    echo "ripple_mv_$k = $&ripple_mv"
    echo "thr_lo_pct_$k = $&r_lo_pct"
    echo "thr_hi_pct_$k = $&r_hi_pct"
    echo "settle_ns_$k = $&settle_ns"
    echo "power_uw_$k = $&power_uw"
    echo "duty_lo_$k = $&flag_lo"
    echo "duty_hi_$k = $&flag_hi"
    let flo_$k = flag_lo
    let fhi_$k = flag_hi
  else
    echo "duty bench: a measurement failed in case $k"
    let nfail = nfail + 1
  end
end

* row figures, one a condition, only with every case measured
if nfail = 0
  foreach k 800_50 400_50
    let both = flo_$k + fhi_$k
    echo "flags_50 = $&both"
  end
  foreach k 800_47 800_53
    let both = flo_$k + fhi_$k
    echo "flags_47_53 = $&both"
  end
  foreach k 800_43
    let x = flo_$k
    let y = fhi_$k
    echo "lo_set = $&x"
    echo "wrong_flag = $&y"
  end
  foreach k 800_57
    let x = fhi_$k
    let y = flo_$k
    echo "hi_set = $&x"
    echo "wrong_flag = $&y"
  end
else
  echo "duty bench: no row figures printed"
end
.endc
.end
