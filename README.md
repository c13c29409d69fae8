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
                                        | vctl (1 pF)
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
RTL around that model in cocotb and Icarus, and the loop bench runs the monitor's RTL inside
the transistor deck through d_cosim. The line's layout is not built yet (see
`signoff/pending`).

The loop is first order. Each reference cycle the pump moves vctl by the phase error times
I_cp / C_loop, so the error shrinks by a factor of 1 - alpha with alpha = K_DL I_cp / C_loop.
The pump units fall as the band rises (21 at band 0 to 7 at band 7) because the line's delay
slope grows with the band capacitance, and the logic accepts a band only with vctl inside an
acceptance window of 0.40 to 0.58 vdd, away from the steep bottom of the control window. A
line sweep by hand puts alpha between 0.08 and 0.35 at every accepted lock point from 100 to
200 MHz at every corner, a bandwidth of at most 0.07 of the reference. The bias poles lie at
60 MHz or more, over five times that bandwidth.

## Blocks

| cell | ports | design |
|---|---|---|
| kaomul_rx | ref_in ref_p ref_n vdd vss | AC-coupled inverter biased by a replica, second AC-coupled self-biased inverter, Schmitt stage of about 150 mV, splitter and edge aligner |
| kaomul_vcdl | in_p in_n tap_p[0:8] tap_n[0:8] pd_ref pd_first pd_fb pd_end band[0:2] band_en vbn vbp vdd vss | D0, S1 to S8, D9. Starved pseudodifferential stages with weak keepers, a 1C/2C/4C MIM bank per starved node, band latches open while band_en is high, the same tap buffer on every stage, a dummy combiner input on tap_p8 |
| kaomul_pdcp | pd_ref pd_fb pd_end pd_first arm preset on_fb slip_clr band[0:2] vctl icp_n icp_p slip vdd vss | Kit-flop detector with delayed reset and arming flop, time-out that blanks both legs and sets a sticky slip, source-switched pump with a replica servo, legs that fall from 21 to 7 units as the band rises, 3.3 pF loop capacitor, preset gated by on_fb |
| kaomul_bias | vctl vbn vbp icp_n icp_p win_hi win_lo acc_hi acc_lo vdd vss | Degenerated follower with a floor resistor, mirrors for the line and the pump with poles at 60 MHz or more, four comparators against a poly divider of vdd (control window 1/3 to 2/3 vdd, acceptance window 0.40 to 0.58 vdd), pump slew boost while vctl is above the window |
| kaomul_comb | tap_p[0:7] false_clr clk_line false_2t vdd vss | Four pulse gates from rising tap_p edges, symmetric XOR tree, p0 AND p2 coincidence flag |
| kaomul_presc | clk_in clk_div8 vdd vss | Three TSPC divide-by-2 stages |
| kaomul_clksw | clk_line clk_fb sel_fb lost slip rst_n clk_sw on_fb vdd vss | Rising-edge synchroniser into the kit's dlclkp on the line side, falling-edge synchroniser on the fallback side, static-line release, slip closes the line gate directly |
| kaomul_obuf | in out vdd vss | Two inverters into 100 fF of serializer load |
| kaomul_ring | clk_ring vdd vss | Five-stage starved ring with a poly-resistor bias, divided by two in a kit flop |

## Results

Every figure comes from the schematic (no layout is drawn yet), from the fresh-clone
`.ci/run` of the commit "One 300 ns loop run per corner with 100 MHz at ff, faster block
benches, CPU time printed, loop repair notes". The loop bench runs the whole transistor deck
(1288 transistors, kit cells from their extracted layout) for 300 ns at 200 MHz from about
230 ps off lock, through a 120 ps reference step, with trap integration, KLU and a 25 ps step
limit. At ff it also runs 400 ns at 100 MHz in band 7. That CI run took 34.5 minutes on 8
cores and 91.6 core-minutes of CPU. The loop runs took 763 s of CPU at tt, 707 s at ss, and
912 s plus 1062 s (100 MHz) at ff.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| range_low, line bench | at most 400 MHz | 207.5 | 186.3 | 261.7 | met |
| range_high, line bench | at least 800 MHz | 1281.1 | 1001.8 | 1633.3 | met |
| band_overlap, line bench | at least 10% | 72.1 | 52.5 | 79.9 | met |
| lock_typical (tt) and lock_corners, loop bench | locked | 1 | 0 | 1, and 1 at 100 MHz | pending at ss |
| static_phase_error, loop bench | at most 50 ps | 13.3 | 48.0 | 27.0, and 12.7 at 100 MHz | met |
| power, loop bench, 800 MHz out, 100 fF load | at most 6 mW | 3.01 | 2.49 | 3.52 | met (held at tt) |
| lock_100mhz, loop bench | locked | | | 1 | met |
| acquire_from_preset | locked from preset | | | | pending, left to the model |
| switchover_pulse, switch bench | at least 0.55 ns | 0.594 | 0.561 | 0.602 | met |
| bias_pole_vbp, bias bench | at most 2.3 ns | 1.65 | 1.98 | 1.35 | met |
| bias_pole_vbn, bias bench | at most 2.3 ns | 0.72 | 0.90 | 0.57 | met |
| pump_slip_on_missing_edge, pdcp bench | slip set | 1 | 1 | 1 | met |
| pump_slip_clears and pump_quiet_at_zero_skew, pdcp bench | slip 0 | 0 | 0 | 0 | met |
| rx_stopped_high, _low, _mid, rx_stop bench | no edge | 0 | 0 | 0 | met |
| two_period_flagged and one_period_clear, comb2t bench | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | met |
| one_period_count, comb2t bench | 15 to 17 | 16 | 16 | 16 | met |
| ring_frequency_low and _high, ring bench | 17 to 35 MHz | 25.2 | 22.6 | 29.4 | met |

The lock figures also require slip low after the clear, the output on the line clock and 64
output rises over the last 16 cycles. The shortest clk_out phases there are 0.621 and
0.602 ns at tt, 0.619 and 0.566 ns at ss, 0.621 and 0.593 ns at ff. At ss the error crosses
zero, overshoots to +55 ps and falls back about 1 ps a cycle, because near lock the pump's UP
gain is a quarter of its DN gain there (doc/failures.rst, Slow settling at ss). The pump
bench on this revision gives a zero-skew static error at band 0 mid window of 20 ps at tt,
10 ps at ss and 40 ps at ff.

`make sweep` on this revision (signoff sim, schematic) locks at 100 MHz at tt in band 5 with
-14.4 ps and at ss in band 3 with +35.9 ps. The shortest clk_out phases are 1.244 and 1.227 ns
at tt and 1.242 and 1.185 ns at ss, and each run took about 15 CPU minutes. Run once before the
UP legs were made 7% wider, the same sweep locked at tt (2.6 ps) and missed at ss, where the
last 16 cycles still began above 50 ps.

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
signoff/kaomul.toml` whole, prints `signoff/pending`, and last the CPU time of all of it. That
CPU time is held under 100 core-minutes, so that CI also passes on a 2-core machine. `make
sweep` runs the 100 MHz loop at tt and ss, the corners CI leaves out. Its results are given
under Results. `make nominal` fits the model at tt and writes the parameter set the logic
bench uses.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and their local symbols |
| spice/ | the hand-written top |
| bench/ | ngspice decks, the bench scripts and the measurement module. `bench/behavioural/` is a design aid kept out of the signed-off decks |
| signoff/ | the configuration, the locked limits copy and the pending list |
| rtl/ | the bring-up and supervision logic, one module a file |
| tb/ | the logic's reset test, its cocotb cases and runner, the monitor's wrapper for d_cosim |
| model/ | the loop model, its parameters, the fit and the step comparison. `nominal_tt.json` is written by `make nominal` |
| doc/ | design review, failure notes, the logic's description |
| tools/ | the CPU-time wrapper that `make test` runs under |
| tests/ | short tests, cases/ and fixtures/ |
