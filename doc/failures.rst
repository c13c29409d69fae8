Design failures
===============

Each entry is a failure met while building kaomul, with its cause and its fix.

Behavioural loop
----------------

First reference edge pumps a whole period
   On the behavioural loop (ideal pump, no arming flop, no time-out) started at vctl 0.80 V
   and 200 MHz, the first reference edge found no tap8 partner and pumped UP for a whole
   period, so vctl jumped by about 0.3 V before the first comparison and the loop started
   616 ps away from lock instead of about 200 ps. Cause: a detector that pairs the first
   reference edge with nothing. Fix: arm is retimed by a flop on pd_ref, so the first edge the
   detector sees is tap8, and an unpartnered pulse times out after one stage delay.

Closed loop on transistors
--------------------------

The behavioural loop locked at 200 MHz, so the transistor leaves went into the top together
rather than one at a time. The transistor loop locked at tt on its first run once the two
bench faults below were mended.

Loop run over its time limit
   The first typical-corner run, with a 10 ps step limit, had reached about 400 ns when the
   bench's 40 minute limit ended it (about 3 s of CPU per simulated ns for 1246 transistors).
   Cause: the step limit, not the edges, set the step count. Fix: 25 ps, which is 50 steps a
   cycle of the 800 MHz output as the tool notes advise. The run now takes 20 to 30 minutes on
   a loaded machine.

Slip set during acquisition
   At tt the error after the start grew to +457 ps while the band capacitors' bottom plates
   settled, and the UP time-out fired although DN arrived 90 ps before the delayed pd_first,
   because the time-out flop samples the gated "UP alone" level before the DN edge has
   propagated through the and3b. slip then closed the switch's line gate. Cause: the bench
   released slip_clr at 30 ns, before vctl had settled. Fix: the bench holds slip_clr and
   false_clr until 100 ns, as the logic will (it clears slip once vctl has settled). The
   time-out's margin is about 0.2 ns short of a stage delay, which only matters for errors
   near one stage.


Stopped-input noise far too large
   Stage 2 was first biased from the replica, which gave 63 dB of small-signal gain and
   96 mV rms of noise at its output against the 147 mV Schmitt window. Cause: too much gain
   after stage 1. Fix: stage 2 is self-biased through feedback resistors at a gain of one.

Late edge after a stop
   After the input stops high, stage 1's output creeps off the rail over about 150 ns. The
   stage 2 coupling (0.47 pF, 25 ns, gain 2) turned this into a 170 mV undershoot that crossed
   the Schmitt threshold 300 ns after the stop. Fix: C2 down to 9 x 9 um (about 9 ns) at gain
   one, which leaves about 60 mV of creep.

Inverted ref_p
   An extra buffer after the Schmitt flipped the polarity. Fix: buffer removed.

p/n skew of 19 ps
   The edge aligner at L = 0.3 um was too weak. Fix: aligner at L = 0.15 um, 11 to 14 ps at tt.

Duty read 25%
   The deck searched for the second rise after a time that fell on an edge. Fix: it searches
   for the first rise after the fall.

One edge after a stop on mismatched parts
   rx_stop counted from the stop with 20 mismatch samples (design review, LR10). The
   replica-biased receiver gave one extra edge on each output in 4 of 20 samples stopped low
   at ss, 243 to 321 ns after the stop, and in 10 of 20 stopped at mid level at ss and at ff,
   within 21 ns. Cause: stage 1 held a1 at the replica's voltage, so the replica's mismatch
   against stage 1 set o1 at a rail once the input stopped. The slow swing of o1 through
   stage 2 lifted o2 past the Schmitt threshold, only about 100 mV above its centre at ss,
   and an input stopped at its mid level sat on stage 1's threshold, where the offset decided.
   The Schmitt window referred to the input was a few mV. Fix: stage 1 biased at its own trip
   point through R1 from o1, with C2 from o1 to a1 for a gain near 1.9, replica and stage 2
   removed, Schmitt n feedback L 0.9 um. The window referred to the input is now about 70 to
   120 mV, and 0 of 20 samples gave an edge at ss and at ff.

p/n skew of 55 ps after the rework
   With stage 1 self-biased (four units) the rx bench gave 45 to 56 ps of p/n skew at 0.4 Vpp
   and edges 2 to 3.5 ns after the input. Eight units brought the delay down but left 34 to
   46 ps. Cause: o1 now crosses the Schmitt window slowly at 0.4 Vpp, and the Schmitt's weak
   output fed the splitter's pass gate and inverter with a slow edge. Fix: a buffer of twice
   the branch size between the Schmitt and the splitter, which also restores ref_p's polarity
   without stage 2. Skew 7.4, 8.2 and 7.1 ps at tt, ss and ff.

Line and bias
-------------

MIM multiplicity
   Early decks set only MF on the bank capacitors, but the kit model multiplies by m, so band
   codes were wrong. Fix: tune only on the netlisted leaf, unit 2.75 um.

Slow first edges through the bank
   After a DC start a switched-off bank capacitor's bottom plate is pushed below vss and the
   switch junction clamps it, so the first edges see the whole capacitor (889 ps against
   568 ps settled, band 0 at 0.6 V). The line bench starts its reference high so the measured
   edge meets settled plates. The circuit still does this after power-up or a band change, and
   the loop bench sees the line lengthen over its first cycles.

Pulse lost in band 7 at low vctl
   Rising and falling stage delays differ, and a 4 ns high pulse shrank to nothing along the
   line. Fix: the line bench's half period is four stage delays, as at lock.

Band 0 tuned only 1.28:1
   About 0.3 ns of fixed delay came from a 4/0.5, 2/0.5 tap buffer driving the tap load. Fix:
   buffer 8/0.5, 4/0.5, giving 1.45:1.

Band 0 and 1 gap at ss
   Fixed delay grows at ss and tuning fell to 1.25:1, leaving a 24% gap. Fix: floor resistor
   57 to 140 kOhm, degeneration 17 to 11 kOhm, starving devices 1.5 times wider, bank unit
   2.95 to 2.75 um.

Comparator hysteresis 28 mV
   The cross-coupled load ratio of 1.7 gave too much. Fix: ratio 1.5, 22 mV.

Detector and pump
-----------------

Floating source nodes
   An idle leg's source node floated to vbn minus Vt and dumped its charge into vctl after each
   pulse, +10.7 fC a cycle at zero skew, about -270 ps of static error. Fix: sources driven
   rail to rail, band legs switched at their gates.

Replica sized wrong
   Replica devices at L = 1 against legs at L = 0.5 pinned the replica node at 0.06 V. Fix:
   replica units equal to the leg units.

Servo starved at the window's low end
   At vctl 0.6 V the servo tail sat at 0.05 V in triode. Fix: low-Vt pair 10/0.5, tail 2 um
   wide.

15% DC mismatch
   The drop across small main switches degenerated the legs and the replica did not copy it.
   Fix: main switches of 8 and 16 um, replica switches at 1/15 of them. Now -1.6 to -2.0%.

UP stretch overcorrected
   A three-buffer UP stretch fixed slow PMOS legs, then overcorrected to +7 fC a cycle once
   the switches were resized. Fix: stretch removed.

Bench vectors lost after linearize
   Vectors made in .control before linearize are not in the new plot. Fix: made after it.

Combiner and prescaler
----------------------

Duty skew
   High phase 576 to 605 ps against low 648 to 670 ps at tt, 200 MHz. Cause: a weak NOR
   pull-down and a slow series pull-down in the XNOR. Fix: NOR NMOS 0.6 um and rebalanced
   XNOR and XOR widths.

High phases alternating 578 and 605 ps
   The true level-1 output was XNOR(p0, NOT p1), which sees p0 and p1 edges from different
   input states. Fix: a symmetric XOR, the dual of the XNOR. Spread now 7 ps.

Flag never set in the first 2T run
   The bench's false_clr source had its polarity inverted. Fix: corrected in both decks.

Figure names read as numbers
   ngspice read the tag 1t as 1e12. Fix: names written out in full.

Stray figures
   ngspice's meas prints name = value lines of its own. Fix: edges found with vector
   operations in .control.

Low phase 595.8 ps at ss
   The combiner bench at 200 MHz gave a shortest low phase of 595.8 ps at ss against
   596 ps, with the shortest high phase at 643.5 ps. tt gave 624.0 and 618.3 ps, ff 620.0 and
   624.1 ps (high, low). Cause: the output inverter's 1.0 um NMOS let clk_line fall later than
   it rose, most at ss. First attempt, 1.3 um with its dummy alike. ss gave 616.0 and
   623.1 ps, ff 607.3 and 636.9 ps, which passes but overcorrects. Fix: 1.2 um with its
   dummy alike. Shortest high and low phase 611.1 and 631.3 ps at tt, 623.7 and 615.5 ps at
   ss, 610.9 and 633.3 ps at ff (combiner bench, schematic). The comb2t rows hold at all
   three corners. The high less the low phase still moves by about 30 ps from ss to ff.

Clock switch and output buffer
------------------------------

OR merge stretched the high phase
   The or2's series PMOS pull-up made its output fall late, so the high phase grew by 0.17 ns.
   Fix: an inverter then nand2_2, and a weaker first-stage PMOS in the output buffer.

Transistor counter misread kit devices
   The loop bench's counter took the junction formulas of xschem's FET lines, which hold
   spaces, for the model name. Fix: quoted parameter values are removed before the name is
   read.

Bench check window too short
   A 5 ns line check ended after the line had stopped, giving a false missing clock. Fix:
   10 ns.

Bench too slow
   A 10 ps step took 150 s for 425 ns. A 20 ps step moved the shortest phase by 1.7 ps.

Fallback ring
-------------

Ring node swing 0.2 to 1.43 V
   A large first buffer gate loaded the ring node. Fix: the buffer starts with a starved stage
   matching a ring stage.

Duty 33 to 43%
   Starved stages rise and fall unequally. Fix: the ring runs at 50 MHz and a kit flop divides
   by two.

Small swing and a ring four times fast
   Switch length 0.3 um. Fix: 0.5 um.

PMOS starving device cut the swing
   A 1/4 PMOS needed 1.38 V of drive. Fix: see the next note.

Late start
   About 1.3 pF of PMOS gate coupled to vdd pulled vbp up with the supply ramp, so the ring
   stayed off until the ramp ended. Fix: PMOS starving and diode 2/2, resistor 95 to 61 um.
   The ring now starts near 1.26 V of supply.

Loop repairs
------------

Bias poles inside the loop bandwidth
   vbp carried about 1.3 pF of starving gates and a 200 fF MIM on a 2/0.3 diode at 8 to
   38 uA, and vbn repeated it behind a second mirror. The vctl to vbn response fell 3 dB at 8
   to 23 MHz across the window and corners, about the loop bandwidth itself, so the loop
   rang for tens of cycles. Fix: the bias branch scaled six times (follower 24/0.5, diodes
   12/0.3 and 6/0.3, RD and RF a sixth) and the two MIMs removed. vbn now falls 3 dB at 60 to
   180 MHz, and the bias bench reads Elmore time constants of 1.2 to 2.0 ns on vbp.

Kit resistor ignored its multiplier
   The first six-times bias set mult=6 on RD and RF and came out at 1.5 times the current.
   The kit's xhigh_po subcircuits take their value from L and W alone, and m and mult only
   scale the mismatch. Fix: RD and RF drawn as single 1.41 um wide strips of the needed
   length.

Loop gain four to six times higher at 100 MHz
   The pump added band legs as the band rose, and the line's delay slope also grows with
   the band, so alpha near win_lo reached 1.0 at tt and 1.8 at ff at 100 MHz. Fix: the band
   legs are on while their band bit is low (21 units at band 0 down to 7 at band 7), the
   loop capacitor is 3.3 pF, and the logic accepts a band only inside an acceptance window
   of 0.40 to 0.58 vdd from a second comparator pair. A line sweep by hand gives alpha of
   0.08 to 0.35 at the accepted lock points from 100 to 200 MHz at every corner, with no
   frequency left uncovered. The acceptance window's lower end could not go higher,
   because at ff band 7 reaches 100 MHz only at 0.41 vdd.

Smaller pump units, larger static error
   The first gain fix kept a 1.1 pF capacitor and cut the pump unit to a third. The pump
   bench then read a static error of 90 ps at tt, because the switching charge of the legs
   did not shrink with the current. Fix: units back at icp_n / 2 and the capacitor three
   times larger.

Band legs weaker than the base leg
   With the band legs on, UP fell 15% short of DN at zero skew. The gates of the band legs
   sat behind 0.42/0.15 pass devices, so the source step of each leg kicked its own gate.
   Fix: pass devices of 3 um. The residual is a net DN charge of up to 3 fC at band 0 and
   7 fC at ff's window top, 28 to 45 ps of static error at band 0 mid window.

Acquisition from preset slower than the run
   First attempt. Near lock alpha is bounded, and far from lock each DN pulse is cut at one
   stage by the time-out, so vctl falls 10 to 30 mV a cycle from preset. A whole-deck run by
   hand took about 60 cycles to settle at tt and was still 110 ps off after 80 cycles at ss.
   Second attempt. A slew boost (three more mirror units on icp_n while win_hi is high) cut
   the dead zone above the window to a few cycles, but the tail inside the window remained.
   The loop bench therefore starts near lock (the design review's DR10), and acquisition
   from preset stayed with the model.
   Third attempt, after the pump's repairs (replica pole removed, pump units falling with
   the band). A whole-deck run by hand from preset at 200 MHz settled within 50 ps 25 cycles
   after arming at tt (band 1) and 33 at ss (band 0), and held lock through the step with 10.7 and
   30.1 ps of phase error. DN pulses are cut at the time-out for 8 to 10 cycles but vctl stays above
   the window for only 3 to 4 of them. The run needs 620 ns and 31 to 41 CPU minutes a
   corner, 2.5 times the near-lock run, so it stays outside CI as make acquire.
   Fix, once the monitor's adc bridges left the deck: the loop bench runs from preset in CI
   at every corner, in the band of the model's cold start, and stops at 490 ns. With preset
   now at vdd (Preset short of vdd, repaired) the line came within 50 ps 32, 33 and 25
   cycles after arming at tt, ss and ff (band 0, 0 and 1), in 894, 829 and 1037 CPU s of
   the transistor run (signoff sim of the loop bench on the schematic, with the receiver,
   pump and acceptance window of this revision).

Output still on the fallback clock in the lock window
   The first 400 ns run from preset cleared at 215 ns and dropped sel_fb at 240 ns. At ss
   the output reached the line clock only at 329 ns, 89 ns after sel_fb, inside the last 16
   cycles, so lock read 0 with the taps locked. Cause: sel_fb crosses into the fallback
   domain on two falling edges of the ring, 44 ns apart at ss, and the bench allowed 90 ns.
   Fix: the bench allows three periods of the slowest ring, 135 ns, before both the power
   window and the lock window, and the run stops at 490 ns. The 100 MHz run clears at
   80 ns, drops sel_fb at 100 ns and stops at 410 ns for the same reason.

Slip edge close to a line rise
   slip reached the switch's dlclkp enable unretimed. A sweep of the slip edge outside the
   bench found a 0.540 ns output pulse at ff with slip 98 ps before a line rise at loose
   tolerances, 0.596 ns at reltol 1e-3, against 0.569 ns in the switch bench's own case.
   The switch bench then stepped slip across a line period, in 10 ps steps over the 0.3 ns
   before a rise. At ss a slip edge 240 ps before a line rise gave a 0.5347 ns output pulse
   (switch bench, schematic), because the gate's latch closed while its enable fell. tt and
   ff stayed at 0.595 and 0.601 ns with 20 ps steps. Fix: slip is retimed by a dfrtp on
   clk_line's rising edge, so the enable moves only while the latch is shut, as line_en does.
   It costs one line period of slip latency, and the line stopped after a lost reference is
   still released through line_dead. With the retiming the slip sweep's shortest pulse is
   0.5939, 0.5636 and 0.6011 ns at tt, ss and ff (switch bench, schematic, 10 ps steps).

Loop cases started short of lock at ss
   The first runs of the loop cases armed the detector at 15 ns and placed the event 10 ns
   after the switch reached the line. At ss the first armed comparison met the slow first
   edge after the start, 5.8 ns through the line, timed out on UP and raised vctl by 11 mV,
   and the switch reached the line at 57 ns, so the line was still 115 ps short at the event.
   Fix: the detector arms at 25 ns, once those edges have passed, and no event comes before
   90 ns. The ss cases now start 34 ps short, tt 8 ps short (cases_edge, schematic).

Preset short of vdd
   With preset and on_fb high, vctl sank from vdd to 1.50 V at tt and 1.38 V at ss within
   10 ns (whole-deck runs by hand). Cause: with UP off, the clamp holds the UP source node at
   ground, and the UP current sources then conduct backwards from vctl, whose potential is
   above their gate by more than a threshold. A preset device 10 times wider only raised ss
   to 1.55 V. The level stays above the window top at tt and ss (ff not run), where the
   line's delay is flat, so the line still starts shorter than one period. Left as it is.

Detector armed on a runt at 100 MHz
   A whole-deck run by hand at ff, 100 MHz, armed at the first reference cycle while the
   receiver was still settling. The detector then paired each reference edge with the tap8
   edge of the same cycle, pumped UP to the time-out every cycle and ran vctl away. Cause:
   arming before the reference was clean. The logic qualifies the reference for 8 ring
   cycles first, so the bench arms after 3 reference cycles too. slip flags the wrong
   pairing, and the logic's restart clears it.

Slow settling at ss
   At ss, 200 MHz, band 0, the loop bench's error crosses zero 16 cycles after arming and
   keeps rising to +55 ps, and after the reference step it falls back by only about 1 ps a
   cycle. vctl rises 0.25 mV a cycle at +50 ps, where it fell about 1 mV a cycle at -50 ps,
   so near lock the pump's gain for UP is a quarter of its gain for DN. In the first
   attempt, the loop as repaired above, the run ended at +65 ps and still falling. In the
   second, the UP legs were made 7% wider than the replica to cover the charge they lose at
   turn-on. The pump bench's zero-skew error at band 0 mid window then fell from 22 to 10 ps
   at ss and from 28 to 20 ps at tt, and the loop ended at +39 ps at ss, still falling 1 ps
   a cycle, so the lock test on the last 16 cycles fails. At 100 MHz (band 3, make sweep,
   before the trim) the loop did settle, at +48 ps. The slow UP side points at the
   source-switched UP legs turning on late at ss and 125 C, and the next attempt is
   gate-switched or faster-switched UP legs. lock_corners stays pending at ss.

Slow settling at ss, third attempt
   Run alone with the bias, vctl held and the kit cells extracted, the pump's UP and DN
   charge per ps agree within 20% near zero skew at band 0 and band 3 at every corner's lock
   point, so the UP gain was never a quarter of the DN gain. A probed loop run showed the
   cause. The servo's replica drain vrep sat on a 0.46 pF capacitor and followed vctl only
   through the replica's imbalance current, taking 80 ns or more to settle at ss. While vctl
   moved, the servo bent the UP bias to slew that capacitor, and every UP leg gained or lost
   the same share over the 0.8 ns reset overlap. With vctl ramped 2 mV a cycle the zero-skew
   charge moved by up to 2.9 fC at ss, and the offset outlasted the ramp by tens of cycles.
   Fix: no capacitor on vrep, so the 1.3 pF on the UP bias is the servo's dominant pole,
   settling in 10 to 20 ns, and the UP diode narrowed from 1.8 to 1.45 um to centre the
   servo. The ramp now moves the charge by 0.11 fC at ss. The loop bench at ss locks at
   28.8 ps (signoff sim, schematic). At ff and 100 MHz the static error rose from 12.7 to
   14.9 ps, because the centring adds about 0.13 fC of UP charge at band 7.

Time-out at 200 ps skew at ss
   The pump bench's pair at 200 ps skew set slip at ss, either way round, although the
   time-out ends a pulse only one stage after it starts. The time-out flop samples the
   UP-alone or DN-alone level from an and3b, which ends a clock to Q and an and3b delay after
   the partner edge, and the flop needs a setup time. At ss these exceeded the one delay
   gate on its clock. Fix: a second dlygate4sd1 on each time-out clock. The time-out now
   needs 300 to 350 ps of skew at ss and 400 to 450 ps at tt and ff, slip_at_200ps_skew is
   0 at every corner, and a capped pulse lasts 865 ps instead of 710 ps at ss.

Benches on the budget
---------------------

Switch bench over its CPU budget
   With the kit cells extracted, the twelve switch cases took 31 CPU minutes at tt. Every
   case ran the line at 800 MHz for its whole length and restarted from an operating point.
   Fix: two runs from power-up with chained round trips, the line fast only around each
   handover and held high otherwise, KLU and looser transient tolerances. Now 2.1 to 2.5
   minutes a corner, the shortest phase within 3.4 ps of the old settings.

Aborted transient read as a pass
   A switch run stopped with "Timestep too small" yet wrote its waveform and exited 0. Fix:
   the bench fails on an aborted run and on a waveform that ends before its stop time.

Pump charge off by half
   At ngspice's default 10 fC charge tolerance the pump bench read -1.5 fC where 5 ps steps
   gave -2.95 fC, because the pump's few fC pass through switch transients of tens of fC.
   Fix: chgtol of 1 fC and charge integrated on the simulator's own points.

pdcp and comb2t benches over budget
   Every band at both window ends with three pulse pairs took about 7 minutes a corner, and
   comb2t took 208 s at ff. Fix: one pair per band and pump currents at one condition, KLU,
   kit inverter pin loads in place of three flops in comb2t. Now 1 to 2 minutes each.

First edges die in the line bench
   With anti-phase drive at the lock period the first rising edges at band 0 after the DC
   start died by stage 3, and again after a change from band 7 to 0. The first edge
   through a stage pumps the floating bank plates and runs about twice as slow. Fix: that
   edge is held high for two line delays, and edges are paired by count, so a lost edge
   fails the bench.

Stepped vctl read the bias lag
   With the old bias, eight vctl points per band with a few ns of settling gave slopes 30 to
   60% off. Fix: the faster bias, and at least three settled edges after each vctl step.

Numerical scatter at a 100 ps step
   The tap0 to tap8 delay at band 0 scattered 6 ps rms from edge to edge at a 100 ps step
   limit. Fix: 50 ps.

tap8 short by 20 ps
   With no combiner input on tap_p8, S8 ran 618 ps against 646 to 675 ps for S1 to S7 at tt.
   Fix: a dummy splitter and pulse gate on tap_p8, as on every other tap. S8 now equals S4,
   and the output periods spread 33 ps instead of 60 ps with no mismatch. The remaining
   pattern repeats every four stages.

Logic and model
---------------

First monitor count read 15
   The reference domain opened its first window one cycle after reset release, while the
   prescaler domain was still in reset, so the first edge was missed. Fix: the first window
   opens 8 reference cycles after release.

Reset test saw every output unknown
   The reset test started rst_n at 0 by an initialiser, so no negedge fired and no flop was
   reset. Fix: rst_n starts unknown and is driven low at 1 ns.

Two-period lock counted edges in the model
   A model line a few ps off two periods gave clk_line slivers of 1 to 5 ps each cycle, which
   the model's prescaler counted. The gates would swallow them. Fix: clk_line pulses under
   40 ps are dropped, as the pulse gates and XOR tree do.

Doubled first correction in the model
   Starting the model in a steady lock paired the present edge twice, so the first error
   ratio read 0.54 instead of 0.76. Fix: the start counts the comparison that closes at the
   present edge as already made.

Lock missed at a 17 MHz ring
   The cocotb wait returned between locked rising and the trace's next sample, so no lock
   time was read. Fix: the wait lets the trace catch up for one reference period.

Loop's static error moved with the step limit
   At a 50 ps step limit the tt loop read 4.3 ps of static error against 13.3 ps at 25 ps.
   With a charge tolerance of 1 fC both step limits read 11.8 and 12.6 ps, at twice the CPU
   time. The pump's few fC per cycle pass through switch transients of tens of fC, so the
   default charge tolerance hides them unless the step is short. The loop keeps its 25 ps
   limit and the default charge tolerance, which read within 1 ps of the 1 fC runs.

CI over its CPU budget
   The fresh-clone run of the commit "Attempts on acquisition from preset numbered" printed
   114.4 core-minutes against 98.3 for the run before. The same loop decks took 11 to 13%
   more CPU on a busier machine, and the ring fault ran to its end at every corner where it
   had stopped early before. In runs of 120 ns at tt the monitor's bridges alone cost about a
   third (366 and 389 s with them, with and without d_cosim, against 271 s without them),
   because every clock crossing they sense restarts the time step. A 50 ps step limit saves
   18% but moves the static error (see Loop's static error moved with the step limit), so it
   was not taken. First fix: the 200 MHz run clears at 60 ns, moves to the line clock at 85 ns,
   steps at 130 ns and stops at 265 ns instead of 300, with a 60 ns power window, and the 100
   MHz run stops at 390 ns instead of 400. CI then printed 104.5 core-minutes, still over.
   Second fix: the 200 MHz run stops at 250 ns. The waveforms of that CI run cut at 250 ns
   read the same lock, slip, switch and power figures, with phase errors 0.3 to 0.9 ps
   larger. The monitor publishes at 237 to 239 ns and the output reaches the line clock at
   144 to 151 ns, before the lock window opens at 165 ns. The monitor's bridges, a third of
   each 200 MHz run, remain the largest single cost.

Icarus in d_cosim slowed the loop by two thirds
   With the monitor's RTL in Icarus through d_cosim the tt loop took 1192 s of CPU against
   724 s without it, and the first 80 ns alone 300 s against 214 s. The deck with d_cosim
   takes 25% more time points even with the monitor's clocks held static, and Icarus adds
   its own cost on top. Fix: the same RTL compiled by Verilator (ngspice's vlnggen) into
   d_cosim, 257 s for the 80 ns, and its outputs read with eprint rather than dac bridges.

Monitor stuck unknown in d_cosim
   The monitor's count never appeared. Its reset was low from time zero, so the flops saw no
   edge of rst_n, and the ring domain's first clock came after the release. Fix: the deck's
   reset starts high, falls at 0.5 ns and rises at 2 ns.

Calibration failure cases
   First attempt. With the hand-set typical parameters, references at 0.85 times band 7's
   reach at the window bottom and 1.15 times band 0's reach at its top ended in cal_fail.
   With the fitted typical set both ended with the search back at band 0 and no cal_fail.
   Second attempt, traced in the logic bench. Below the range vctl fell from preset through
   the acceptance window in more than 16 ring cycles, so band 0 was accepted in passing,
   verification then failed on slip and the search restarted from band 0, forever. Above
   the range band 0's shortest delay is longer than the period, the detector drove the line
   towards two periods and false_2t rose, then the search climbed to band 1, verified,
   failed on false_2t and restarted from band 0, forever. Fix in the sequencer. A
   verification that fails with vctl below acc_lo goes on one band up, and at band 7 is
   cal_fail. false_2t during the search at band 0 is cal_fail. Both cases now end in cal_fail
   (band 7 and band 0) and the other cases still pass. At 90 and 215 MHz the typical line
   locks correctly (bands 5 and 0), because its bands reach about 45 to 360 MHz and the
   logic has no clock that tells 90 from 100 MHz. Those two cases stay in the bench as listed
   misses that the failure count leaves out.

Ring and receiver benches over budget
   The ring bench ran 3.6 us at a 0.2 ns step, 79 to 103 CPU s a corner, and rx_stop's
   100 ps noise steps gave 28,000 time points a case. Fix: ten ring periods from 1.2 us in a
   2 us run at a 0.25 ns step with KLU (0.4 ns made the divider glitch), and 300 ps noise
   steps at the same density. Now 33 to 45 s and about 17 s a corner, figures within 0.1%.

Gap between the acceptance windows at ss
   With the acceptance window at 0.40 to 0.58 vdd the fitted ss model's band 0 accepted
   193.2 to 243.7 MHz and band 1 145.9 to 192.7 MHz, a gap. Cause: the window's delay ratio
   at ss (about 1.26) was below the band 0 to 1 step (about 1.27), and raising acc_hi gains
   little on the flat top of the tuning curve. Fix: acc_lo at 0.38 vdd. On the models fitted
   with the earlier window, 0.39 left 7% overlap at ss and 0.37 put ff's largest bandwidth at
   9.7%. With 0.38 the model bench gives 14.9% at ss and a bandwidth of 8.9% at ff, and
   alpha at acc_lo at ff came to 0.42, above design review DR9's aim of 0.4, while the fit
   still placed its grid point and line runs at 0.40 vdd and interpolated the delay at
   acc_lo from 1/3 vdd. With the fit's points moved to 0.38 vdd the CI run of the commit
   "Loop from preset at every corner..." gives 15.2% at ss, alpha 0.029 to 0.388 over every
   corner and a largest bandwidth of 8.0% at ff.

Preset short of vdd, repaired
   First attempt. The UP switch's inverter became a nand2 of up_b and pre_b, so preset
   closed the UP source switch and opened its clamp. Preset then reached vdd, but the pump
   bench's zero-skew error at band 0 mid window moved from +19.1 to -11.6 ps at tt and from
   +8.1 to -45.1 ps at ss. Cause: the nand2's series pull-down ended every UP pulse later,
   while the DN path kept its delay. Fix: the inverter stays, a 4 um NMOS in the clamp's
   source opens the clamp, and a 4 um PMOS holds the UP source at vdd while preset is on.
   Preset now reaches 0.99999 vdd at tt, ss and ff, and the zero-skew error moved to 17.6 ps
   at tt and 4.9 ps at ss (pdcp bench, schematic; the ss figures before come from its pump
   run alone).

Preset run too short
   The pdcp bench's first preset run lasted 40 ns, and vctl still rose 35 to 45 mV in its
   last 10 ns. Fix: 120 ns of preset, about the logic's four ring cycles at the fastest ring.
   vctl passes 0.95 vdd 24 to 34 ns after preset rises.

Receiver run's time points printed alike
   The fit's receiver run wrote time points 0.3 fs apart, where the noise steps met the
   input's corners, and they printed as equal times, which the reader refuses. Fix: the
   waves are written on a 10 ps grid.

Model time-out past the step
   With the time-out delay added, an UP pulse started by a step's closing edge timed out
   after the step had ended, so its charge and slip came a cycle late. Fix: a step runs the
   detector to D/8 plus the longer time-out after its closing edge.

Pump time-out longer with extracted cells
   The fit's time-out run, with every kit cell from its extracted layout, caps a lone DN
   pulse at 971 ps at tt from a stage of 597 ps at the pins, against 790 ps in the pdcp
   bench, whose deck takes the kit cells inside kaomul_pdcp from the kit's SPICE. The same
   run with the pdcp deck's cells gives 830 ps. About 140 ps of the difference is the
   extracted cells' junctions and wires. The remaining 40 ps between the two runs on the same
   cells was not traced. The model takes the extracted figure.

Drawn line
----------

Extracted line short of 800 MHz at ss
   The first drawing of the line reached 767.4 MHz at ss in the line bench on its extracted
   netlist, against 1002 MHz for the schematic with estimated wire loads and the row's 800.
   Cause: with every band switch off, the bottom plates k0 to k2 float in series with their
   MIM units, and their metal 3 lay over metal 2 supply straps and buses, 4.2, 7.0 and
   14.3 fF a half. Each tap also carried 9.1 fF of wiring, some of it to x and to the
   opposite tap. Removing the plate wiring alone from that netlist gave 915 MHz, the tap
   wiring alone 891 MHz. Fix: devices in rows with the supplies and buses on metal 1 outside
   the bank's footprint, the out wire on one short track. k2 fell to 10.8 fF, a tap to
   7.5 fF, and the line reaches 837.5 MHz at ss. The half grew from 11.6 x 15.3 to
   12.0 x 17.4 um.

Smaller buffer tried for speed
   Halving the buffer after x (4/0.5 and 2/0.5) in the first extracted netlist to lighten x
   gave 748.2 MHz at ss against 770.1 MHz for the same netlist unchanged, both line benches
   run by hand, since the buffer then drives the tap more slowly than x gains. The buffer stays at 8/0.5 and 4/0.5.

Extracted line twice as slow to simulate
   The first drawing had 606 transistors in its extracted netlist against the schematic's
   318, since each finger extracts as its own device. A line run took 77 s against 30 s for
   the schematic, and the 200 MHz loop at ff took 1428 CPU s with a 212 s fit, over the
   20 minute limit for one run. Dropping the 1691 coupling capacitors saved only 8%. Fix:
   one finger for every device but the 21/0.3 starving PMOS, drawn as two, so 346
   transistors.

Slow acquisition at the top of band 0
   On the extracted line the loop bench at ss needed 57 cycles from arming to within 50 ps,
   past the bench's clear at 47, where the schematic had needed 33. Cause: the extracted
   band 0 reaches only 201.7 MHz at the top of the acceptance window at ss, so 200 MHz
   locks at 0.575 vdd, where the fitted alpha is 0.038 and the error falls by about 3.4% a
   cycle. The slew boost above the window does not help there, since the last 46 cycles
   run inside the window. First attempt, analysis: a faster band 0 at ss needs more line
   current, which the bias pole row (2.23 ns against 2.3 at ss) and the bandwidth row (9.0%
   against 10 at ff) leave no room for as they stand.
   Second attempt: band 0 got a pump leg of its own, 10 units on top of its 21, enabled by a
   kit nor3 of the band bits, since band 0's alpha is the lowest of all bands at every
   corner. At ss the loop then came within 50 ps 34 cycles after arming. But the static
   error rose to 22.95 ps at tt and 43.6 ps at ff, against 1.34 and 21.7, and the model's
   response to the step ran 20.5% from the transistors' at ff (signoff sim of the loop
   bench at every corner). The shared source switches were sized for 21 units, and with 31
   their drop left band 0 DN-heavy, at a fitted offset of 43.6 ps at tt against 13.1.
   Third attempt: the leg with both source switches and their replicas 1.5 times wider, the
   drop of before at band 0. The fitted band 0 offset fell to 0.4 ps at tt, but band 7's
   moved from -36.6 to -55.8 ps. The loop at ss settled to -26 ps, so it came within 50 ps
   only 49 cycles after arming, and the 100 MHz loop at ff lost lock in band 5, its mean
   error -41 ps against the tolerance of 50 on every cycle.
   Both attempts were taken out.
   Fourth attempt, kept: the faster line at ss of Faster line at ss, which puts the 200 MHz
   lock at 0.49 vdd with a fitted alpha of 0.072 (model bench at ss). The loop at ss then
   came within 50 ps 50 cycles after arming, against 57, still past the clear at 47
   (signoff sim of the loop bench at ss, 490 and 620 ns runs alike). The record shows why:
   preset now leaves the line 520 ps short of the period, against 310 ps, and vctl spends
   cycles 7 to 40 on the flat top between 1.14 and 0.87 V, where the error falls by only 2
   to 6% a cycle. alpha at the lock point no longer sets the time. The row stays open with
   50 cycles.

Model off at the top of band 0
   In the same ss run the model's response to the 120 ps step ran 26 ps from the
   transistors', 21.7% of the step against the row's 20. The transistors settle to -20 ps
   and the model to +10 ps. Cause: the model takes one pump offset a band, fitted at
   0.49 vdd, and at ss the loop locks at 0.575 vdd. What moves the transistors' offset
   there was not traced. First attempt, an offset fitted across the window, was not needed.
   Repaired by the detector's skew and the bend of the tuning curve (Model's offset missed
   the detector's skew, Model's tuning curve straight across its bend). With both the loop
   bench read 7.7, 4.1 and 12.8% at tt, ss and ff (fresh-clone CI of "Model takes the
   detector's skew...").

Loop benches over their CPU limits
   Two fresh-clone CI runs of the same code on the extracted line took 1230 and 1349 CPU s
   for the 200 MHz loop bench at ff (1148 and 1262 for the transistor run, 82 and 87 for
   the fit), against the 1200 s limit for one bench at one corner, and make test took 149.6
   and 163.6 core-minutes against its 150. The same bench took 1142 s in a signoff sim run
   beside six others, and 1056 s on the schematic. Cause: the extracted line's 346
   transistors and 1665 coupling capacitors against the schematic's 318 and none, and a fit
   of 54 to 97 s against 41 to 47 s, with about 10% between runs of the same code on this
   machine. Fixes: the command benches' runs read signoff's ngspice settings (Command
   benches without signoff's ngspice settings), and the loop cases take a 50 ps step limit,
   since they read output phases and not the pump's charge. At tt the cases then took 270 to
   304 CPU s a run against 378 to 385 at 25 ps, with the same settings otherwise. Their
   shortest phases moved by up to 7.3 ps, 0.5885 against 0.5958 ns for the band write,
   against the rows' 0.55 (signoff sim of cases_edge and cases_reset at tt, both step
   limits). The cases also let devices whose terminals have not moved skip their
   evaluation (bypass), which took 14% off the analysis of the first 40 ns of a loop run at
   tt and 222 to 255 CPU s a case run. In the loop benches bypass moved the static error by
   3 to 6 ps (-2.97 against 1.34 ps at tt, -23.3 against -20.0 at ss, -15.8 against -9.2 for
   100 MHz at ff), so they run without it. A 200 MHz run that cleared at 200 ns and stopped
   at 440 ns took 10% off the run, but at ss the loop had not settled by then and lost lock,
   with 26 ps of mean error and some of the last 16 cycles past 50 ps (signoff sim of the
   loop bench at ss), so the run keeps its length. The fresh-clone CI of "Model takes the
   detector's skew..." then printed 140.9 core-minutes for make test, within the 150, but
   the 200 MHz loop at ff took 1211 CPU s (1119 for the transistor run, 92 for the fit),
   still over the 1200 for one bench at one corner. The loop cases took 566 and 544 CPU s
   against 960 and 905. With eight benches at a time every whole-deck run took about twice
   the CPU time it takes beside few others: the 100 MHz loop at tt took 809 s beside eight
   other runs and 366 s beside five. Fix: CI runs four benches at a time. Its fresh-clone
   run of "CI runs four benches at a time..." printed 78.2 core-minutes and 21.7 minutes of
   wall time, and the loop at ff took 657 CPU s (598 for the transistor run, 59 for the
   fit).

Command benches without signoff's ngspice settings
   The loop, loop cases, line and switch benches started ngspice in their own folders without
   the .spiceinit that signoff gives its deck benches and the fit gives its runs. Without
   ngbehavior=hsa this ngspice took 57 s to reach an operating point of the whole deck at tt,
   against 5 s with it, before every loop run. The loop's figures at all three corners and
   the line bench's at ss came out the same to the last digit printed. Fix: every run a
   command bench starts reads the same settings (bench/spiceinit.py).

Model's offset missed the detector's skew
   On the extracted line the model settled 12 to 22 ps above the transistors at every corner
   (runs E). Cause: the model took the pump's offset, which the fit measures at the
   detector's inputs, as an error at the taps. In the loop deck at tt the detector tap of S8
   lags tap8 by 152 ps and that of D0 lags tap0 by 141 ps, so the detector sees the taps'
   error plus 11 ps. Fix: the fit's line run times pd_ref and pd_fb as well, and the model
   takes the pump's offset less this skew. The fit reads 11.3 ps at tt, 17.4 at ss and 5.6
   at ff (fresh-clone CI of "Model takes the detector's skew...").

Model's tuning curve straight across its bend
   In the same ss run the model's error fell by about 8% a cycle after the step against 4%
   for the transistors. Cause: band 0 was timed at 0.28, 0.38 and 0.58 vdd and at vdd, and
   the model ran straight between grid points at 0.49 and 0.58 vdd, across the bend of the
   extracted line's curve. There it gave 3.0 ns/V where eleven measured points give 1.9 to
   2.1 ns/V at 0.56 vdd, the lock point at 200 MHz. Fix: band 0 is also timed at 0.49 and
   0.64 vdd, and the grid holds points from 0.43 to 0.85 vdd between. Against the eleven
   points the fitted band 0 is within 1.1% at tt and ss, against 2.3% before, and its slope
   at 0.56 vdd is 2.0 ns/V at ss. Each point adds about 7 s to the fit's line run.

Upper pump level under the boost's trip at ss
   With band 0's own leg (second attempt in Slow acquisition at the top of band 0) the fit
   stopped at ss with no pump gain above the boost's trip. Cause: near vdd the UP legs
   conduct backwards from vctl, and through the 100 kohm hold that pulled the upper level's
   DC point from 1.197 to 1.135 V, under the trip. Without the leg it stands at 1.145 V.
   The level was raised to 0.80 vdd, 1.183 V at ss with the leg, and the fresh-clone CI of
   "Model takes the detector's skew..." took that fit. But in the one-band fit of the loop
   cases at ff, band 2, the 0.80 vdd level held vctl only at 1.0 V and read a negative UP
   gain (signoff sim of cases_edge and cases_reset at ff). With the leg taken out the level
   is back at 0.70 vdd.

Equal taps and aligned halves
-----------------------------

These runs are ``signoff sim`` of the line bench on the extracted line, one corner each, or
the same bench script on copies of that netlist with device sizes edited, as named. The
line bench times every stage at the lock points of 200 and 100 MHz, and the periods are
those that the stage delays and the detector's skew give there.

Tap 8 carried twice the wiring
   The dummy combiner input on tap_p[8] stood at the right end of the line with its own
   feed and tracks, so tap_p[8] carried 14.39 fF of wire against 7.45 fF on the other taps.
   At ss and 200 MHz S8 took 650.7 ps against 611.9 to 621.4 ps for S2 to S7, the detector
   saw 15.7 ps of skew, and the four periods spread 53.4 ps with no mismatch (78.8 ps at
   100 MHz). Fix: the dummy moved into kaomul_comb as a ninth splitter with a dummy pulse
   gate, every tap leaves the line on the same metal 2 riser drawn inside its half, and
   the supply and bias straps stand at both ends. Every tap_p now carries 8.73 fF and every
   tap_n 8.50 fF. With the old sizes S8 then took 606.9 ps against 607.1 to 609.7 ps for
   S3 to S7, and the skew fell to 1.8 ps.

Halves drift apart along the line
   With the equal taps the spread at ss was still 26.4 ps at 200 MHz and 47.5 ps at
   100 MHz, S1 taking 627.4 ps against 607 to 609 ps for S4 to S8. tap_n fell 104 ps before
   tap_p rose at tap 0 and 1041 ps before at tap 8. Cause: the tap buffer's trip point
   sat low (8/0.5 p over 4/0.5 n), so x rising through the starved p edge reached it sooner
   than x falling through the starved n edge, and the keepers drag each stage by an amount
   that grows with the offset until it saturates after three stages. First attempt,
   keepers of 0.84/0.5, 0.42/0.5 and 1.26/0.5 instead of 0.42/1: the offset at tap 8 fell
   from 238 to 122 ps at tt and 200 MHz with the strongest, but the spread grew from 29.5 to
   45.6 ps at tt and from 7.7 to 29.4 ps at ss, so none was kept. Second attempt, the n
   buffer at 2/0.5: 7.7 ps at ss and 200 MHz, and 34.5 ps at 100 MHz, where the line runs
   at 0.38 vdd and the starved p edge is still faster. Third attempt, kept: the n buffer at
   1.8/0.5, the starving p at 20.5/0.3 and the starving n at 11.15/0.3, the widest one finger
   fits in the half (11.4 failed poly spacing to the next half). At ss the offset runs from
   -45 to -127 ps at 200 MHz and from -68 to -141 ps at 100 MHz, and the spread is 7.98 and
   9.14 ps. Between these, a sweep of the starving p from 18 to 21 um at each n buffer was
   run on netlist copies at ss and tt, and showed that the balance moves with temperature
   and vctl, so one size cannot hold both corners (next entry).

Systematic spread at tt and ff
   With the kept sizes the line bench gives 13.5 and 70.1 ps at tt and 33.9 and 126.6 ps
   at ff, at 200 and 100 MHz (fresh-clone CI, run D), against 7.75 and 9.14 ps at ss. At
   ff and 100 MHz band 6 locks at 0.40 vdd and the halves drift 682 ps from tap 0 to
   tap 8. The colder the line, the faster the starved p edge against the n edge. Sizes
   that halve the tt figure (starving p at 18 um) put the ss figures at 16 to 25 ps. The
   specification reads the period deviation at ss, where the row ``line_period_spread``
   holds, and no row holds the tt and ff figures. They are printed by the line bench and
   written under Results in the README. Aligning the halves over temperature needs a pair
   of starved edges whose balance does not move with it, and is not done.

Bias lines carry a four-stage pattern
   With the halves aligned the stage delays at 100 MHz still follow a pattern that repeats
   every four stages, about 30 ps from S1 to S2 at ss. Cause: at 50% duty a rising edge
   at stage k has a falling edge four stages away, and both kick vbn and vbp through their
   starving devices. vbn and vbp carry no decoupling, since the bias pole row holds their
   time constants. With 50 pF on each (a diagnostic on a netlist copy) the pattern went
   away, and with 0.7 pF on vbn the ss spread at 100 MHz fell from 17.8 to 12.0 ps on the
   sizes of the second attempt above. Each output period spans two stages, so most of the
   pattern cancels in the periods, and nothing was changed.

Faster line at ss
   The kept sizes also make band 0 faster at ss, where 200 MHz had locked at 0.575 vdd on
   the flat top of the tuning curve with a fitted alpha of 0.041. The narrow n buffer lifts
   the trip point, so x falls to it sooner on the locked edge, and the wider starving n adds
   current to that edge. range_high at ss rose from 837.7 to 880.4 MHz with the risers in
   place, and the model bench at ss puts the 200 MHz lock at 0.49 vdd, where the fitted
   alpha is 0.072 (signoff sim of the line and model benches at ss). A buffer scaled to
   6/0.5 and 1.5/0.5 was slower, 863.3 MHz, as in Smaller buffer tried for speed.

Static error read on a drifting tail
   The 200 MHz loop at ss read its static error over the last 16 cycles of a 490 ns run,
   where the error still rose by 0.2 ps a cycle towards about 7.6 ps. Cause: after the
   120 ps step the error comes back within 5 ps in three cycles and then creeps, at about
   4% a cycle. Fix: the bench prints the error's least-squares drift over the last 16
   cycles and quotes the static error only where that drift is under 0.1 ps a cycle, and
   the runs are longer, 560 ns at 200 MHz and 490 ns at 100 MHz. The ss run's record
   gives 0.064 ps a cycle at 560 ns. A 620 ns run at ss read 0.025 ps a cycle and 7.33 ps,
   but took 943 CPU s for its transistor run. The step 30 ns earlier, with the run 30 ns
   shorter, read 0.144 ps a cycle at ss, since the step then lands on the last of the
   acquisition, and was not kept.

Period deviation with mismatch
------------------------------

Static error under mismatch
   The comb bench at ss (20 samples, fresh-clone CI of this revision) gave a peak-to-peak
   of the four periods of 87.5 ps mean and 276.5 ps at the mean plus 3 sigma at 200 MHz,
   and 115.8 and 284.2 ps at 100 MHz, against the row's 100 ps. The worst samples spread
   259.4 and 216.5 ps. With nominal devices the same bench gave 23.7 and 32.0 ps (signoff
   sim outside CI). Cause: the loop's static error, which lands whole in one output period,
   runs from -191 to +160 ps across the samples at 200 MHz, 7.9 ps mean and 79.1 ps sigma.
   The pdcp bench at ss with 10 samples gives the
   pump's own static error at zero skew from -123 to +36 ps, so most of it is the pump's
   UP against DN current under mismatch across the detector's 0.7 ns reset overlap. Its
   replica branch is one 1/0.5 unit on each side, and the servo matches UP to DN only
   through it. First attempt, kept: the line repaired for equal taps and aligned halves
   (Equal taps and aligned halves), which took the systematic spread at ss from 53.4 to
   7.75 ps at 200 MHz and from 78.8 to 9.14 ps at 100 MHz. Second attempt: both replica
   units four times as wide in parallel, their switches too. The pdcp bench's static error
   at ss fell from 50 to 37 ps sigma over the same 10 samples, not enough for the row, and
   the change moves every loop row, so it was taken out. Third attempt, analysis: the row
   needs the static error's sigma under about 15 ps, since the line's own share takes about
   half the budget, so the pump's offset must fall to under a third. That takes the replica
   and the servo pair near ten times their area, or a trim of the UP current at lock, and
   the row stays open. The same samples put the shortest clk_out phase at 800 MHz at
   0.455 ns, under the 0.55 ns that the shortest-phase budget holds. With the plate ties
   drawn, the fresh-clone CI gave 106.1 and 138.2 ps mean and 278.4 and 369.9 ps at the mean
   plus 3 sigma at 200 and 100 MHz, from static errors of 94.6 and 118.9 ps sigma, and a
   shortest phase of 0.496 ns.

Comb bench over its CPU share
   The 20 samples took 371 CPU s a sample in the fresh-clone CI, 124 CPU-minutes in all,
   against the 40 planned. Cause: every run is nearly the whole deck
   (1261 transistors), and the samples' lock points lie up to 160 ps of error from the
   nominal one, so the closed run at 200 MHz, where alpha is about 0.07, needs 24 cycles to
   settle to 0.5 ps a cycle. A smaller static error under mismatch would shorten it as well.
   A nominal run at ss costs 0.75 to 0.8 CPU s a simulated ns, and 109 of its 141 CPU s go to
   loading the devices, about 5 Newton iterations a time point over 7277 equations. Each of
   these was run on the 100 MHz closed deck of mismatch sample 1 at ss, one ngspice run a
   thread, against the bench's own options (132.4 CPU s, 3228 time points, 15587
   iterations, all four run side by side):

   - First attempt, the solver. A step limit of 100 or 200 ps against 50, or device bypass
     at 100 MHz, changed the CPU time by 10% at most. trtol 14 took it to 130.4 s, Gear
     integration to 132.3 s, reltol 2e-3 with trtol 14 to 118.3 s (11%). None was kept.
   - Second attempt, shorter closed runs. The closed runs fell to 16 edges at 200 MHz and 14
     at 100 MHz, repeated once with 24 and 20 edges from the vctl where they ended if they
     have not settled, and a short run read off lock moves both guesses once to where its
     held error puts the lock. Three samples at ss (signoff sim with 3 samples, three at a
     time) took 366, 467 and 329 CPU s, since two of the three 100 MHz closed runs were
     repeated, once on a drift of 0.6 ps a cycle that was the cycle to cycle scatter of
     2 ps, once on a real drift of 1 ps a cycle. Kept, as the repeat and the recentring let
     every sample end where the earlier bench stopped on a slip or a drift.
   - Third attempt, analysis. One sample needs at least two short runs and a closed run at
     each reference, about 390 simulated ns, which at 0.7 CPU s a ns costs 270 CPU s, or 90
     CPU-minutes for 20 samples against 40. The bench stays over its share.

Floating plates of the switched-out caps
   A band cap switched out leaves its bottom plate on the drain of an off switch. At the DC
   point that every bench starts from, the p half's x stands high over a plate at 0 V,
   where the switching plate would sit near 0.9 vdd. The first fall of x then drives the
   plate to about -0.5 V, the switch's drain junction and channel conduct, and leakage lifts
   it back only slowly. Runs of the comb deck with vctl held by a bench source, on mismatch
   sample 1 at ss, 200 MHz and band 0, each a direct ngspice run of the bench's deck:

   - From the DC point, held at 0.835 V for 60 cycles, the p half's plates went from -505 to
     -281 mV at their low point over 300 ns, while the n half's swung from -11 to 1507 mV
     from the first cycle. The line's error went from 66.5 to 33.8 ps and still fell
     0.07 ps a cycle.
   - With the p half's switched-out plates started at 0.88, 0.89 and 0.92 vdd, the n half's
     swing, the error stood at 9 to 12 ps from the third cycle.
   - With each plate tied to its own x by a 0.42/0.15 PMOS gated by its band bit, added to
     a copy of the extracted netlist, the error stood at 27.0 to 27.2 ps from the third
     cycle, flat to 0.2 ps.

   So the comb bench's closed runs met their drift limit of 0.5 ps a cycle while the line
   still moved, and its figures are read on a line that has not settled. Started with the
   plates at 0.9 vdd, the nominal closed run at ss did not settle in 24 cycles (drift -0.64
   ps a cycle), since the short runs' estimate then missed the lock point by more than 5 mV,
   and sample 1's closed run read 37.4 ps peak to peak against 26.1 ps. A slower creep also
   remains there, 5 ps over 20 cycles with vctl rising 1.3 mV, and the pump's charge at a
   held vctl still moved 0.1 fC a cycle after six cycles, which points at the pump's bias
   nodes. Neither start was kept in the bench. At tt, 100 MHz and band 3 the same start
   moved the halves' offset at tap 8 only from 505 to 487 ps, so it does not explain the
   systematic spread at tt and ff. In use, any band write leaves one half's plates in this
   state, since the halves' x stand opposite. Fix, drawn: each plate tied to its own x by a
   0.42/0.15 PMOS that its band bit turns on while the plate is switched out, 60 devices in
   the line. The extracted line then carries 12.97 fF of wiring on each x against 11.56, and
   8.98 and 8.74 fF on every tap_p and tap_n against 8.73 and 8.50, all taps alike within
   0.01 fF. The line bench at ss gives a systematic spread of 8.41 and 3.60 ps at 200 and
   100 MHz, against 7.75 and 9.14 before (signoff sim of the line bench at ss, and the
   fresh-clone CI of the line before the ties). With the ties added to a copy of the extracted
   netlist, the comb deck with nominal devices at ss and 100 MHz stood flat within 2 ps from
   the third cycle at a held vctl.

Ties slow band 0 at ss
   The ties put each switched-out plate's own capacitance and the tie's junctions on x, where
   the floating plate had hung in series with its MIM unit. range_high at ss fell from 880.4
   to 836.0 MHz, and the 200 MHz lock at ss moved from 0.84 to 0.953 V, where the fitted
   alpha is 0.043 against 0.072 before and the loop's step recovers by 5 to 6% a cycle
   (signoff sim of the line, loop and model benches at ss). The loop bench at ss still needs
   50 cycles from arming to within 50 ps, as before the ties, and its error drifts under
   0.1 ps a cycle only by 660 ns, so the run at ss and 200 MHz ends there against 560 ns at
   the other corners. The band 0 acceptance window at ss now ends at 202.0 MHz. Not
   repaired. A faster band 0 needs more starving current, which the bias pole and bandwidth
   rows leave no room for (Slow acquisition at the top of band 0).

Bench faults in the CI run of the repaired line
   The fresh-clone CI of the repaired line failed on two bench faults. The loop100 bench at
   ff read no lock and 9985 ps of static error, while its waveform shows a loop locked
   15 ps short. Cause: the run starts with the line at 4.4 ns against the 10 ns period, the
   line loses one edge while it settles, and the bench paired every tap8 edge from the
   first one on, so each later pair was a period off. An earlier signoff sim of the same
   bench, whose fit started vctl 0.7 mV higher, lost no edge. Fix: the pairing is taken from
   the last tap8 edge and runs back as long as each error stays under half a period. On the
   CI run's own waveform the bench then reads locked, 14.4 ps and 0.024 ps a cycle of drift.
   The planted fault comb_tap_load_doubled was not caught, since the line bench at that
   commit loaded the taps with its own copy of the combiner's splitters and gates to save a
   third of its CPU time, and the fault sits in kaomul_comb. Fix: the line bench holds
   kaomul_comb again.
   The fresh-clone CI of that fix then failed on cases_reset at tt, where the band write
   read no comparison before its event. The band write slows the line by 3.65 ns, so the
   last errors sit near 3 ns, past half a period, and the new rule took the pairing from the
   end, which stops at the event. Fix: the pairing is taken from the end only where the
   last 8 errors all lie within a tenth of a period of one period, as a loop locked a
   period off does. On that run's own waveforms the band write then reads 11.3 ps before
   the event, and the reset case is unchanged.

Bench faults in the CI run of the plate ties
   The fresh-clone CI of the plate ties failed on static_phase_error at ff, where the loop
   bench quoted no static error. Its waveform shows a loop locked at 26 to 29.5 ps from
   cycle 75 on, with a limit cycle of about 3 ps over some 14 cycles and 0.3 mV of vctl. The
   last 16 cycles caught its rising half and read 0.160 ps a cycle of drift, against 0.1.
   Fix: the drift is the smaller of the slopes over the last 16 and the last 32 cycles,
   which reads 0.007 ps a cycle on that run. On a tail that still settles the 16-cycle
   slope is the smaller, so the ss run, 0.076 ps a cycle over 16 cycles and 0.113 over 32,
   is judged as before.
   The comb bench gave no value for samples 15 and 19 at 100 MHz, whose line lost tap8
   edges. Cause: from some vctl starts the operating point put the bias generator's source
   node at about 1.77 kV, a second root that the poly resistor's voltage coefficients give
   the model. Sample 19's closed run from 0.64396 V reached it and its short run from
   0.640 V did not, with signoff's ngspice settings, so the line ran slow while the node
   fell, and the loop slipped. Fix: a nodeset of 0.1 V on that node in every comb deck.
   Run alone with the fix, sample 19 gave 59.85 ps peak to peak at 100 MHz.

Random jitter estimate
----------------------

These are the jitter bench's own faults, met while it was built, each on ``signoff sim`` of
the bench at tt.

Kick windows opened late
   The kicks on a starved node started where the node leaves its rail, but the node is
   sensitive from its input's edge on, so the first kicks already sat on the 4.7 ps/fC
   plateau and the rise of the sensitivity was missed. Fix: each window opens a
   transition's width earlier.

Pulse gate kicked on the wrong node
   Kicks on the pulse gate's p[0] moved clk_line by only 0.1 to 0.3 ps/fC, since the first
   XOR level switches on pn[0] for both of its edges. Fix: the kicks go to pn[0].

Noise plots read by the wrong name
   Each operating point run shifts the numbering of the later noise plots, so a fixed plot
   name read the wrong spectrum or none. Fix: the deck steps back to the plot each noise
   analysis has just made.

Bias noise taken as one sample a cycle
   Taking the vbn and vbp noise as one delay change a reference cycle gave 2.48 ps of the
   total at tt. Each stage samples the bias as the edge passes it, so the line averages it
   over eight stages, which cancels its images at tap 8. Fix: per-stage sampling, 1.75 ps.

Last edge lost in the kicked run
   The run ended one period after the last drive edge, so that edge never reached tap 8 and
   its kick read nothing. Fix: the run ends 1.5 periods after it.

Logic flow
----------

Reset test on the routed netlist without its input
   The first ``make flow-gl`` failed because vvp, run inside its work folder, could not open
   its input under a relative path. Fix: the target passes an absolute work folder.

Duty-cycle monitor
------------------

Sensed duty read high
   At tt with a 0.84/0.15 PMOS in the sensing inverter the filter read 1.0 to 1.3% more duty
   than clk_out had. Cause: the PMOS's on-resistance, about twice the NMOS's, in series with
   the first filter resistor divided the two phases unequally. Fix: a wider PMOS.

Sensed duty read low at ss
   With the PMOS at three times the NMOS's width, ss read 2.8% low at 800 MHz. Cause: the
   inverter's trip point rose and cost about 35 ps on clk_out's slower edges at ss. Fix:
   1.05/0.15, 2.5 times the NMOS, which leaves the sensed duty within -1.9 and +1.3% of
   clk_out's over the corners.

50% case set duty_hi in the bench
   Two kit inverters and kaomul_obuf stretched the high phase by about 60 ps, so the 50% case
   reached 54.9% at 800 MHz. Cause: the output buffer's weak first PMOS is sized against the
   clock switch's NAND, which the bench's inverters do not have. Fix: each source's high time
   is 60 ps shorter, and the bench prints the duty that clk_out reaches in each case.

Cases voided at ff
   At ff and -40 C the flags settled a fraction of a mV below vss, and the deck's check that a
   failed measure reads below 0 voided five of six cases. Fix: a sentinel of -10 and the check
   on the maximum.

Deck variables read under the wrong name
   ngspice read ``$f_$k`` as a variable named ``f_``. Fix: ``{$f}_$k``.

Crossings
---------

Benches that could not measure at the crossings
   At ss and -40 C the line ran more than twice as slow as its bench expected, so the line
   bench's two attempts left edges outside their windows. A third attempt with windows 1.5
   times longer now serves it. The switch bench's handover took one more line period there,
   leaving 1.65 ns of line clock before the next request, so its settling time on the line
   rose from 7 to 8.25 ns. The receiver bench voided the run when an output stopped
   toggling, since a measure found no edge. Each measure is now taken only where the deck's
   edge count finds its edge. The stopped-receiver bench counted an answer to the previous
   input edge, still on its way at the last crossing, as an extra edge, since at ss and
   -40 C the receiver's 2.54 ns delay exceeds a 200 MHz half period.

Line period spread at the crossings
   The line bench's systematic spread reads 27.7 and 84.7 ps at ss and -40 C, 4.7 and 53.5
   at ff and 125 C on 1.71 V, 6.7 and 18.3 at ss with low passives and 29.3 and 127.4 at ff
   with high passives, at 200 and 100 MHz, against the 15 ps that row line_period_spread
   holds at ss. Cause: the halves drift apart along the line as in Systematic spread at tt
   and ff, tap 8's offset against tap 0 reaching 768.6 ps at ss and -40 C. Fix: none. The
   specification reads the period deviation at ss, where the row holds.

Receiver blind at 0.4 Vpp at ss and -40 C
   The rx bench at ss, 1.71 V and -40 C missed all 36 edges at 0.4 Vpp at 100 and 200 MHz.
   Cause: Vtn plus Vtp comes close to 1.71 V there, so the self-biased first stage draws
   3.6 uA at its trip point against 52 uA at tt, its gain falls to 0.9 and its output swings
   0.46 Vpp, while the Schmitt window grows to 0.29 V above and 0.23 V below its centre.
   First attempt, a weaker Schmitt feedback pair alone: at ss and -40 C the swing cleared
   the upper threshold by 25 mV while the window at ff, 125 C and 1.71 V fell to 55 mV,
   since the window grows 2.3 times between those crossings. Second attempt, more first
   stage units or a larger C2 with standard devices: 0.50 to 0.63 Vpp, still 20 mV past the
   upper threshold, since a starved stage's speed follows its current over its capacitance
   whatever its width. Third attempt, lvt units in the first stage and the Schmitt stacks
   with the old feedback pair: the swing came back to 0.69 Vpp, but the window at ff and
   125 C shrank to 4 to 20 mV. Fix: lvt units with an lvt 1.5/0.35 PMOS and a standard
   1/0.3 NMOS in the feedback pair, 127 and 149 mV of margin at ss and -40 C and 106 mV of
   window at ff and 125 C. Every rx and rx_stop row holds at the CI corners and the four
   crossings, and the receiver draws 2.5 to 3.7 times its old power.

Duty monitor under mismatch
   A review ran 12 fixed seeds at ss and 800 MHz: the sensed duty sat 2.10% below clk_out's
   with 0.87% sigma, and duty_lo tripped at 47.1% with 3.4% at 3 sigma. The review took the
   sensing inverter's on-resistance against R1 for the cause. First attempt, R1 four times
   larger with the old inverter: still 2.1% low at ss, so that was not the cause. The filter
   follows the inverter's output at its own half-vdd crossings within 0.1%, and at ss the
   inverter's fall delay on clk_out's 130 ps edges was 75.5 ps against 52.7 ps for its rise,
   1.8% of duty at 800 MHz. Second attempt, R1 296 kohm with a comparator of four times the
   area: the larger gates stretched the filter's tail to 36 ns at ss and the 47 and 57% flags
   still moved in the read window. Third attempt, eight cases in a 250 ns run: 229 CPU s at
   ss and a flag edge 5 ns before the window. Fix: a 0.84/0.5 sensing inverter with equal
   delays at ss, R1 200 kohm with 53 fF, a divider on 0.69 um poly and the four times larger
   comparator, and cases at 43, 47, 50, 53 and 57% at 800 MHz and 50% at 400 MHz in a 300 ns
   run. At ss the sensed duty is 0.06% low with 0.61% sigma over 12 seeds, and duty_lo sets
   at 44.3% with 2.2% at 3 sigma. ff still reads about 1.7% high.

Static error not quoted at ss with the lvt receiver
   With the receiver on lvt units the loop bench at ss and 200 MHz locked but ended its
   660 ns run with the error's tail still falling 0.100 ps a cycle, at the 0.1 limit, so the
   static error was not quoted and row static_phase_error had no figure at ss (signoff sim
   of the loop bench before the fresh-clone CI of this revision). The tail after the step
   falls about 5% a cycle, as at the ss lock's small alpha, toward +4 ps. Fix: the run at ss
   and 200 MHz ends at 760 ns.

Loop deck's operating point overflowed in the duty monitor
   With the duty monitor in the top, the loop bench at tt stopped with "out of range for ^"
   in the body of the monitor's second filter resistor, during the operating point's first
   iterations (signoff sim of the loop bench before the fresh-clone CI of this revision).
   Cause: the poly resistor's voltage coefficients, as in the comb bench's bias generator,
   with the filter nodes started far outside the supply. Fix: the loop decks steer the
   filter's two nodes to vdd/2 with a nodeset, which leaves the operating point at vdd on
   the filter, as it is with clk_out low.

100 MHz loop at ss misses lock in the sweep
   make sweep's 100 MHz loop at ss, started in band 3 with vctl at 0.657 V where the fitted
   line is 200 ps longer than the period, did not lock: vctl fell steadily to 0.39 V, below
   the window, tap 8 read 4.6 ns early against its reference edge, slip stayed set after the
   clear and the output stayed on the fallback clock. The committed revision before this one
   does the same (signoff sim of loop100 at ss on both), so the plate ties or a change before
   them, not this revision's receiver or duty monitor, brought it. Runs G locked there in
   band 3 with 18.98 ps. Cause not found. A start with the line longer than the period lets
   the detector pair tap 8 with the reference edge after the next, which reads as a short
   line and drives vctl down, and that fits what the run shows. Not repaired.

100 MHz static error read across the step
   In the fresh-clone CI of the duty monitor the 100 MHz loop at ff locked with a limit
   cycle of about 3 ps around -5 ps, but its static error was not quoted: the slope over the
   last 32 cycles read 0.144 ps a cycle and over 16 cycles -0.214. Cause: a 490 ns run holds
   48 cycles with the step at cycle 18, so the last 32 began before the step and held its
   -140 ps response, and 16 cycles of the limit cycle give a slope with about 0.13 ps a cycle
   of scatter. Fix: the 100 MHz run stops at 640 ns, so the last 32 cycles start 14 after the
   step.
