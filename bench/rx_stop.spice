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

* Input noise. .noise of the self-biased first stage at tt gives 7 to 9 nV/rtHz input
* referred from 30 to 200 MHz. Gaussian steps of 300 ps at 1.73 mV rms give about 42 nV/rtHz,
* five times that density, and 36 nV/rtHz at 1 GHz. Each step is a breakpoint. On the
* earlier receiver, steps of 100 ps at 3 mV, the same density, gave the same noise
* inside it within 4% for 2.5 times the time points.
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
* Edges are counted from the input's last crossing of its mid level, on the
* source before the noise. The receiver answers that crossing with one edge on
* ref_p and one on ref_n, and every further edge up to 500 ns later, about five
* of stage 1's R1 C2 time constants, is counted. The step at the mid stop ends
* at the mid level and crosses nothing, so there the last crossing is the
* falling edge before it. last_edge is the receiver's last edge after that
* crossing, interpolated. ref_p follows the input and ref_n is its complement.
* Where the receiver's delay is longer than a half period (ss at -40 C), its
* answer to the crossing before is still on the way at the last crossing, and
* the output is then already at its final level. That answer is not counted.
let tend = 51.08e-9 + 500e-9
let k = 0
while k < 3
  alterparam case = $&k
  reset
  tran 50p $&tend 0 200p
  let vh = v(vdd)[0]/2
  let t = time
  let n = length(t)
  let tm = t[1,n-1]
  let ix = vector(n-1)
  let vc = v(src) - v(nz)
  let vx = vh + 1e-3
  let cin = vc gt vx
  let din = abs(cin[1,n-1] - cin[0,n-2])
  * an input that never crosses leaves tin at 0, and the run check fails
  let tin = 0
  let ii = 0
  if vecmax(din) > 0.5
    let ii = vecmax(ix*din)
    let tin = t[ii] + (vx - vc[ii])*(t[ii+1] - t[ii])/(vc[ii+1] - vc[ii])
  end
  let up = cin[ii+1]
  let vp = v(ref_p)
  let vn = v(ref_n)
  let sp = vp gt vh
  let sn = vn gt vh
  let ep = abs(sp[1,n-1] - sp[0,n-2])
  let en = abs(sn[1,n-1] - sn[0,n-2])
  let after = tm gt tin
  let nfp = floor(mean(ep*after)*(n-1) + 0.5) - (sp[ii] eq up)
  let nfn = floor(mean(en*after)*(n-1) + 0.5) - (sn[ii] ne up)
  let eb = ep * (tm lt tin) * (tm gt 20e-9)
  let nrun = floor(mean(eb)*(n-1) + 0.5)
  if nrun < 10
    echo error receiver did not run before the stop, $&nrun edges
  else
    if nfp < 1 or nfn < 1
      echo error receiver did not answer the last input edge, $&nfp on ref_p and $&nfn on ref_n
    else
      let ne = nfp + nfn - 2
      * last edge on either output, interpolated to the half level
      let ip = vecmax(ix*ep*after)
      let tp = t[ip] + (vh - vp[ip])*(t[ip+1] - t[ip])/(vp[ip+1] - vp[ip])
      let iq = vecmax(ix*en*after)
      let tq = t[iq] + (vh - vn[iq])*(t[iq+1] - t[iq])/(vn[iq+1] - vn[iq])
      let tl = tp
      if tq > tp
        let tl = tq
      end
      let tlast = (tl - tin)*1e9
      if k = 0
        echo edges_high = $&ne
        echo last_edge_high_ns = $&tlast
      end
      if k = 1
        echo edges_low = $&ne
        echo last_edge_low_ns = $&tlast
      end
      if k = 2
        echo edges_mid = $&ne
        echo last_edge_mid_ns = $&tlast
      end
    end
  end
  let k = k + 1
end
.endc
.end
