kaomul combiner two-period flag and prescaled count, 200 MHz, 1T and 2T tap placement
* Tap k is a 50% pulse delayed by k times the stage delay, through 100 ohm
* into a kit inverter. The stage delay is T/8 for the normal lock and 2T/8
* for the lock to two periods, where taps 4 to 7 repeat taps 0 to 3.
* Rising clk_div8 edges are counted over 32 reference cycles.
* Models, kaomul_comb, kaomul_presc and the kit cells come from signoff.

.param tref = 5n
.param duty = 0.5
.param tsk = {tref/8}
.param tedge = 80p
.param t0 = 2n

vdut vdd 0 {vdd}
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
xpre clk_line clk_div8 vdd 0 kaomul_presc

* Next stages. The counts do not hang on edge timing, so each of the clock
* switch's pins on clk_line is a kit inverter input (2.3 fF against a flop
* clock pin's 1.8 fF), which saves their inner switching. The combiner bench
* has the switch's own cells. clk_div8 and false_2t carry the logic's flop,
* which also brings the kit flop inside kaomul_comb that holds false_2t from
* its extracted layout.
xlsw clk_line 0 0 vddd vddd qsw sky130_fd_sc_hd__inv_1
xlin clk_line 0 0 vddd vddd yin sky130_fd_sc_hd__inv_1
cwl clk_line 0 10f
xlmon clk_div8 dmon vddd 0 0 vddd vddd qmon sky130_fd_sc_hd__dfrtp_1
cwm clk_div8 0 2f
xlflag clk_div8 false_2t vddd 0 0 vddd vddd qflag sky130_fd_sc_hd__dfrtp_1
vdmon dmon 0 0

.option method=trap klu
.control
set num_threads=1
let c = 0
while c lt 2
  if c eq 1
    alterparam tsk = 1.25n
    reset
  end
  * 2 reference cycles to settle, then a 32-cycle window
  * steps of at most 100 ps, 50 a reference cycle
  let tstart = 12e-9
  let tstop = tstart + 32*5e-9
  let tend = tstop + 1e-9
  tran 100p $&tend 0 100p
  let vth = 0.5*v(vdd)[0]
  let t = time
  let n = length(t)
  let tm = t[1,n-1]
  let inw = (tm gt tstart) * (tm le tstop)
  let sv = (v(clk_div8) gt vth)
  let ds = sv[1,n-1] - sv[0,n-2]
  let nrb = floor(mean((ds gt 0) * inw)*(n-1) + 0.5)
  let sl = (v(clk_line) gt vth)
  let dl = sl[1,n-1] - sl[0,n-2]
  let nrl = floor(mean((dl gt 0) * inw)*(n-1) + 0.5)
  let vf = v(false_2t)
  let flag = 0
  if vf[n-1] gt vth
    let flag = 1
  end
  * A running line and a still divider is a stopped prescaler, not a count.
  * A still line counts 0, as the monitor would.
  if n lt 100
    echo "error: run $&c too short, $&n points"
  else
    if nrl ge 8 and nrb eq 0
      echo "error: clk_div8 stopped in run $&c while clk_line rose $&nrl times, no count"
      if c eq 0
        echo "false_1t = $&flag"
      else
        echo "false_2t = $&flag"
      end
    else
      if c eq 0
        echo "count_1t = $&nrb"
        echo "false_1t = $&flag"
      else
        echo "count_2t = $&nrb"
        echo "false_2t = $&flag"
      end
    end
  end
  let c = c + 1
end
.endc
.end
