kaomul_ring start-up from a vdd ramp, four flop clock loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramp, 0 to vdd in 1 us
vsup src 0 pwl(0 0 1u {vdd})
rsup src vdd 2

* separate supply for the loads, so power_uw is the ring's own
vload srcl 0 pwl(0 0 1u {vdd})
rload srcl vddl 2

xdut clk_ring vdd 0 kaomul_ring

* four flop clock pins and wire
xf1 clk_ring q1 vddl 0 0 vddl vddl q1 sky130_fd_sc_hd__dfrtp_1
xf2 clk_ring q2 vddl 0 0 vddl vddl q2 sky130_fd_sc_hd__dfrtp_1
xf3 clk_ring q3 vddl 0 0 vddl vddl q3 sky130_fd_sc_hd__dfrtp_1
xf4 clk_ring q4 vddl 0 0 vddl vddl q4 sky130_fd_sc_hd__dfrtp_1
cwire clk_ring 0 15f

* The ring core runs at twice clk_ring, 45 to 60 MHz over corners, so a 0.25 ns step
* limit gives at least 65 steps a core cycle. At 0.4 ns the divider flop glitched.
.option method=trap klu
.tran 0.1n 2u 0 0.25n

.control
set num_threads=1
set rndseed=1
run
let ok = 1

* supply after the ramp
let vfin = -1
meas tran vfin avg v(vdd) from=1.1u to=1.2u > /dev/null
if vfin < 0
  let ok = 0
end
let vh = vfin/2

* ten cycles from 1.2 us, where the period has settled to 0.1%
let t0 = 1.2u
let tfirst = -1
let hsum = 0
let k = 0
repeat 10
  let tr = -1
  let tf = -1
  meas tran tr when v(clk_ring)=$&vh rise=1 td=$&t0 > /dev/null
  meas tran tf when v(clk_ring)=$&vh fall=1 td=$&tr > /dev/null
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
  let k = k + 1
end
let tlast = -1
meas tran tlast when v(clk_ring)=$&vh rise=1 td=$&t0 > /dev/null
if tlast < 0
  let ok = 0
end

* first full-swing edge, searched from vdd at 0.5 V
let lo = v(clk_ring) - 0.1*v(vdd)
let hi = v(clk_ring) - 0.9*v(vdd)
let tv = -1
meas tran tv when v(vdd)=0.5 rise=1 > /dev/null
let lotv = 1
meas tran lotv find lo at=$&tv > /dev/null
let tl = tv
if lotv > 0
  let tl = -1
  meas tran tl when lo=0 fall=1 td=$&tv > /dev/null
end
let ts = -1
meas tran ts when hi=0 rise=1 td=$&tl > /dev/null
if tv < 0
  let ok = 0
end
if tl < 0
  let ok = 0
end
if ts < 0
  let ok = 0
end

* power into the ring over the same cycles
let pin = -v(vdd)*i(vsup)
let pw = -1
meas tran pw avg pin from=$&tfirst to=$&tlast > /dev/null
if pw < 0
  let ok = 0
end

if ok > 0
  let f_ring_mhz = 10/(tlast - tfirst)/1e6
  let duty_pct = 100*hsum/(tlast - tfirst)
  let start_ns = ts*1e9
  let power_uw = pw*1e6
  echo "f_ring_mhz = $&f_ring_mhz"
  echo "duty_pct = $&duty_pct"
  echo "start_ns = $&start_ns"
  echo "power_uw = $&power_uw"
else
  echo "ring bench: a measurement failed, no figures printed"
end
.endc
.end
