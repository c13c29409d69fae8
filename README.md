# kaomul

kaomul is a delay-locked 4x clock multiplier for the transmit side of a 0.8 to 1.6 Gb/s
chip-to-chip serial link on SKY130. A 100 to 200 MHz crystal reference enters an AC-coupled
receiver and drives an eight-stage current-starved delay line. A phase detector and charge pump
lock the line's delay to one reference period, so the eight taps sit T/8 apart. An edge combiner
joins four pulses, each from an even tap's rising edge to the next tap's, into a 400 to 800 MHz
clock whose duty cycle does not depend on the reference's. A glitch-free switch hands that
clock, or a 25 MHz fallback clock from an always-on ring, to the output buffer. It runs from
1.8 V over -40 to 125 C.

```
ref_in -> RX -> ref_p/n -> D0 -tap0- S1 -tap1- ... - S8 -tap8- D9      line, band[2:0]
                            | buffered taps           |
                            +-------> PD/CP <---------+    arm, preset, slip
                                        | vctl (3.3 pF)
                           BIAS + WIN <-+-> vbn, vbp, icp      win_hi, win_lo -> logic
taps 0..7 -> COMB -> clk_line -> CLKSW -> OBUF -> clk_out
              +- false_2t    +-> PRESC /8 -> logic monitor
RING 25 MHz -> logic clock and CLKSW fallback
```

The analog blocks are xschem leaf schematics in `xschem/`, joined by hand in
`spice/kaomul_top.spice`. Kit standard cells inside the leaves are simulated from the kit's
extracted layout wherever a bench lists them. The bring-up logic is synthesisable
SystemVerilog in `rtl/`, clocked by the ring, and `doc/logic.rst` describes it with its ports,
registers and clock-domain crossings. A sampled loop model in `model/` steps once a reference
cycle and is fitted afresh at each corner from short block runs. The logic bench closes the
RTL around that model in cocotb and Icarus, and the loop bench replays the monitor's RTL in
Icarus on the clock edges that the transistor run recorded. The line's layout is not built yet
(see `signoff/pending`).

The loop is first order. Each reference cycle the pump moves vctl by the phase error times
I_cp / C_loop, so the error shrinks by a factor of 1 - alpha with alpha = K_DL I_cp / C_loop.
The pump units fall as the band rises (21 at band 0 to 7 at band 7) because the line's delay
slope grows with the band capacitance, and the logic accepts a band only with vctl inside an
acceptance window of 0.38 to 0.58 vdd, away from the steep bottom of the control window.
Adjacent acceptance windows overlap by at least 10% at every corner, so every reference in
range has a band that accepts it. The model bench's fit puts alpha between 0.028 and 0.42
across the acceptance window of every band at every corner, a bandwidth of at most 8.9% of the
reference.

## Blocks

| cell | ports | design |
|---|---|---|
| kaomul_rx | ref_in ref_p ref_n vdd vss | AC-coupled inverter self-biased at its own trip point through a poly resistor, with capacitive feedback for a gain near 1.9, Schmitt stage of 70 to 120 mV at the input, buffer, splitter and edge aligner |
| kaomul_vcdl | in_p in_n tap_p[0:8] tap_n[0:8] pd_ref pd_first pd_fb pd_end band[0:2] band_en vbn vbp vdd vss | D0, S1 to S8, D9. Starved pseudodifferential stages with weak keepers, a 1C/2C/4C MIM bank per starved node, band latches open while band_en is high, the same tap buffer on every stage, a dummy combiner input on tap_p8 |
| kaomul_pdcp | pd_ref pd_fb pd_end pd_first arm preset on_fb slip_clr band[0:2] vctl icp_n icp_p slip vdd vss | Kit-flop detector with delayed reset and arming flop, time-out that blanks both legs and sets a sticky slip, source-switched pump with a replica servo, legs that fall from 21 to 7 units as the band rises, 3.3 pF loop capacitor, preset gated by on_fb that also holds the UP source at vdd, so preset reaches vdd |
| kaomul_bias | vctl vbn vbp icp_n icp_p win_hi win_lo acc_hi acc_lo vdd vss | Degenerated follower with a floor resistor, mirrors for the line and the pump with poles at 60 MHz or more, four comparators against a poly divider of vdd (control window 1/3 to 2/3 vdd, acceptance window 0.38 to 0.58 vdd), pump slew boost while vctl is above the window |
| kaomul_comb | tap_p[0:7] false_clr clk_line false_2t vdd vss | Four pulse gates from rising tap_p edges, symmetric XOR tree, p0 AND p2 coincidence flag |
| kaomul_presc | clk_in clk_div8 vdd vss | Three TSPC divide-by-2 stages |
| kaomul_clksw | clk_line clk_fb sel_fb lost slip rst_n clk_sw on_fb vdd vss | Rising-edge synchroniser into the kit's dlclkp on the line side, falling-edge synchroniser on the fallback side, static-line release, slip closes the line gate directly |
| kaomul_obuf | in out vdd vss | Two inverters into 100 fF of serializer load |
| kaomul_ring | clk_ring vdd vss | Five-stage starved ring with a poly-resistor bias, divided by two in a kit flop |

The specification names a replica-biased receiver. With 20 mismatch samples at ss and ff the
replica's mismatch against the first stage held that stage's output at a rail once the
reference stopped, and up to 10 of 20 samples gave an edge after the stop (doc/failures.rst,
One edge after a stop on mismatched parts). The first stage is now biased at its own trip
point, which departs from the specification's wording. It stands in `signoff/pending` as
`rx_replica_bias` until the specification settles it.

## Results

Every figure comes from the schematic (no layout is drawn yet), from the fresh-clone
`.ci/run` of the commit "200 MHz loop run stops at 250 ns, README loop capacitor and make
targets", unless a row names another run. It ended in `SIGNOFF OPEN` with 31 of 37 spec items
passed, every failing one pending, and both faults caught. Model figures come from the loop
model fitted at each corner by the model bench. The loop bench runs the whole transistor deck
(1304 transistors, kit cells from their extracted layout) for 250 ns at 200 MHz from about
230 ps off lock, through a 120 ps reference step, with trap integration, KLU and a 25 ps step
limit. The monitor's RTL counts in the deck through d_cosim, and the model, fitted at the same
corner in the run's band, is compared with the transistors after the step. At ff the bench
also runs 390 ns at 100 MHz in band 7. That CI run took 40.3 minutes on 8 cores and 97.6
core-minutes of CPU, within the budget of 100. The run before it, with a 265 ns loop run,
printed 104.5 (doc/failures.rst, CI over its CPU budget).

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| range_low, line bench | at most 400 MHz | 207.5 | 186.3 | 261.7 | schematic | met |
| range_high, line bench | at least 800 MHz | 1281.1 | 1001.8 | 1633.3 | schematic | met |
| band_overlap, line bench | at least 10% | 72.1 | 52.5 | 79.9 | schematic | met |
| lock_typical (tt) and lock_corners, loop bench | locked | 1 | 1 | 1 | schematic | met |
| static_phase_error, loop bench | at most 50 ps | 12.0 | 28.6 | 21.8, and 14.5 at 100 MHz | schematic | met |
| monitor_count, loop bench | 15 to 17 | 16 | 16 | 16 | schematic with the monitor's RTL | met |
| model_agreement, loop bench | at most 20% | 7.1 | 10.2 | 11.3 | model against schematic | met |
| power, loop bench, 800 MHz out, 100 fF load | at most 6 mW | 3.03 | 2.50 | 3.54 | schematic | met (held at tt) |
| lock_100mhz, loop bench | locked | | | 1 | schematic | met |
| acquire_from_preset, loop bench from preset | acquired | 1, by hand | 1, by hand | not run | schematic, outside CI | pending, too costly for CI |
| lock_time, model bench, 100 and 200 MHz | at most 20 us | 6.44, 2.85 | 5.79, 2.19 | 8.34, 3.15 | model | met |
| ref_loss_flag, model bench, 100 and 200 MHz | at most 1 us | 0.236, 0.257 | 0.268, 0.278 | 0.199, 0.218 | model | met |
| loop_bandwidth, model bench | at most 10% of f_ref | 5.62 | 4.34 | 7.46 | model | met |
| logic_failures, logic bench | 0 | 0, with 2 listed misses | | | RTL around the tt model | met |
| logic_false_lock, logic bench | flagged | 1 | | | RTL around the tt model | met |
| logic_cal_fail, logic bench | flagged | 1 | | | RTL around the tt model | met |
| logic_reset, reset test | no unknown output | 0 | | | RTL in Icarus | met |
| switchover_pulse, switch bench | at least 0.55 ns | 0.594 | 0.561 | 0.602 | schematic | met |
| bias_pole_vbp, bias bench | at most 2.3 ns | 1.65 | 1.97 | 1.35 | schematic | met |
| bias_pole_vbn, bias bench | at most 2.3 ns | 0.72 | 0.90 | 0.57 | schematic | met |
| pump_slip_on_missing_edge, pdcp bench | slip set | 1 | 1 | 1 | schematic | met |
| pump_slip_clears and pump_quiet_at_zero_skew, pdcp bench | slip 0 | 0 | 0 | 0 | schematic | met |
| rx_stopped_high, _low, _mid, rx_stop bench | no edge | 0 | 0 | 0 | schematic | met |
| two_period_flagged and one_period_clear, comb2t bench | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | schematic | met |
| one_period_count, comb2t bench | 15 to 17 | 16 | 16 | 16 | schematic | met |
| ring_frequency_low and _high, ring bench | 17 to 35 MHz | 25.2 | 22.6 | 29.3 | schematic | met |

The lock figures also require slip low after the clear, the output on the line clock and 64
output rises over the last 16 cycles. The shortest clk_out phases there are 0.622 and
0.598 ns at tt, 0.618 and 0.592 ns at ss, 0.618 and 0.593 ns at ff. The pump bench gives a
zero-skew static error at band 0 mid window of 19 ps at tt, 8 ps at ss and 39 ps at ff.

| loop bench | tt | ss | ff 200 MHz | ff 100 MHz |
|---|---|---|---|---|
| band | 1 | 0 | 2 | 7 |
| CPU s of the transistor run | 882 | 722 | 1222 | 940 |
| CPU s of the fit in the run's band | 50 | 47 | 63 | |
| wall s of the bench | 975 | 819 | 2269 for both runs | |

The fitted loop gain alpha (model bench) runs from 0.037 at the top of the acceptance window
to 0.295 at its bottom at tt, 0.025 to 0.237 at ss and 0.048 to 0.369 at ff, so the largest
bandwidth is 7.5% of the reference, at ff. Its time constant there, 10.7 ns at 200 MHz, is 7.4
times the fitted bias pole of 1.43 ns (8.3 times at tt, 8.8 at ss).

The logic bench passes every counted case around the fitted typical model: lock at 100, 150
and 200 MHz, cal_fail for references outside the line's whole range (44.5 and 362 MHz, ending
in band 7 and band 0), a two-period start flagged and left, the reference lost during the
search and while locked, slip while locked, drift near the acceptance edge, and reset with a
band write while locked. Two cases are listed misses that the count leaves out. They expect
cal_fail at 90 and 215 MHz, but the typical line locks there correctly in bands 5 and 0,
because its bands reach about 45 to 360 MHz and the logic has no clock that tells 90 from
100 MHz (doc/failures.rst, Calibration failure cases).

Acquisition from preset runs outside CI, because a whole-deck run from preset needs 620 ns
and 31 to 41 CPU minutes a corner. `make acquire` runs it at tt and ss. It was added after
the runs quoted here and was not itself run. Those runs were made by hand on a copy of the
commit "One check of the leaves and ideal elements..." with the same starts (preset at 15 ns,
clear at 400 ns, step at 470 ns, stop at 620 ns).

| loop bench from preset, 200 MHz, schematic | tt, band 1 | ss, band 0 |
|---|---|---|
| acquired | 1 | 1 |
| cycles from arming to within 50 ps | 25 | 33 |
| phase_error_ps after the step | 10.7 | 30.1 |
| step_error_pct | 8.3 | 7.9 |
| CPU s (transistors + fit) | 2355 + 44 | 1779 + 53 |

With preset held vctl sits at 1.50 V at tt and 1.38 V at ss rather than at vdd, because the
UP current sources conduct backwards into the UP clamp. That is above the window top, where
the delay is flat, so the line still starts shorter than one period (doc/failures.rst,
Preset short of vdd).

`make sweep` (signoff sim, schematic, commit "Calibration ends in cal_fail outside the line's
range...") locked at 100 MHz at tt in band 5 with a phase error of -17.5 ps and at ss in band 3
with +28.2 ps, 919 and 908 CPU s.

## Running it

The project needs ngspice, xschem, Icarus Verilog, Verilator with a C++ compiler, the
sky130A kit under `$PDK_ROOT` and `signoff`, the sign-off command of this workplace. cocotb
and numpy come from `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

```
bash .ci/run          # installs the Python packages, then runs make test
make                  # netlists the leaves and runs the closed loop at the typical corner
```

`make test` runs the short tests of the project's measurement code, then `signoff run
signoff/kaomul.toml` whole, prints `signoff/pending`, and last the CPU and wall time of all of
it. The budget on 8 cores is 150 core-minutes and 45 minutes of wall time, with no bench
above 20 CPU-minutes at one corner, so that CI also passes within its 120 minutes on a
machine half as fast. `make sweep` runs the 100 MHz loop at tt and ss, the corners CI leaves
out, and `make cases` the loop cases at ss and ff. Their results are given under Results.
The logic bench fits the model afresh at tt from the netlists, as the model bench does.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and their local symbols |
| spice/ | the hand-written top |
| bench/ | ngspice decks, the bench scripts and the measurement module. `bench/behavioural/` is a design aid kept out of the signed-off decks |
| signoff/ | the configuration, the locked limits copy and the pending list |
| rtl/ | the bring-up and supervision logic, one module a file |
| tb/ | the logic's reset test, its cocotb cases and runner, the monitor's replay bench |
| model/ | the loop model, its parameters, the fit and the step comparison |
| doc/ | design review, failure notes, the logic's description |
| tools/ | the CPU-time wrapper that `make test` runs under |
| tests/ | short tests, cases/ and fixtures/ |
