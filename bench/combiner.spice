kaomul combiner and prescaler, eight taps T/8 apart, 40% reference duty, 200 and 100 MHz
* Tap k is a 40% pulse delayed by k T/8, through 100 ohm into a kit inverter,
* so every tap has the edge of a kit cell. clk_line carries the prescaler and
* the clock switch's line-side inputs with their wire. clk_div8 carries the
* logic's first flop and wire, false_2t its synchroniser flop. The kit cells
* here are the bench's own loads and come from their extracted layout.

* Models, kaomul_comb, kaomul_presc and the kit cells come from signoff.

.param tref = 5n
.param duty = 0.4
.param tsk = {tref/8}
.param tedge = 80p
.param t0 = 2n

* supplies, DUT and drivers apart
vdut vdd 0 {vdd}
vpre vddp 0 {vdd}
vdrv vddd 0 {vdd}

* tap drivers, source low for the high phase because the inverter inverts
vs0 s0 0 pulse({vdd} 0 {t0+0*tsk} {tedge} {tedge} {duty*tref-tedge} {tref})
vs1 s1 0 pulse({vdd} 0 {t0+1*tsk} {tedge} {tedge} {duty*tref-tedge} {tref})
vs2 s2 0 pulse({vdd} 0 {t0+2*tsk} {tedge} {tedge} {duty*tref-tedge} {tref})
vs3 s3 0 pulse({vdd} 0 {t0+3*tsk} {tedge} {tedge} {duty*tref-tedge} {tref})
vs4 s4 0 pulse({vdd} 0 {t0+4*tsk} {tedge} {tedge} {duty*tref-tedge} {tref})
vs5 s5 0 pulse({vdd} 0 {t0+5*tsk} {tedge} {tedge} {duty*tref-tedge} {tref})
vs6 s6 0 pulse({vdd} 0 {t0+6*tsk} {tedge} {tedge} {duty*tref-tedge} {tref})
vs7 s7 0 pulse({vdd} 0 {t0+7*tsk} {tedge} {tedge} {duty*tref-tedge} {tref})
vs8 s8 0 pulse({vdd} 0 {t0+8*tsk} {tedge} {tedge} {duty*tref-tedge} {tref})
rs0 s0 g0 100
rs1 s1 g1 100
rs2 s2 g2 100
rs3 s3 g3 100
rs4 s4 g4 100
rs5 s5 g5 100
rs6 s6 g6 100
rs7 s7 g7 100
rs8 s8 g8 100
xd0 g0 0 0 vddd vddd t0 sky130_fd_sc_hd__inv_2
xd1 g1 0 0 vddd vddd t1 sky130_fd_sc_hd__inv_2
xd2 g2 0 0 vddd vddd t2 sky130_fd_sc_hd__inv_2
xd3 g3 0 0 vddd vddd t3 sky130_fd_sc_hd__inv_2
xd4 g4 0 0 vddd vddd t4 sky130_fd_sc_hd__inv_2
xd5 g5 0 0 vddd vddd t5 sky130_fd_sc_hd__inv_2
xd6 g6 0 0 vddd vddd t6 sky130_fd_sc_hd__inv_2
xd7 g7 0 0 vddd vddd t7 sky130_fd_sc_hd__inv_2
xd8 g8 0 0 vddd vddd t8 sky130_fd_sc_hd__inv_2

* flag clear, high for the first nanosecond, the source is low then
vclr sc 0 pulse(0 {vdd} 1n {tedge} {tedge} 1u 2u)
rclr sc gc 100
xdc gc 0 0 vddd vddd clr sky130_fd_sc_hd__inv_1

xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 clr clk_line false_2t vdd 0 kaomul_comb
xpre clk_line clk_div8 vddp 0 kaomul_presc

* Next stages. The switch's line side as in kaomul_clksw when locked, the
* dlclkp gate open into its clkinv, both synchroniser flops and the slip retiming flop out
* of reset.
* The top's 4 fF of clk_line wire and the switch's 3 fF.
xsw8 clk_line 0 0 vddd vddd qsw8 sky130_fd_sc_hd__clkinv_1
xsw3 clk_line dsw vddd 0 0 vddd vddd qsw3 sky130_fd_sc_hd__dfrtp_1
xsw4 clk_line qsw3 vddd 0 0 vddd vddd qsw4 sky130_fd_sc_hd__dfrtp_1
xsw5 clk_line 0 vddd 0 0 vddd vddd qsw5 sky130_fd_sc_hd__dfrtp_1
xsw6 clk_line vddd 0 0 vddd vddd gsw sky130_fd_sc_hd__dlclkp_1
xsw18 gsw 0 0 vddd vddd gswb sky130_fd_sc_hd__clkinv_1
cwg gsw 0 2f
cwgb gswb 0 2f
cwl clk_line 0 7f
* the monitor's flop on presc_clk, the synchroniser's on false_2t
xlmon clk_div8 dmon vddd 0 0 vddd vddd qmon sky130_fd_sc_hd__dfrtp_1
cwm clk_div8 0 2f
xlflag clk_div8 false_2t vddd 0 0 vddd vddd qflag sky130_fd_sc_hd__dfrtp_1
vdsw dsw 0 0
vdmon dmon 0 0

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
let cases = 2
let c = 0
while c lt cases
  if c eq 0
    set tag = 200
    let tr_s = 5e-9
  else
    set tag = 100
    let tr_s = 10e-9
    alterparam tref = 10n
    reset
  end
  * settle 2 reference cycles, measure the next 4, 50 steps a line period
  let tstart = 2*tr_s + 2e-9
  let tstop = 6*tr_s + 2e-9
  let tstep = 5e-12
  let tmax = tr_s/200
  tran $&tstep $&tstop $&tstart $&tmax
  let vth = 0.5*v(vdd)[0]
  let t = time
  let n = length(t)
  let va = v(clk_line)
  let vb = v(clk_div8)
  let sa = va gt vth
  let sb = vb gt vth
  let da = sa[1,n-1] - sa[0,n-2]
  let db = sb[1,n-1] - sb[0,n-2]
  let dd = abs(da) + abs(db)
  let ra = vector(400)*0
  let fa = vector(400)*0
  let rb = vector(100)*0
  let nra = 0
  let nfa = 0
  let nrb = 0
  let i = 0
  while i lt n-1
    if dd[i] ne 0
      let a0 = va[i] - vth
      let a1 = va[i+1] - vth
      let tc = t[i] - a0*(t[i+1]-t[i])/(a1-a0)
      if da[i] gt 0
        let ra[nra] = tc
        let nra = nra + 1
      end
      if da[i] lt 0
        let fa[nfa] = tc
        let nfa = nfa + 1
      end
      if db[i] gt 0
        let b0 = vb[i] - vth
        let b1 = vb[i+1] - vth
        let rb[nrb] = t[i] - b0*(t[i+1]-t[i])/(b1-b0)
        let nrb = nrb + 1
      end
    end
    let i = i + 1
  end
  let qa = integ(i(vdut))
  let qb = integ(i(vpre))
  * 4 reference cycles hold 16 line periods and 2 divided periods
  if nra lt 15 | nfa lt 15 | nrb lt 2
    echo "error: clk_line or clk_div8 edges missing at $tag MHz, rising $&nra falling $&nfa divided $&nrb"
  else
    * pair each rise with the next fall
    let j0 = 0
    if fa[0] lt ra[0]
      let j0 = 1
    end
    let np = nra - 1
    if nfa - j0 lt np
      let np = nfa - j0
    end
    let hi = ra[0,np-1]*0
    let lo = ra[0,np-1]*0
    let k = 0
    while k lt np
      let hi[k] = fa[k+j0] - ra[k]
      let lo[k] = ra[k+1] - fa[k+j0]
      let k = k + 1
    end
    let hmin = 1e12*vecmin(hi)
    let hmax = 1e12*vecmax(hi)
    let lmin = 1e12*vecmin(lo)
    let lmax = 1e12*vecmax(lo)
    let per = 1e12*(ra[nra-1] - ra[0])/(nra-1)
    let perd = 1e12*(rb[nrb-1] - rb[0])/(nrb-1)
    let pdut = -1e3*v(vdd)[0]*qa[n-1]/(t[n-1]-t[0])
    let ppre = -1e3*v(vdd)[0]*qb[n-1]/(t[n-1]-t[0])
    echo "clk_high_min_ps_$tag = $&hmin"
    echo "clk_high_max_ps_$tag = $&hmax"
    echo "clk_low_min_ps_$tag = $&lmin"
    echo "clk_low_max_ps_$tag = $&lmax"
    echo "clk_period_ps_$tag = $&per"
    echo "div8_period_ps_$tag = $&perd"
    echo "comb_power_mw_$tag = $&pdut"
    echo "presc_power_mw_$tag = $&ppre"
  end
  let c = c + 1
end
.endc
.end
