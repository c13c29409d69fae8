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
taps 0..7 -> COMB -> clk_line -> CLKSW -> OBUF -> clk_out -> DUTY -> duty_lo, duty_hi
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
Icarus on the clock edges that the transistor run recorded. The line is drawn in Magic, and
every bench that simulates it takes its extracted netlist.

The loop is first order. Each reference cycle the pump moves vctl by the phase error times
I_cp / C_loop, so the error shrinks by a factor of 1 - alpha with alpha = K_DL I_cp / C_loop.
The pump units fall as the band rises (21 at band 0 to 7 at band 7) because the line's delay
slope grows with the band capacitance, and the logic accepts a band only with vctl inside an
acceptance window of 0.38 to 0.58 vdd, away from the steep bottom of the control window.
Adjacent acceptance windows overlap by at least 10% at every corner, so every reference in
range has a band that accepts it. The model bench's fit on the extracted line puts alpha
between 0.041 and 0.420 across the acceptance window of every band at every corner, a
bandwidth of at most 8.9% of the reference (run C).

## Blocks

| cell | ports | design |
|---|---|---|
| kaomul_rx | ref_in ref_p ref_n vdd vss | AC-coupled lvt inverter self-biased at its own trip point through a poly resistor, with capacitive feedback for a gain near 1.8, lvt Schmitt stage of 70 to 130 mV at the input, buffer, splitter and edge aligner |
| kaomul_vcdl | in_p in_n tap_p[0:8] tap_n[0:8] pd_ref pd_first pd_fb pd_end band[0:2] band_en vbn vbp vdd vss | D0, S1 to S8, D9. Starved pseudodifferential stages with weak keepers, a 1C/2C/4C MIM bank per starved node, band latches open while band_en is high, the same tap buffer on every stage, every tap led out to the line's edge on the same riser |
| kaomul_pdcp | pd_ref pd_fb pd_end pd_first arm preset on_fb slip_clr band[0:2] vctl icp_n icp_p slip vdd vss | Kit-flop detector with delayed reset and arming flop, time-out that blanks both legs and sets a sticky slip, source-switched pump with a replica servo, legs that fall from 21 to 7 units as the band rises, 3.3 pF loop capacitor, preset gated by on_fb that also holds the UP source at vdd, so preset reaches vdd |
| kaomul_bias | vctl vbn vbp icp_n icp_p win_hi win_lo acc_hi acc_lo vdd vss | Degenerated follower with a floor resistor, mirrors for the line and the pump with poles at 60 MHz or more, four comparators against a poly divider of vdd (control window 1/3 to 2/3 vdd, acceptance window 0.38 to 0.58 vdd), pump slew boost while vctl is above the window |
| kaomul_comb | tap_p[0:8] false_clr clk_line false_2t vdd vss | A splitter on each of the nine taps, four pulse gates from rising tap_p edges and a dummy gate on tap 8, symmetric XOR tree, p0 AND p2 coincidence flag |
| kaomul_presc | clk_in clk_div8 vdd vss | Three TSPC divide-by-2 stages |
| kaomul_clksw | clk_line clk_fb sel_fb lost slip rst_n clk_sw on_fb vdd vss | Rising-edge synchroniser into the kit's dlclkp on the line side, falling-edge synchroniser on the fallback side, static-line release, slip closes the line gate directly |
| kaomul_obuf | in out vdd vss | Two inverters into 100 fF of serializer load |
| kaomul_ring | clk_ring vdd vss | Five-stage starved ring with a poly-resistor bias, divided by two in a kit flop |
| kaomul_duty | clk_out duty_lo duty_hi vdd vss | Sensing inverter on clk_out with equal delays at ss, two-pole low-pass of poly resistors and MIM, two comparators with about 18 mV of hysteresis against a poly divider of vdd at 45 and 55% duty, 1.8 uA bias from a poly resistor |

The specification names a replica-biased receiver. With 20 mismatch samples at ss and ff the
replica's mismatch against the first stage held that stage's output at a rail once the
reference stopped, and up to 10 of 20 samples gave an edge after the stop (Design failures,
One edge after a stop on mismatched parts). The first stage is now biased at its own trip
point, which departs from the specification's wording. It stands in `signoff/pending` as
`rx_replica_bias` until the specification settles it.

## Line layout

![kaomul_vcdl layout](doc/kaomul_vcdl_layout.png)

The line is drawn by `layout/kaomul_vcdl.tcl` in Magic on the kit's own device generators
and cells, and `make layout` writes it to `build/layout/`. One half (12.0 x 17.4 um) holds
its devices in rows with the supplies and buses on metal 1 at its edges, and its seven MIM
units over them in two columns. A stage is the p half over the n half mirrored, with the
keepers and the tap buffer between them, and the ten stages sit in a row with the band
latches and the bus straps at the left and the supply and bias straps at both ends. Each
half carries its tap on a metal 2 riser beside the bank to its outer edge, so every tap
leaves the line with the same wire and the tap ports sit on the top and bottom edges. Every
device is one finger but the 20.5/0.3 starving PMOS, drawn as two as in the schematic, so
the extracted line has 394 transistors and 140 MIM units. Each switched-out MIM plate is
tied to its own x by a minimum PMOS that its band bit turns on, so no plate floats. The picture is drawn by KLayout from the build with
`make png` (`tools/layout_png.py`).

| figure | value | run |
|---|---|---|
| size | 140.0 x 39.7 um, 5556.2 um2 | signoff run on kaomul_vcdl |
| DRC, kit KLayout deck and Magic full rules | no violation | signoff run on kaomul_vcdl |
| LVS | 434 devices and 32 ports match | signoff run on kaomul_vcdl |
| extracted wiring, capacitance only | 1477.8 fF | extracted netlist |
| wiring on one half's x, k0, k1, k2 | 13.0, 4.4, 7.1, 11.9 fF | extracted netlist |
| wiring on every tap_p[0..8], every tap_n[0..8] | 8.98, 8.74 fF | extracted netlist |

The combiner is not drawn. Its floor plan puts it in a row along the line's p side, each
splitter over its own tap, so the wire from the line's edge to a splitter is about 4 um of
metal 2, estimated at 0.5 fF (0.14 fF/um, as the risers extract), and the splitter to pulse
gate wires at 0.5 fF. These estimates stand in kaomul_comb's schematic, the same on all
nine taps, so every bench that holds the combiner carries them, the line bench
among them. With the riser a tap carries
9.5 fF of wire to its splitter.

| wire of each tap | fF | source |
|---|---|---|
| inside its stage, riser to the line's edge included | 8.98 (tap_p), 8.74 (tap_n) | extracted netlist |
| line edge to splitter | 0.5 | estimate in kaomul_comb |
| splitter to pulse gate, each of o_n and o_p | 0.5 | estimate in kaomul_comb |

Every bench that lists kaomul_vcdl simulates this extracted netlist, through the layout key
in `signoff/kaomul.toml`. `signoff/kaomul_vcdl.toml` (kind analog) checks the drawn line's
DRC, LVS and extraction and runs the line bench on its range row. signoff counts that row
met after extraction only when every block in the bench is drawn, and the bench also holds
the bias block and the combiner, which stay schematics, so the row stands open in
`signoff/pending` with its figure until they are drawn or leave the bench.

## Results

These runs give the figures, each named where it is quoted.

| run | what |
|---|---|
| I | the fresh-clone `.ci/run` of this revision, with the duty monitor and the receiver on lvt units |
| L | `signoff run --release` on both configurations in a fresh clone of this revision, on the same machine as run I and beside it |
| X | `make crossings` of this revision, with rx, rx_stop, switch and duty run again after their repairs (`doc/crossings.rst`) |
| T | `signoff sim` of the tuning bench of `bench/datasheet.toml` at tt, ss and ff, for the tuning curves |
| U | `signoff sim` of the duty bench at tt, ss and ff, with a 12-seed mismatch check at ss outside signoff |
| V | `signoff sim` of the switch bench with the duty monitor on its output at tt, ss and ff |
| W | `signoff sim` of the loop benches outside CI (before run I the 100 MHz loop at tt, ss and ff and the 200 MHz loop at ss stopped at 660 and 760 ns, after it the 100 MHz loop at ff stopped at 640 ns) |
| H | the fresh-clone `.ci/run` of the revision before, with the jitter and flow benches |
| E | the fresh-clone `.ci/run` of the plate ties |
| D | the fresh-clone `.ci/run` of the repaired line before the plate ties |
| M | `signoff sim` of the comb bench at ss with nominal devices, outside CI, on this revision's circuits |
| B | `signoff sim` of this revision's line bench on the line drawn before this revision, at ss |
| G | `signoff sim` of single benches of this revision outside CI (`make cases`, `make sweep`, the pdcp bench with 10 mismatch samples) |
| C | the fresh-clone `.ci/run` of the revision before, "CI runs four benches at a time...", for comparison |
| S | the fresh-clone `.ci/run` of the schematic loop, "Loop from preset at every corner with the monitor replayed after the run..." |

Source says what was simulated. "extracted" is the line from its layout with every other
block from its schematic, "schematic" is blocks that no layout touches, and "model" is the
loop model fitted at the corner by its bench, through the extracted line where the bench
lists it. Where a row has several values at a corner (both references, both window ends,
every switch case) the table gives the worst, all from run I. The last column is run H's
figure for the same row, to show how far each row moved with the duty monitor and the lvt
receiver. The duty rows are new in run I.

| row | bench | limit | tt | ss | ff | run H, tt / ss / ff | source |
|---|---|---|---|---|---|---|---|
| range_low | line | at most 400 MHz | 201.71 | 179.63 | 259.19 | 201.7 / 179.6 / 259.2 | extracted |
| range_high | line | at least 800 MHz | 1067.4 | 836.03 | 1361.2 | 1067 / 836 / 1361 | extracted |
| band_overlap | line | at least 10 % | 78.01 | 62.35 | 83.82 | 78.01 / 62.35 / 83.82 | extracted |
| lock_typical | loop | at least 1 | 1 | | | 1 / - / - | extracted |
| lock_corners | loop | at least 1 | 1 | 1 | 1 | 1 / 1 / 1 | extracted |
| static_phase_error | loop | at most 50 ps | 15.65 | 3.35 | 23.63 | 15.72 / 1.2 / 28.04 | extracted |
| monitor_count | loop | at least 15 and at most 17 counts | 16 | 16 | 16 | 16 / 16 / 16 | extracted |
| power | loop | at most 6 mW | 3.481 | | | 3.122 / - / - | extracted |
| model_agreement | loop | at most 20 % | 7.2 | 2 | 19.3 | 8.6 / 2.3 / 18.4 | extracted |
| lock_time | model | at most 20 us | 4.84 | 5.17 | 5.44 | 4.84 / 5.17 / 5.44 | model |
| ref_loss_flag | model | at most 1 us | 0.261 | 0.277 | 0.219 | 0.262 / 0.278 / 0.22 | model |
| period_deviation | comb | at most 100 ps, 3 sigma | | **366.79, missed** | | - / 366.8, missed / - | extracted, 20 samples |
| period_deviation_stretch | comb | at most 60 ps, 3 sigma, stretch | | **366.79, missed** | | - / 366.8, missed / - | extracted, 20 samples |
| random_jitter | jitter | at most 10 ps | 2.147 | 1.2012 | 2.7488 | 2.17 / 1.226 / 2.762 | estimate from device noise and sensitivities, extracted |
| switchover_pulse | switch | at least 0.55 ns | 0.5844 | 0.5514 | 0.5902 | 0.585 / 0.5515 / 0.5901 | schematic |
| logic_failures | logic | at most 0 | 0 | | | 0 / - / - | RTL |
| logic_false_lock | logic | at least 1 | 1 | | | 1 / - / - | RTL |
| logic_cal_fail | logic | at least 1 | 1 | | | 1 / - / - | RTL |
| logic_reset | logic | at most 0 | 0 | | | 0 / - / - | RTL |
| flow_setup_slack | flow | at least 0 ns | 0.5648 | | | 0.5649 / - / - | flow, worst of slow and fast |
| flow_hold_slack | flow | at least 0 ns | 0.1142 | | | 0.0944 / - / - | flow, worst of slow and fast |
| flow_route_violations | flow | at most 0 | 0 | | | 0 / - / - | flow |
| acquire_from_preset | loop | at least 1 | 1 | **0, missed** | 1 | 1 / 0, missed / 1 | extracted |
| line_period_spread | line | at most 15 ps | | 8.41 | | - / 8.41 / - | extracted |
| lock_100mhz | loop100 | at least 1 | | | 1 | - / - / 1 | extracted |
| static_phase_error_100mhz | loop100 | at most 50 ps | | | **not quoted, failed** | - / - / 4.17 | extracted |
| pump_slip_on_missing_edge | pdcp | at least 1 | 1 | 1 | 1 | 1 / 1 / 1 | schematic |
| loop_case_phase | cases_edge | at least 0.55 ns | 0.5942 | | | 0.6065 / - / - | extracted |
| loop_case_fallback | cases_edge | at least 1 | 1 | | | 1 / - / - | extracted |
| reset_while_locked | cases_reset | at least 0.55 ns | 0.5935 | | | 0.597 / - / - | extracted |
| reset_while_locked_fallback | cases_reset | at least 1 | 1 | | | 1 / - / - | extracted |
| slip_near_line_rise | switch | at least 0.55 ns | 0.5845 | 0.5545 | 0.5908 | 0.585 / 0.5515 / 0.5915 | schematic |
| pump_slip_clears | pdcp | at most 0 | 0 | 0 | 0 | 0 / 0 / 0 | schematic |
| pump_quiet_at_zero_skew | pdcp | at most 0 | 0 | 0 | 0 | 0 / 0 / 0 | schematic |
| preset_level | pdcp | at least 0.95 | 1 | 1 | 1 | 1 / 1 / 1 | schematic |
| rx_stopped_high | rx_stop | at most 0 | | 0 | 0 | - / 0 / 0 | schematic |
| rx_stopped_low | rx_stop | at most 0 | | 0 | 0 | - / 0 / 0 | schematic |
| rx_stopped_mid | rx_stop | at most 0 | | 0 | 0 | - / 0 / 0 | schematic |
| rx_stopped_high_tt | rx_stop | at most 0 | 0 | | | 0 / - / - | schematic |
| rx_stopped_low_tt | rx_stop | at most 0 | 0 | | | 0 / - / - | schematic |
| rx_stopped_mid_tt | rx_stop | at most 0 | 0 | | | 0 / - / - | schematic |
| rx_every_cycle_0p4vpp_100mhz | rx | at most 0 edges | 0 | 0 | 0 | 0 / 0 / 0 | schematic |
| rx_every_cycle_0p4vpp_200mhz | rx | at most 0 edges | 0 | 0 | 0 | 0 / 0 / 0 | schematic |
| rx_every_cycle_0p8vpp_100mhz | rx | at most 0 edges | 0 | 0 | 0 | 0 / 0 / 0 | schematic |
| rx_every_cycle_0p8vpp_200mhz | rx | at most 0 edges | 0 | 0 | 0 | 0 / 0 / 0 | schematic |
| rx_every_cycle_1p8vpp_100mhz | rx | at most 0 edges | 0 | 0 | 0 | 0 / 0 / 0 | schematic |
| rx_every_cycle_1p8vpp_200mhz | rx | at most 0 edges | 0 | 0 | 0 | 0 / 0 / 0 | schematic |
| rx_skew | rx | at most 20 ps | 8.25 | 8.19 | 5.47 | 7.38 / 8.18 / 7.05 | schematic |
| comb_high_phase_800 | combiner | at least 596 ps | 611.3 | 623.58 | 611.41 | 611.3 / 623.6 / 611.4 | schematic |
| comb_low_phase_800 | combiner | at least 596 ps | 631.25 | 615.47 | 632.77 | 631.2 / 615.5 / 632.8 | schematic |
| presc_divide_800 | combiner | at least 9900 and at most 10100 ps | 10000 | 10000 | 10000 | 10000 / 10000 / 10000 | schematic |
| presc_divide_400 | combiner | at least 19800 and at most 20200 ps | 20000 | 20000 | 20000 | 20000 / 20000 / 20000 | schematic |
| two_period_flagged | comb2t | at least 1 | 1 | 1 | 1 | 1 / 1 / 1 | schematic |
| one_period_clear | comb2t | at most 0 | 0 | 0 | 0 | 0 / 0 / 0 | schematic |
| one_period_count | comb2t | at least 15 and at most 17 counts | 16 | 16 | 16 | 16 / 16 / 16 | schematic |
| ring_frequency_low | ring | at least 17 MHz | 25.154 | 22.563 | 29.343 | 25.15 / 22.56 / 29.34 | schematic |
| ring_frequency_high | ring | at most 35 MHz | 25.154 | 22.563 | 29.343 | 25.15 / 22.56 / 29.34 | schematic |
| duty_clear_at_50 | duty | at most 0 | 0 | 0 | 0 | - / - / - | schematic |
| duty_clear_near_window | duty | at most 0 | 0 | 0 | 0 | - / - / - | schematic |
| duty_low_flagged | duty | at least 1 | 1 | 1 | 1 | - / - / - | schematic |
| duty_high_flagged | duty | at least 1 | 1 | 1 | 1 | - / - / - | schematic |
| duty_other_flag_clear | duty | at most 0 | 0 | 0 | 0 | - / - / - | schematic |
| bias_pole_vbp | bias | at most 2.3 ns | 1.8484 | 2.2097 | 1.5041 | 1.848 / 2.21 / 1.504 | extracted |
| bias_pole_vbn | bias | at most 2.3 ns | 0.87645 | 1.0816 | 0.69048 | 0.8765 / 1.082 / 0.6905 | extracted |
| loop_bandwidth | model | at most 10 % | 3.9667 | 3.7697 | 8.3604 | 3.967 / 3.77 / 8.36 | model |
| acceptance_overlap | model | at least 10 % | 60.8 | 32.23 | 68.79 | 60.8 / 32.23 / 68.79 | model |
| lock_in_tightest_overlap | model | at least 1 | 1 | 1 | 1 | 1 / 1 / 1 | model |
| range_high (kaomul_vcdl) | line | at least 800 MHz | 1067.4 | 836 | 1361.4 | 1067 / 836 / 1361 | extracted, open until bias and combiner are drawn |

Run I ended in `SIGNOFF OPEN` on kaomul_vcdl and `SIGNOFF FAIL` on kaomul, with every
planted fault caught, `.ci/run` exiting 2. The 100 MHz loop at ff locked, with a 3 ps limit
cycle around -5 ps, but its static error was not quoted, since its last 32 cycles began
before the reference step and held the step's response (Design failures, 100 MHz static
error read across the step). The run now stops at 640 ns, and `signoff sim` of that bench at
ff alone gives a static error of 6.17 ps at a drift of -0.057 ps a cycle, 777 CPU s (run W).
No fresh-clone CI has run on that revision. The receiver
on lvt units raised the loop's power at tt from 3.122 to 3.481 mW, and the 200 MHz loop at ss
now ends at 760 ns with 3.35 ps of static error. The duty rows hold at every corner.
`make test` printed 332.7 core-minutes and 79.5 minutes of wall time, with run L beside it on
the same machine for all but its first few minutes.

Run L, `signoff run --release` on both configurations of the same revision as run I, ended
in `SIGNOFF FAIL kaomul_vcdl (not signed off): 6 passed; failed: spec` and `SIGNOFF FAIL
kaomul (not signed off): 2 passed; failed: spec`, with the same figures as run I and 4 of 4
faults caught. A release bars every open item, and the open ones are range_high of the
drawn line, period_deviation, acquire_from_preset and the 100 MHz static error above. The
IP is not signed off.

Run E, with the plate ties drawn, ended in `SIGNOFF OPEN` on both configurations with every
planted fault caught. Against run D, range_high at ss fell from 879.8 to 836.0 MHz, and the
200 MHz lock at ss moved from 0.49 to 0.56 vdd, with the same 50 cycles to within 50 ps and
a static error of 1.20 ps at a drift of 0.076 ps a cycle, the run stopping at 660 ns. The
static error at tt and ff reads 15.72 and 28.04 ps, the latter over 32 cycles, since a 3 ps
limit cycle at ff reads as a drift over 16 (Design failures, Bench faults in the CI run of
the plate ties). The systematic spread at ss is 8.41 and 3.60 ps at 200 and 100 MHz. The
comb bench's row reads 366.8 ps at 3 sigma, and its shortest clk_out phase 0.496 ns.
`make test` printed 288.5 core-minutes and 66.1 minutes, with a bench under development on
the machine for its first 23 minutes, and the comb bench took 155 of them.

Run H, this revision with the jitter and flow benches, ran on a quiet machine and ended in
`SIGNOFF OPEN` on both configurations with every planted fault caught. Every row that runs
E and H share reads the same. The jitter estimate is 2.17, 1.23 and 2.76 ps at tt, ss and
ff against 10, and the flow closes with 0.565 ns of setup slack and 0.094 ns of hold slack
and no route violation. `make test` printed 270.8 core-minutes and 60.3 minutes of wall
time, over its 150 and 45. The comb bench took 124 CPU-minutes (372 CPU s a sample), the
jitter bench 20 and the flow 4, and the longest run at one corner was the 200 MHz loop at
ff, 1026 CPU s, under its 20 CPU-minutes (Design failures, Comb bench over its CPU share).

The misses stand in `signoff/pending` with their figures. The period deviation at ss misses
by far, from the loop's static error under mismatch, which the pump's one-unit replica sets
(Design failures, Static error under mismatch), and the same samples give a shortest
clk_out phase of 0.496 ns at 800 MHz. Acquisition from preset at ss needs 50 cycles from
arming to within 50 ps against the bench's clear at 47. 200 MHz locks at 0.56 vdd at ss,
where the fitted alpha is 0.043 since the plate ties slowed band 0, and preset leaves the
line 520 ps short, so vctl crosses the flat top of band 0 on the way down (Design failures,
Slow acquisition at the top of band 0, Ties slow band 0 at ss). The line's systematic spread holds at ss and not at tt and ff. The
drawn line's own range row stays open until the bias generator and the combiner are drawn.

The line bench also times every stage at the lock points of 200 and 100 MHz. It takes the
band that the band search would accept from its own band sweep, finds the lock vctl in up
to four short runs driven at the reference's own period and 50% duty, each timed edge
followed by one more as at lock, and prints each stage's delay, the detector's skew, the
tap_p to tap_n offsets at tap 0 and tap 8 and the four output periods that these give at
lock with nominal devices. Their peak to peak is the row `line_period_spread`, held at ss
to the 15 ps that the period budget gives the drawn line and its wiring. Run B is the same
bench on the line as drawn before, with the dummy combiner input on tap 8 and the old
sizes, and run D the repaired line, both at ss.

| line bench at ss | 200 MHz, B | 200 MHz, D | 100 MHz, B | 100 MHz, D |
|---|---|---|---|---|
| band, vctl (V) | 0, 0.969 | 0, 0.856 | 2, 0.670 | 2, 0.644 |
| S1 to S8, ps | 632.3 621.4 615.1 611.9 613.6 614.7 613.8 650.7 | 616.0 620.0 621.6 617.2 619.7 621.4 622.4 618.5 | 1254.2 1259.9 1247.6 1215.2 1231.5 1249.7 1244.1 1277.5 | 1231.2 1263.9 1267.2 1232.3 1241.5 1262.7 1265.8 1233.1 |
| detector skew, ps | 15.73 | 2.73 | 19.95 | 2.57 |
| tap_p rise after tap_n fall at tap 0 / tap 8, ps | 102.0 / 1049.3 | -45.4 / -125.1 | 182.4 / 1750.3 | -68.1 / -140.8 |
| P0 to P3, ps | 1256.4 1229.7 1230.9 1283.0 | 1246.1 1248.9 1251.2 1253.8 | 2514.2 2462.9 2481.3 2541.7 | 2495.0 2499.4 2504.2 2501.4 |
| period_spread_ps | 53.35 | 7.75 | 78.79 | 9.14 |

At 100 MHz the stage delays still follow a pattern that repeats every four stages, from the
bias lines' kicks (Design failures, Bias lines carry a four-stage pattern). Each period
spans two stages, so most of it cancels in the periods. The same bench in run D gives
13.5 and 70.1 ps at tt and 33.9 and 126.6 ps at ff, at 200 and 100 MHz. At tt and ff the
starved p edge is faster against the n edge than at ss, and the halves drift apart again,
392 ps by tap 8 at tt and 787 ps at ff at 100 MHz. No row holds these, since the
specification reads the period deviation at ss. The datasheet and `doc/crossings.rst` give
them with the crossings' (Design failures, Systematic spread at tt and ff).

The comb bench runs the extracted line with the bias generator, detector and pump,
combiner, prescaler, clock switch and output buffer (1321 transistors, kit cells from their
layout), the reference entering the line through kit inverters. Each mismatch sample runs
both references. Two short runs of five reference edges start armed with vctl at two
guesses and read the step the pump makes in vctl on the second comparison after arming.
The closed run then starts where that step is zero, at the sample's own lock point with its
static error, and runs 16 reference edges at 200 MHz and 14 at 100 MHz. A short run whose
error exceeds a stage delay, or that slips, moves both guesses once to where its error at
the held vctl and the nominal line gain put the lock. A closed run that still drifts more
than 0.5 ps a cycle over its last 8 cycles is run once more, 24 and 20 edges long, from the
vctl it ended at, and fails if it drifts still. Every run of a sample has the same deck but
for its initial conditions and source values, so each draws the same mismatch. The bench
prints the four periods of the last whole reference cycle at clk_out, their peak to peak,
the static error and its drift, the shortest high and low phases at clk_out, and the CPU
time of every run. The rows take the larger of the two references' peak to peak in each
sample.

| comb bench at ss | 200 MHz | 100 MHz | run |
|---|---|---|---|
| period_pp_ps, nominal devices | 20.7 | 33.8 | nominal run with the ties added to the extracted netlist, outside CI |
| period_pp_ps, mean of 20 samples | 106.1 | 138.2 | H |
| period_pp_ps, mean plus 3 sigma | 278.4 | 369.9 | H |
| worst sample's P0 to P3, ps | 1122.4 1268.6 1345.7 1263.1 (sample 9) | 2549.1 2626.1 2509.8 2315.0 (sample 9) | H |
| static error, mean and sigma, ps | 5.9, 94.6 | 26.2, 118.9 | H |
| shortest clk_out high / low over the samples, ps | 532.3 / 496.3 | | H |
| closed runs repeated, guesses moved, of 20 | 2, 2 | 8, 7 | H |
| CPU s a sample, both references | 372 | | H |

The loop bench runs the whole transistor deck (1412 transistors with the extracted line, kit
cells from their extracted layout) at 200 MHz from preset. The band is the one the logic
accepts in a cold start of the model fitted at that corner. Preset is held until the detector
is armed at 15 ns, slip and false_2t are cleared at 250 ns, sel_fb falls at 270 ns, the
reference steps by 120 ps at the peak after 330 ns and the run stops at 560 ns, 760 ns at ss
where the error settles more slowly after the step. The bench
prints the error's least-squares drift over the last 16 cycles and quotes the static error
only where that drift is under 0.1 ps a cycle, so it is never read on the step's tail. It uses trap
integration, KLU and a 25 ps step limit, with the ngspice settings signoff gives its deck
benches. Lock also requires slip low after the clear, the output on the line clock and 64
output rises over the last 16 cycles. The monitor's RTL is
replayed in Icarus on the run's recorded ref_clk, clk_div8 and clk_ring, with its reset
released 50 reference cycles before the end.

| loop bench, 200 MHz from preset, run H (run D) | tt | ss | ff |
|---|---|---|---|
| band from the model's cold start | 0 (0) | 0 (0) | 1 (1) |
| cycles from arming to within 50 ps | 25 (27) | 50 (50) | 21 (23) |
| phase_error_ps | 15.72 (14.03) | 1.20 (6.82) | 28.04 (27.25) |
| drift, ps a cycle, the smaller over 16 and 32 cycles | -0.011 | 0.076 | 0.007 |
| step_error_pct | 8.6 (7.7) | 2.3 (3.6) | 18.4 (15.7) |
| monitor_count | 16 (16) | 16 (16) | 16 (16) |
| power_mw | 3.122 (3.035) | 3.089 (2.938) | 3.599 (3.524) |
| shortest clk_out high / low, ns | 0.601 / 0.627 | 0.592 / 0.649 | 0.598 / 0.602 |
| CPU s of the transistor run + fit | 795 + 62 | 837 + 56 | 944 + 81 |
| wall s of the bench | 859 | 895 | 1027 |

The static error moved at every corner with the new sizes, since the pump's offset and the
detector's skew no longer cancel as they did, and stays within 28 ps of the 50 ps row. At
ff the model's cold start now takes band 1. The runs are 70 ns longer than in run C, so the
static error is read where the error has settled (Design failures, Static error read on a
drifting tail).

The run is longer than the 400 ns first planned because sel_fb reaches the line clock only
after two falling edges of the ring, 48 to 89 ns, and the bench allows three periods of the
slowest ring before the power and lock windows (Design failures, Output still on the
fallback clock in the lock window).

The loop100 bench runs the same deck at 100 MHz from near lock, at ff in CI, where the loop
gain is highest. It starts in the band of the model's cold start at 100 MHz, with vctl where
the fitted line is 200 ps longer than the period, and stops at 640 ns. In run D the model's cold start took band 6 and the run, read with
the mended pairing, locked with 14.4 ps of static error. `make sweep`
runs tt and ss, and `make cases` the loop cases at ss and ff. In runs G the sweep's benches
locked at tt in band 3 with 1.82 ps and at ss in band 3 with 18.98 ps, their drift 0.018 and
0.047 ps a cycle. The cases gave shortest phases of 0.5928 ns at ss and 0.6124 ns at ff for
the edge cases, and 0.5903 and 0.6011 ns for reset and band write, with vctl stepping by
-18.3 and -21.8 mV at a missing edge against the model's -23.4 and -24.1 mV.

| model bench, run D | tt | ss | ff |
|---|---|---|---|
| lock time at 100 / 200 MHz, us | 4.84 / 1.885 | 5.17 / 2.19 | 6.43 / 2.33 |
| reference-loss flag from the pin at 100 / 200 MHz, us | 0.243 / 0.262 | 0.267 / 0.280 | 0.208 / 0.220 |
| alpha over every band and window end | 0.047 to 0.239 | 0.034 to 0.296 | 0.052 to 0.400 |
| largest bandwidth, % of the reference | 4.37 | 5.65 | 8.30 |
| least overlap of adjacent acceptance windows, % | 53.5 | 20.9 | 64.9 |
| band 0's accepted span, MHz | 180.7 to 270.4 | 163.1 to 213.1 | 219.1 to 345.7 |
| cold start at the tightest overlap | 202.9 MHz, band 0 | 168.0 MHz, band 0 | 257.0 MHz, band 0 |
| detector skew over the taps, ps | -0.01 | 3.12 | -2.75 |
| fitted preset level, V | 1.800 | 1.710 | 1.890 |
| least two-period margin, ns | 1.35 | 0.54 | 1.36 |
| fitted time-out delay UP / DN, ps | 396 / 375 | 548 / 525 | 327 / 299 |
| model's capped DN pulse at 200 MHz, ps | 1000 | 1150 | 924 |
| receiver's last edge after a stop, ns | 1.25 | 1.53 | 0.97 |
| CPU s of the bench, fit included | 61.2 | 58.2 | 60.6 |

With the faster band 0 the 200 MHz lock at ss moved down from 0.575 to 0.49 vdd, where the
fitted alpha is 0.072 against 0.041, and the detector's skew over the taps fell from 11.3,
17.4 and 5.6 ps at tt, ss and ff to -0.01, 3.12 and -2.75 ps, since tap 8 no longer carries
extra wire. The acceptance overlap at ss
fell from 34.5 to 20.9%, as band 0 gained more than band 1.

The overlap is the common part of two adjacent bands' accepted reference spans as a share of
the narrower span, as the line bench measures band_overlap. The two-period margin is the
period less the line delay at the preset level, taken in band 0 at 200 MHz, in each band at
its lowest accepted reference and in each band at the lowest reference the band below
accepts. At ss it is 0.54 ns, in band 0 at 200 MHz, against 0.32 ns in run C and 1.08 ns on
the schematic. The
model's capped pulse is longer than the pdcp bench's (785, 880 and 740 ps in run S) because
the fit simulates every kit cell in the pump from its extracted layout, while the pdcp deck
keeps the pump's gates and delay cells on the kit's SPICE (Design failures, Pump time-out
longer with extracted cells).

The rx_stop bench stops the reference high, low and at mid level and counts receiver edges
for 500 ns from the stop. No sample gave an edge. The receiver's last edge after the stop
came 1.25 ns after it at tt, 1.45 to 1.53 ns in the 20 samples at ss and 0.93 to 1.04 ns at
ff. The rx bench saw both edges on ref_p and ref_n in every input cycle at 0.4, 0.8 and
1.8 Vpp, at 100 and 200 MHz, with at most 8.2 ps of skew between them.

The loop cases start the whole deck in lock on the line clock at 200 MHz, in a band that
accepts it (1, 0 and 2 at tt, ss and ff) with vctl at the fitted model's lock point. In run D
at tt a missing reference edge and a 50 ns pause reached the fallback clock with no output
phase under 0.6067 ns, and vctl stepped by -20.3 mV against the model's -21.4 mV. A reset
and a band write while locked gave no phase under 0.5910 ns (0.5882 and 0.5877 ns in run C). These runs take a 50 ps step
limit, which moved their shortest phases by up to 7.3 ps (Design failures, Loop benches over
their CPU limits). The switch bench steps slip
across a line period and in 10 ps steps over the 0.3 ns before a line rise. Its line clock
runs at 0.59 ns high, the comb bench's shortest clk_out phase at ss with nominal devices,
which has already passed the switch and the buffer once. Its shortest output pulse is
0.5850, 0.5515 and 0.5901 ns at tt, ss and ff in run D, against 0.5939, 0.5636 and
0.6011 ns on the 0.60 ns clock of run C, since slip is retimed on clk_line's rising edge
(Design failures, Slip edge close to a line rise). With mismatch the comb bench's shortest
phase is 0.455 ns, and no switch can hold 0.55 ns on such a clock (pending,
`comb_shortest_phase`).

The logic bench fits the typical model afresh and passes every counted case around it. Two
cases are listed misses that the count leaves out. They expect cal_fail at 90 and 215 MHz,
but the typical line locks there correctly in bands 4 and 0, because its bands reach about
62 to 257 MHz inside the acceptance window and the logic has no clock that tells 90 from
100 MHz (Design failures, Calibration failure cases).

## Random jitter

The jitter bench estimates random jitter from device noise and simulated sensitivities. It
is not a noisy transient, since ngspice's devices are silent in a transient. At the 200 MHz
lock point in band 0 it runs the extracted line with the bias generator and the combiner
once clean and once with 20 small charge kicks on each node kind, 2% of the node's swing
charge at 200 time steps a cycle, and reads each node's impulse sensitivity from the shift
of the edge it moves. The stages are alike, so S4 stands for all eight. `.noise` at the
cycle's bias points gives each node's white and flicker current noise, and the bias
generator's, the pump's and the receiver's own. The loop fitted at the corner carries them
to the eight 800 MHz edges. The line's own noise passes through the loop's high-pass at tap
8, the inner taps keep their stages' share less their part of tap 8's, the receiver and the
combiner pass straight, and the pump's noise passes through the loop's low-pass. The
output's spectrum is integrated from 10 kHz to 50 MHz. The combiner's splitters and output
inverter, the receiver's later stages, the detector's flops and the pump's leakage are left
out.

| jitter bench, estimate, run H | tt | ss | ff |
|---|---|---|---|
| lock vctl, V | 0.781 | 0.948 | 0.713 |
| fitted alpha at lock | 0.135 | 0.040 | 0.264 |
| rj_rms_ps, 10 kHz to 50 MHz | 2.17 | 1.23 | 2.76 |
| line, white and flicker, ps | 1.04 | 0.64 | 1.38 |
| bias generator, ps | 1.75 | 0.72 | 2.28 |
| pump, ps | 0.51 | 0.42 | 0.52 |
| receiver, ps | 0.50 | 0.57 | 0.43 |
| combiner, ps | 0.20 | 0.27 | 0.26 |
| CPU s of the bench | 356 | 341 | 499 |

The bias generator is the largest source at tt and ff, since its reference branch is
mirrored about 35 times into the 40 starving devices. Outside CI, with twice the kick charge at tt the
sensitivity peaks moved by 1.2% on the line and 5.8% on the combiner. `make jitter-check`
runs the line at tt with vctl held and seeded white noise currents at all 18 starved nodes,
sized from `.noise`, and reads 2.09 ps of tap 8 jitter over 120 cycles, against 1.89 ps from
the sensitivities for the same currents, 10.4% apart with 6.5% of sampling uncertainty. It
took 2213 CPU s.

![phase noise by source](doc/jitter_sources.png)

The plot is drawn by `tools/jitter_png.py` from the jitter bench at every corner
(`make jitter-png`), at ff, the worst.

## Logic flow

`flow/run.sh` (`make flow`) takes `kaomul_logic` through the kit's stock OpenROAD flow on
sky130hd with one thread, and the flow bench reads its reports. The SDC times each clock
above its fastest, with the three clock domains asynchronous, as `doc/logic.rst` gives them.
The flow repairs and times at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate. The kit has
no 125 C library, and both lie beyond the project's ss and ff supplies.

| flow, run H | value |
|---|---|
| clk_ring, ref_clk, presc_clk timed at | 25.0, 4.5, 4.5 ns |
| setup slack, slow / fast | 0.565 / 3.096 ns |
| hold slack, slow / fast | 0.298 / 0.094 ns |
| detailed-route violations | 0 |
| standard cells, fill and tap cells left out | 641, 7906 um2 |
| core at 40% utilisation | 8182 um2 |
| power at the slow corner, the flow's default activity | 1.09 mW |
| CPU and wall time, one thread | 230 s, 229 s |

The power is read with the flow's default activity at the timed periods, above the logic's
own rates. `make flow-gl` runs the logic's reset test on the routed netlist with the kit's
cell models and no timing, outside CI. It passed with no unknown output in 0.4 s. No DRC or
LVS is run on the flow's layout, since the flow's own LVS fails as installed.

## Running it

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator with a
C++ compiler, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under
`$PDK_ROOT` and `signoff`, the sign-off command of this
workplace. cocotb
and numpy come from `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

```
bash .ci/run          # installs the Python packages, then runs make test
make                  # netlists the leaves and runs the closed loop at the typical corner
```

`make test` draws the line, runs the short tests of the project's measurement code, then
`signoff run` whole on `signoff/kaomul_vcdl.toml` (the drawn line) and `signoff/kaomul.toml`
(every row), four benches at a time, prints `signoff/pending`, and last the CPU and wall time
of all of it. The budget on 8 cores is 150 core-minutes and 45 minutes of wall time, with no
bench above 20 CPU-minutes at one corner, so that CI also passes within its 120 minutes on a
machine half as fast. `make sweep` runs the 100 MHz loop at tt and ss, the corners CI leaves
out, and `make cases` the loop cases at ss and ff. Their results are given under Results.
`make flow` and `make flow-gl` run the logic's flow and its routed reset test, and
`make jitter-check` and `make jitter-png` the jitter bench's direct check and its plot.
`make crossings` runs each block's shortest bench at the crossings CI leaves out, recorded in
`doc/crossings.rst`. `make datasheet-png` and `make datasheet-table` draw the datasheet's plots
and write its electrical table from the build tree of a `make test`.
The logic bench fits the model afresh at tt from the netlists, as the model bench does.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and their local symbols |
| layout/ | the Magic script that draws the line |
| spice/ | the hand-written top |
| bench/ | ngspice decks, the bench scripts and the measurement module. `bench/behavioural/` is a design aid kept out of the signed-off decks |
| signoff/ | the configuration, the locked limits copy and the pending list |
| rtl/ | the bring-up and supervision logic, one module a file |
| tb/ | the logic's reset test, its cocotb cases and runner, the monitor's replay bench |
| model/ | the loop model, its parameters, the fit and the step comparison |
| flow/ | the logic's flow script, its SDC and its hooks |
| doc/ | datasheet and its generated table, design review, failure notes, crossings, the logic's description, the plots |
| tools/ | the CPU-time wrapper that `make test` runs under, the generators of the plots and of the datasheet's table |
| tests/ | short tests, cases/ and fixtures/ |
