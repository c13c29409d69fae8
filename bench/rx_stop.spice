kaomul_rx with the reference stopped high, low and at mid level, seeded input noise
* Models, kaomul_rx and the kit cells come from signoff.

.param vsup={vdd}
.param vmid={vsup/2} hi={vsup/2+0.4} lo={vsup/2-0.4}
.param case=0
.param vstop={case==0 ? hi : case==1 ? lo : vmid}

vdd vdd 0 {vsup}
vdl vdl 0 {vsup}

* 200 MHz 0.8 Vpp square with 80 ps edges for ten cycles, then held at vstop from 51 ns
vsig src nz pwl(0 {vmid} 1n {vmid} 1.04n {hi}
+ 3.5n {hi} 3.58n {lo} 6n {lo} 6.08n {hi} 8.5n {hi} 8.58n {lo} 11n {lo} 11.08n {hi}
+ 13.5n {hi} 13.58n {lo} 16n {lo} 16.08n {hi} 18.5n {hi} 18.58n {lo} 21n {lo} 21.08n {hi}
+ 23.5n {hi} 23.58n {lo} 26n {lo} 26.08n {hi} 28.5n {hi} 28.58n {lo} 31n {lo} 31.08n {hi}
+ 33.5n {hi} 33.58n {lo} 36n {lo} 36.08n {hi} 38.5n {hi} 38.58n {lo} 41n {lo} 41.08n {hi}
+ 43.5n {hi} 43.58n {lo} 46n {lo} 46.08n {hi} 48.5n {hi} 48.58n {lo} 51n {lo} 51.08n {vstop})

* Input noise. .noise of the first stage at tt gives 7 to 9 nV/rtHz input referred
* from 30 to 200 MHz. Gaussian steps of 300 ps at 1.73 mV rms give about 42 nV/rtHz,
* five times that density, and 36 nV/rtHz at 1 GHz. Each step is a breakpoint. Steps
* of 100 ps at 3 mV, the same density, gave the same noise at the second stage's
* output within 4% for 2.5 times the time points.
vnz nz 0 dc 0 trrandom(2 300p 0 1.73m 0)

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

.option method=trap klu
.control
set num_threads=1
* R1 C1 is about 50 ns at tt and 60 ns at ss, so edges are counted
* from 300 ns after the stop, for 200 ns
let tstop_in = 51.08e-9
let tchk = tstop_in + 300e-9
let tend = tchk + 200e-9
let k = 0
while k < 3
  alterparam case = $&k
  reset
  tran 50p $&tend 0 200p
  let vh = v(vdd)[0]/2
  let d = v(ref_p) gt vh
  let n = length(d)
  let d1 = d[1,n-1]
  let d0 = d[0,n-2]
  let tm = time[1,n-1]
  let e = abs(d1 - d0) * (tm gt tchk)
  let ne = floor(mean(e)*length(e) + 0.5)
  let eb = abs(d1 - d0) * (tm lt tstop_in) * (tm gt 20e-9)
  let nrun = floor(mean(eb)*length(eb) + 0.5)
  if nrun < 10
    echo error receiver did not run before the stop, $&nrun edges
  else
    if k = 0
      echo edges_high = $&ne
    end
    if k = 1
      echo edges_low = $&ne
    end
    if k = 2
      echo edges_mid = $&ne
    end
  end
  let k = k + 1
end
.endc
.end
