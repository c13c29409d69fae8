Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the specification
and the plan, and a second time later by the same method. Each finding below names the case
that breaks the plan, its fix, and the test or run that covers it. Status is what the runs of
this revision show. Rows whose test belongs to a part that is not built yet say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 20 16

   * - label
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - DR1
     - Kit-flop detector resets in 0.3 to 0.7 ns. With 10% pump mismatch the static error is
       63 to 85 ps at ss.
     - high
     - Replica branch and amplifier servo the UP current to the DN current at vctl.
     - ``pdcp`` bench, overlap and net charge at zero skew at both window ends, every corner.
       ``loop.phase_error_ps``.
     - built. See the pdcp results in the README.
   * - DR2
     - A preset lock to 2T cancels in the XOR, so the monitor reads 0 to 16 and never flags it.
     - high
     - Coincidence gate p0 AND p2 sets the sticky false_2t.
     - ``comb2t`` bench, count and flag at 1T and 2T, every corner. The logic bench's 2T case
       and the switch case with a stopped line come with the logic.
     - built. The logic bench's two-period case reads STATUS.false_lock and relocks at 1T.
   * - DR3
     - A lost reference drives vctl to the floor and the switch later re-enters a line at 1.2T
       to 3T.
     - high
     - ref_lost drops lock, holds sel_fb and clears arm. vctl outside the window for 8 ring
       cycles drops lock.
     - Logic bench with the reference lost while locked, on the fitted typical model.
     - built. ref_lost within 0.26 us, lock dropped and regained (logic bench).
   * - DR4
     - With the input stopped, noise at full gain toggles the receiver.
     - high
     - Schmitt stage with about 150 mV of hysteresis.
     - ``rx_stop`` bench, input stopped high, low and mid with seeded noise, nominal at tt
       and 20 mismatch samples at ss and ff (LR10).
     - built. 0 edges in every case and sample, on the receiver reworked for LR10.
   * - DR5
     - One missing reference edge lets the detector pump a whole period.
     - high
     - An unpartnered pulse ends one stage delay after it starts and sets slip.
     - ``pdcp`` bench missing-edge part. ``cases_edge`` bench, the whole deck started in lock
       on the line clock with one reference edge removed and with a 50 ns pause (rows
       ``loop_case_phase`` and ``loop_case_fallback`` at tt, ``make cases`` at ss and ff).
     - built. See the loop cases below. The pulse lasts D/8 plus the pump's
       time-out delay t_to (LR9), so one missing edge moves the line by up to
       alpha (T/8 + t_to), not alpha T/8. At 200 MHz with the largest fitted alpha at acc_lo
       that is 239, 340 and 388 ps at tt, ss and ff (model bench, fitted on the schematic),
       against 150, 185 and 262 ps for alpha T/8.
   * - DR6
     - Band span misses ff cold at 100 MHz and ss cold at 200 MHz.
     - high
     - Bands cover 0.41 to 1.85 ns at tt, 1.5:1 each.
     - ``line`` bench, every corner. ss-cold and ff-hot crossings outside CI.
     - built. Crossings not run yet.
   * - DR7
     - Trip-point spread, static error and tap8's extra load push the period deviation past
       100 ps.
     - high
     - Tap buffers of at least 1/0.5 and 2/0.5 um, same dummy buffer on every tap.
     - ``comb`` bench with mismatch on the extracted line, 20 samples at ss at 100 and
       200 MHz, row ``period_deviation``. ``line`` bench for the systematic share, row
       ``line_period_spread``.
     - missed. The systematic share holds (8.41 and 3.60 ps at ss), but the comb bench's
       3 sigma figure is 366.8 ps against 100, from the loop's static error under mismatch
       (fresh-clone CI of the plate ties; Design failures, Static error under mismatch).
   * - DR8
     - Pulses ending on tap_n edges take unlocked PMOS-starved edges.
     - medium
     - p_k = tap_p[2k] AND NOT tap_p[2k+1] through a matched local inverter.
     - ``combiner`` bench, and the ``comb`` bench with the clock switch and output buffer
       attached, 20 samples at ss.
     - built. The pulses end on rising tap_p edges. The comb bench's shortest clk_out phase
       at 800 MHz is 0.455 ns over the 20 samples, set by the static error under
       mismatch, not by the pulse gates. ff is not run with mismatch.
   * - DR9
     - alpha of 0.5 exceeds the bandwidth limit, and a line-tracking pump carries band
       capacitance into alpha.
     - medium
     - alpha from 0.12 to 0.3, at most 0.4, pump legs switched by band.
     - Model bench with the fitted alpha per band and window end, row ``loop_bandwidth``.
     - built. With the acceptance window from 0.38 vdd (LR11) the fitted alpha runs from
       0.029 to 0.388 over every band and corner, and the largest bandwidth is 8.0% of the
       reference, at ff.
   * - DR10
     - A transistor run with the logic's bring-up never arms at ss.
     - medium
     - The loop run starts from preset in the band that the logic accepts in a cold start of
       the model fitted at that corner, with the controls held as the logic holds them.
     - ``loop`` bench and its wall and CPU time per corner, row ``acquire_from_preset``.
     - built. Acquisition from preset runs in CI at every corner since the monitor left the
       deck (LR12).
   * - DR11
     - Falling-edge enables clip the first line pulse at ss.
     - medium
     - Synchronise on clk_line's rising edge into the kit's dlclkp.
     - ``switch`` bench, both directions, request stepped across a line period.
     - built.
   * - DR12
     - Asynchronous reset cuts a line pulse in flight.
     - medium
     - Reset forces only the request.
     - ``switch`` bench with rst_n at ten phases and with the line stopped.
     - built.
   * - DR13
     - The shortest-phase budget ignores the line's own static error and mismatch.
     - medium
     - 75 ps split into static error, one stage's 3 sigma and distortion.
     - ``comb`` bench shortest phases feeding the ``switch`` bench.
     - partly. The switch bench runs on 0.59 ns, the comb bench's shortest clk_out phase
       with nominal devices at ss, and gives 0.5515 ns at ss. With mismatch the comb
       bench's shortest phase is 0.455 ns, under the 0.55 ns budget (pending,
       ``comb_shortest_phase``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 20 16

   * - label
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - SR1
     - After preset the first DN pulse times out. If the time-out reset the detector, the
       reference edge would start an UP pulse that cancels it every cycle, and vctl would stay
       near vdd.
     - high
     - A time-out blanks both pump legs and leaves the detector set until the partner edge
       resets it, so the partner edge pumps nothing.
     - ``pdcp`` bench missing-edge part (partner cycle charge about 0 fC). The model's cold
       start, since a whole-deck run from preset does not fit CI.
     - fixed in the pump. The loop bench runs from preset at every corner in CI and settles
       within 50 ps 24 cycles after arming at tt and ff. On the extracted line at ss it needs
       57, past the bench's clear, and row ``acquire_from_preset`` stays open there.
   * - SR2
     - Normal acquisition sets slip, and nothing clears it before lock is declared, so the
       logic would drop lock and search forever.
     - high
     - slip is sticky with a ``slip_clr`` input on the pump. The logic pulses it once vctl
       has settled and requires slip low before declaring lock.
     - ``pdcp`` bench sets and clears slip. The loop bench holds slip_clr high until vctl has
       settled, as the logic will. Logic bench later.
     - built. The logic pulses slip_clr after acceptance and needs slip low for lock.
   * - SR3
     - Reset or a band write while locked shortens the line under the output, and the switch
       passes pulses of 0.5 ns before it leaves.
     - high
     - band is latched at the line and preset gated at the pump, both open only while the
       switch reports on_fb.
     - ``cases_reset`` bench, the whole deck locked on the line clock through a reset and
       through a band write with preset (rows ``reset_while_locked`` and
       ``reset_while_locked_fallback`` at tt, ``make cases`` at ss and ff).
     - built. See the loop cases below. The line keeps its band and vctl until on_fb rises.
   * - SR4
     - One missing reference edge lengthens the line by alpha T/8, and the next three low
       phases are 461 to 545 ps before slip can request the fallback clock.
     - high
     - slip closes the line-side gate of the switch and requests the fallback clock. slip is
       retimed on clk_line's rising edge, because a raw slip edge 240 ps before a line rise
       met the gate's latch as it closed and cut a pulse to 0.535 ns at ss.
     - ``switch`` bench with slip stepped across a line period and in 10 ps steps over the
       0.3 ns before a rise, every corner (row ``slip_near_line_rise``). ``cases_edge`` bench.
     - built. Shortest pulse of the slip sweep 0.594, 0.564 and 0.601 ns at tt, ss and ff
       (switch bench, schematic, retimed). Loop cases below.
   * - SR5
     - A reference lost during the band search leaves vctl near vdd at band 0, which reads as a
       calibration failure that only a host can clear.
     - medium
     - ref_lost aborts the search in every state without setting cal_fail. The search restarts
       from band 0 once the reference requalifies.
     - Logic bench case with the reference lost during the search.
     - built. The logic bench's case with 3 us of lost reference during the search
       restarts without cal_fail.
   * - SR6
     - A band accepted with vctl just inside the window drops lock on the first small drift of
       supply or temperature.
     - medium
     - A narrower window accepts a band, and the full window holds lock. The margin covers the
       vctl drift over supply and temperature.
     - Logic bench case with vctl drifting after lock, on the second comparator pair.
     - built. The logic bench's drift case holds lock after 20 mV of drift.

Loop cases
----------

Each case runs the whole deck at 200 MHz in a band that accepts the reference (1, 0 and 2 at
tt, ss and ff), with vctl at the lock point of the model fitted at the corner, the detector
armed after three cycles and the output on the line clock. The run waits until the switch is
on the line, places the event on the next reference trough at least 10 ns later, and ends
once the fallback clock reaches the output. The shortest phase counts every output phase from
the event to the fallback clock's first rise. The vctl step is read half a period after the
last edge before the event and after the first edge after it, beside the fitted model's step
over the same gap. Figures are from the schematic. tt comes from the CI run of the commit
"Loop from preset at every corner...", ss and ff from the runs that ``make cases`` makes,
started by hand on the same tree after it.

.. list-table::
   :header-rows: 1

   * - case
     - figure
     - tt
     - ss
     - ff
   * - one edge removed
     - shortest output phase, ns
     - 0.597
     - 0.587
     - 0.605
   * - one edge removed
     - vctl step, transistors against model, mV
     - -17.7 / -19.6
     - -14.3 / -20.5
     - -20.9 / -23.4
   * - 50 ns pause
     - shortest output phase, ns
     - 0.597
     - 0.587
     - 0.605
   * - 50 ns pause
     - vctl step, transistors against model, mV
     - -17.7 / -19.6
     - -14.3 / -20.5
     - -20.9 / -23.4
   * - reset
     - shortest output phase, ns
     - 0.597
     - 0.587
     - 0.605
   * - band write
     - shortest output phase, ns
     - 0.597
     - 0.586
     - 0.603
   * - all
     - phase error before the event, ps
     - -8
     - -34
     - +20
   * - all
     - CPU time of cases_edge and cases_reset with the fit, s
     - 796, 740
     - 709, 634
     - 746, 778

Every case sets slip (the edge cases) or requests the fallback clock (reset
and band write) and reaches the fallback clock, 62 to 118 ns after the event. With slip retimed,
one whole line pulse passes after a missing edge before the gate shuts. After a pause the
line stops and is released through line_dead. In the reset and band write cases the line
keeps its band and vctl until on_fb rises, and only then moves to band 0 or band 7 with
preset. At the fitted lock point the whole deck's line is 110 ps short at tt and 185 ps short
at ff, and the loop settles 15 and 23 mV lower, so the model's line is 2 to 4% longer than
the deck's at the same vctl. The model's step after a missing edge is 11%, 43% and 12% larger
than the transistors' at tt, ss and ff, which follows the fitted DN time-out (LR9), longest at
ss.

Review of the first transistor loop
-----------------------------------

The first closed loop was read as netlists, decks and waveforms, and copies of its decks were
run. The table gives each finding with the repair and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 20 16

   * - label
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - LR1
     - The band search locks near win_lo where the line is steepest, and the band legs add
       units as the band rises. alpha reached 1.0 at tt and 1.8 at ff at 100 MHz, and ff
       never locked there.
     - high
     - Pump units fall as the band rises (21 at band 0 to 7 at band 7), loop capacitor
       3.3 pF, acceptance window 0.40 to 0.58 vdd from a second comparator pair.
     - ``loop`` bench at ff also runs 100 MHz in band 7 (row ``lock_100mhz``). ``make sweep``
       for tt and ss. ``model`` bench prints the fitted alpha per band and acceptance-window
       end (row ``loop_bandwidth``).
     - repaired. See the loop and model results in the README.
   * - LR2
     - vbn and vbp follow vctl with about 10 ns, a pole inside the loop bandwidth, so the loop
       rang for 20 cycles a swing.
     - high
     - Bias branch six times stronger, decoupling MIMs removed. vbn falls 3 dB at 60 to
       180 MHz.
     - ``bias`` bench, Elmore time constants of vbp and vbn after a 20 mV vctl step at both
       ends of the acceptance window (rows ``bias_pole_vbp``, ``bias_pole_vbn``).
     - repaired. 1.0 to 2.0 ns on vbp and under 0.9 ns for vbn's own pole at every corner.
   * - LR3
     - tap_p8 carries no combiner input, so S8 is 20% lighter and the output periods spread
       30 ps with no mismatch.
     - high
     - A dummy splitter and pulse gate on tap_p8 inside the line.
     - Hand run of the line with its loads at tt. ``comb`` bench with mismatch later.
     - repaired. S8 equals S4 at tt. Four output periods spread 33 ps, from a pattern that
       repeats every four stages. The comb bench needs the layout.
   * - LR4
     - Kit cells are simulated without junction areas, so the detector's reset overlap and
       the switch's margins are 17% short.
     - high
     - Every kit cell the IP uses is a ``[[cell]]`` with ``parasitics = "c"``.
     - ``loop``, ``line`` and ``switch`` benches list every kit cell they use.
     - partly. signoff extracts a kit cell in a deck bench only where the deck instantiates
       it. The combiner and comb2t decks load their outputs with the logic's flop (and the
       combiner deck with the switch's line-side cells), which brings the flop inside
       kaomul_comb from its layout. The pdcp and bias decks load slip with the logic's flop,
       which brings the detector's flops from their layout. The and2 and nor2 inside
       kaomul_comb, the clkbuf and dfxbp inside kaomul_ring and the gates and delay cells
       inside kaomul_pdcp still use the kit's SPICE (pending, ``kit_cells_in_decks``).
   * - LR5
     - The loop bench judged lock on the taps alone, so a slip that moved the output to the
       fallback clock still read locked.
     - high
     - locked also needs slip low after the clear, on_fb low and 64 output rises in the
       last 16 cycles. The bench prints the shortest clk_out phases and the signed error.
     - Short tests of the loop measurement with a slip waveform and an output on the
       fallback clock.
     - repaired.
   * - LR6
     - The line bench drove both halves in phase and measured the first edge after a DC
       start.
     - medium
     - Anti-phase drive, edges measured after four settled edges.
     - ``line`` bench and its short test of the drive polarity.
     - repaired.
   * - LR7
     - The loop and acquire benches ran 650 ns twice per corner, and CI passed 80 minutes on
       8 cores.
     - high
     - One run of 250 ns per corner near lock with KLU, 100 MHz only at ff, block benches of
       1 to 3 CPU minutes. ``make test`` prints its CPU time last.
     - CI's printed CPU time, and ``cpu_s`` of each loop run.
     - repaired. See the README for the CPU time of the last run.

Review of the logic, model and corners
--------------------------------------

The landed logic, model and corner runs were read as RTL, netlists, decks and the per-cycle
records of a CI run, and copies of the pump bench and of the logic around the ss model were
run. The loop itself settled at every corner. The findings lie between the parts.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 20 16

   * - label
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - LR8
     - With UP off the clamp grounded the UP source node, so the UP legs conducted backwards
       from vctl and preset stopped at 1.50 V at tt and 1.38 V at ss. The model preset to vdd.
     - medium
     - A 4 um NMOS in the clamp's source opens the clamp and a 4 um PMOS holds the UP source
       at vdd while preset is on, so the legs help the preset device. The UP and DN switch
       paths keep their gates and delays. The model takes the preset level from a preset run
       in its fit.
     - ``pdcp`` bench preset run at tt, ss and ff (row ``preset_level``, at least 0.95 vdd),
       and the planted fault ``preset_clamp_gate``.
       ``model`` bench two-period margins, the period less the line delay at the preset
       level, in band 0 at 200 MHz, in each band at its lowest accepted reference and in
       each band at the lowest reference the band below accepts.
     - repaired. Preset at 0.99999 vdd at every corner (pdcp bench, schematic). Least
       two-period margin 1.25, 0.55 and 1.38 ns at tt, ss and ff, band 0 at 200 MHz 1.93,
       1.08 and 2.60 ns (model bench, fitted on the schematic). The zero-skew error at band
       0 mid window moved from 19.1 to 17.6 ps at tt.
   * - LR9
     - The model ended a pulse without its partner at exactly D/8, while the pump's time-out
       passes two delay gates, a flop and the switch gates, so the model set slip at smaller
       errors and understated the line's step after a missing edge.
     - medium
     - The model ends such a pulse at D/8 plus a time-out delay per side, fitted at the corner
       from a lone UP and a lone DN pulse timed at the pump's switches. A partner inside that
       time pairs as usual. DR5's bound becomes alpha (T/8 + t_to).
     - ``model`` bench ``timeout_delay_up_ps``, ``timeout_delay_dn_ps`` and
       ``capped_dn_ps_model`` beside the ``pdcp`` bench's ``capped_dn_ps``. Short tests of
       the model with unequal time-outs. ``cases_edge`` bench prints the vctl step after a
       missing edge beside the model's, which is 11, 43 and 12% larger at tt, ss and ff
       (see the loop cases).
     - repaired in the model. DN time-out 375, 525 and 299 ps at tt, ss and ff, so a capped
       DN pulse at 200 MHz lasts 1000, 1150 and 924 ps in the model against 790, 860 and
       750 ps in the pdcp bench. The pdcp deck takes the kit cells inside the pump from the
       kit's SPICE, the fit from their extracted layout (``kit_cells_in_decks``).
   * - LR10 model
     - The model's ref_loss_flag counted from the last edge its line sees, which leaves out
       the receiver's delay and any edge it makes after the input stops.
     - medium
     - The fit runs kaomul_rx for 1 us after its input stops high, low and at mid level
       (nominal devices, seeded input noise) and takes the worst time from the input's last
       whole rise to the receiver's last rise, ``rx_stop_delay_ns``. The model bench adds it
       to the model's flag time.
     - ``model`` bench ``rx_stop_delay_ns``, ``ref_loss_flag_model_us`` and
       ``ref_loss_flag_us`` (row ``ref_loss_flag``). Mismatch on the receiver's stop is the
       ``rx_stop`` bench's part of LR10.
     - repaired in the model bench. 1.25, 1.53 and 0.97 ns at tt, ss and ff, the receiver's
       own delay, with no edge after the stop. The logic bench's reference-loss cases still
       count from the model's last edge.
   * - LR10 bench
     - rx_stop ran nominal devices and counted edges from 300 ns after the stop. Counted from
       the stop with 20 mismatch samples, the replica-biased receiver gave one more edge on
       each output in 4 of 20 parts stopped low at ss, 243 to 321 ns after the stop, and in
       10 of 20 stopped at mid level at ss and at ff.
     - medium
     - rx_stop counts every edge after the receiver's answer to the input's last crossing,
       for 500 ns, and prints the time of the last edge per stop level. Stage 1 is biased at
       its own trip point through R1 with C2 as feedback (gain near 1.9), the replica and
       stage 2 are gone, and a buffer drives the splitter, so the Schmitt window referred to
       the input is about 70 to 120 mV.
     - ``rx_stop`` bench, rows ``rx_stopped_high``, ``_low`` and ``_mid`` with 20 fixed-seed
       mismatch samples at ss and ff, and the nominal rows ``rx_stopped_high_tt``,
       ``_low_tt`` and ``_mid_tt``. Short tests of the count and the last-edge time.
     - repaired. No edge in any sample at ss and ff, nor at tt. The last edge comes 1.25 to
       1.26 ns after the stop at tt (nominal), 1.45 to 1.53 ns at ss and 0.93 to 1.04 ns at
       ff (samples), the receiver's own delay (schematic). The samples cost about 6 CPU
       minutes.
   * - LR11
     - At ss a reference of 192.7 to 193.2 MHz lay between the acceptance windows of bands 0
       and 1, and the search's time-out raised the band with vctl above acc_hi, which
       lengthens the line further from the period.
     - medium
     - Acceptance window bottom from 0.40 to 0.38 vdd, by the bias divider. The search's
       time-out accepts any band with vctl inside the full window, raises it only from
       below win_lo and is cal_fail above win_hi.
     - ``model`` bench at tt, ss and ff prints each band's accepted reference span and the
       least overlap of adjacent acceptance windows (row ``acceptance_overlap``), and cold
       starts the logic at the middle of the tightest overlap (row
       ``lock_in_tightest_overlap``). Two sanity bench cases of the time-out.
     - repaired. Least overlap 50.7, 15.2 and 63.6% at tt, ss and ff, largest bandwidth
       4.0, 5.3 and 8.0% of the reference (model bench in the CI run of the commit "Loop from
       preset at every corner...", fitted on the schematic). The ss case at 187.1 MHz and a
       hand run of the ss model at 193 MHz lock in band 0.
   * - LR12
     - CI printed 97.6 core-minutes against 100 with about 12% noise between runs. The
       monitor's adc bridges cost about a third of each 200 MHz loop run, and the ff loop
       bench ran its 200 and 100 MHz decks one after the other.
     - high
     - The monitor's RTL is replayed in Icarus on the run's recorded ref_clk, clk_div8 and
       clk_ring after the run. The 100 MHz run is the ``loop100`` bench. The budget is 150
       core-minutes and 45 minutes of wall time on 8 cores, with no bench above 20
       CPU-minutes at one corner.
     - CI's printed CPU and wall time, ``cpu_s`` of each loop run, and the short tests of the
       replay with a prescaler at the right rate, at twice it and at half it.
     - repaired. The CI run of the commit "Loop from preset at every corner..." printed
       120.6 core-minutes and 21.4 minutes of wall time. The longest bench run was the
       200 MHz loop at ff, 1055 CPU s with its fit. With the extracted line the same benches, eight
       at a time, passed that limit at ff (1211 CPU s). Run four at a time, the CI run of
       "CI runs four benches at a time..." printed 78.2 core-minutes and 21.7 minutes, and
       the loop at ff took 657 CPU s.
   * - logic set
     - The logic bench closed the RTL around a typical parameter set committed from one
       earlier fit, which went stale as the pump and the bands changed.
     - medium
     - The logic bench fits the typical model afresh from the corner's header and netlist,
       as the model bench does. The committed set and its make target are retired.
     - ``logic`` bench at tt (rows ``logic_failures``, ``logic_false_lock``,
       ``logic_cal_fail``, ``logic_reset``), and its short tests with a failing fit, a leaf
       without transistors and a header of another corner.
     - repaired. No failure beyond the two listed misses on the fresh tt fit (schematic).
   * - rx rows
     - No row ran the ``rx`` bench, so the receiver at 0.4 Vpp and at 100 MHz and its p/n
       skew were never checked in CI.
     - medium
     - The bench counts the rises and falls of ref_p and ref_n over 9 input cycles at 0.4,
       0.8 and 1.8 Vpp and 100 and 200 MHz, and prints the worst skew once every condition
       gave one. The skew limit takes the whole skew into the first stage against the 20 ps
       of static error in the shortest-phase budget.
     - ``rx`` bench, rows ``rx_every_cycle_0p4vpp_100mhz`` and the other five inputs, and
       ``rx_skew`` (at most 20 ps). Short tests of the count and the worst skew.
     - met. No missed edge at any input and corner. Skew at most 7.4, 8.2 and 7.1 ps at tt,
       ss and ff (schematic).
   * - comb rows
     - No row ran the ``combiner`` bench, so the combiner's shortest phases from a 40% duty
       reference and the prescaler at 400 and 800 MHz were never checked. ``comb2t`` covers
       the flag and the count at 200 MHz only, so the bench is kept.
     - medium
     - The combiner's shortest high and low phase at 800 MHz from ideal taps are held to 625
       ps less the 29 ps of distortion in the shortest-phase budget, and the prescaler's
       period to eight line periods at 800 and 400 MHz.
     - ``combiner`` bench, rows ``comb_high_phase_800``, ``comb_low_phase_800``,
       ``presc_divide_800`` and ``presc_divide_400``.
     - met. Shortest high 624.5, 642.8 and 620.9 ps, shortest low 617.7, 596.6 and 623.2 ps
       at tt, ss and ff (schematic). At ss the combiner alone takes 28.4 of the 29 ps.
   * - kit cells
     - The combiner, comb2t and ring decks took the kit cells inside their leaves from the
       kit's SPICE, as the deck instantiated none of them.
     - medium
     - The combiner deck loads clk_line with the clock switch's line-side cells and clk_div8
       and false_2t with the logic's flop. comb2t loads clk_div8 and false_2t with the same
       flop. Each deck bench lists the kit cells it instantiates.
     - ``combiner``, ``comb2t``, ``ring``, ``rx`` and ``rx_stop`` benches at tt, ss and ff.
     - partly. The flop inside kaomul_comb now comes from its layout, as its inverter did. Its and2
       and nor2 and the clkbuf and dfxbp inside kaomul_ring have no next stage in a deck
       (pending, ``kit_cells_in_decks``).

Review of the drawn line
------------------------

The drawn line, its extraction and its place in the loop were read against the schematics
and run with the bench's drive, bias and combiner loads, with nominal devices. The line
bench now times every stage at the lock points of 200 and 100 MHz and gives the four
locked output periods from the stage delays and the detector's skew. Figures below are
from ``signoff sim`` of the line, model and loop benches on the extracted line, one corner
each, unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 20 16

   * - label
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - LR13
     - tap_p8 carries 14.39 fF of wire against 7.45 fF on the other taps, from the dummy
       combiner input and its tracks at the line's right end. S8 is slow and the four
       periods spread 56 ps with no mismatch.
     - high
     - The dummy moves into kaomul_comb as a ninth splitter with a dummy pulse gate. Every
       tap leaves the line on the same metal 2 riser drawn inside its half, so every tap_p
       carries 8.98 fF and every tap_n 8.74 fF with the plate ties drawn.
     - ``line`` bench at ss, each stage's delay at 100 and 200 MHz, row
       ``line_period_spread``. Tap wiring in the README.
     - repaired. At ss and 200 MHz S8 took 650.7 ps against 611.9 to 621.4 for S2 to S7
       before, and 618.8 against 615.6 to 622.1 for S1 to S7 after. The spread fell from
       53.4 to 7.98 ps at 200 MHz and from 78.8 to 9.14 ps at 100 MHz, and reads 8.41 and
       3.60 ps with the plate ties drawn, S1 to S8 at 620.3 to 625.4 ps at 200 MHz.
   * - LR14
     - The wiring from the taps to the combiner has no budget, and matched long routes would
       cost range_high at ss.
     - high
     - A floor plan with the combiner in a row along the line's p side, each splitter over
       its tap. The riser to the line's edge is drawn and extracted, the 4 um hop to the
       splitter is estimated at 0.5 fF in kaomul_comb, the same on every tap.
     - ``line`` bench on the wired taps, every corner (rows ``range_high``,
       ``line_period_spread``).
     - repaired. range_high at ss 880.4 MHz on the wired taps, against 837.7 MHz with the
       old line, and 836.0 MHz once the plate ties were drawn (Design failures, Ties slow
       band 0 at ss).
   * - LR15
     - The two halves drift apart along the line, tap_n falling 104 ps before tap_p rises at
       tap 0 and about 1 ns before at tap 8, so S1 sees a condition the later stages do not.
     - medium
     - Each half's rising and falling edges balanced. The tap buffer's n at 1.8/0.5 lifts
       its trip point, and the starving p (20.5/0.3) and n (11.15/0.3) are sized against
       it. Stronger keepers were tried and made the spread worse.
     - ``line`` bench prints the tap_p to tap_n offset at tap 0 and tap 8 and every stage's
       delay at 100 and 200 MHz.
     - repaired at ss. Offsets -45 and -127 ps at 200 MHz, -68 and -141 ps at 100 MHz.
       At tt and ff the halves still drift at 100 MHz and the spread is 78.8 and 113.5 ps
       (fresh-clone CI of the plate ties), which no row holds (Design failures, Systematic
       spread at tt and ff).
   * - LR16
     - The pending row of the drawn line's range blames signoff for blocks that are not
       drawn.
     - low
     - The row's reason says it stays open, with its figure, until the bias generator and
       the combiner are drawn or leave the bench.
     - The pending list.
     - repaired.
   * - LR17
     - At ss 200 MHz locks at 0.575 vdd on the flat top of band 0, where alpha is about
       0.04, so acquisition from preset misses the bench's clear and the static error is
       read on a drifting tail.
     - medium
     - A faster band 0 at ss from the same sizes as LR15, and the loop bench prints the
       error's drift over its last 16 cycles and quotes the static error only where it is
       under 0.1 ps a cycle, on runs of 560 ns at 200 MHz and 490 ns at 100 MHz.
     - ``loop`` bench at ss (row ``acquire_from_preset``), ``line`` and ``model`` benches at
       ss.
     - partly. 200 MHz locks at 0.49 vdd with a fitted alpha of 0.072. The loop at ss comes
       within 50 ps 50 cycles after arming, against 57, still past the clear at 47, since
       it now spends most of them on the flat top coming down from preset. The plate ties
       then moved the lock back to 0.953 V, where the fitted alpha is 0.043, with the same
       50 cycles, and the run at ss ends at 660 ns so that its drift falls under 0.1 ps a
       cycle (0.076 ps). The row stays pending (Design failures, Slow acquisition at the top
       of band 0, Ties slow band 0 at ss).

Of the lesser notes, the supplies and biases now enter the line at both ends through their
own straps, and the starving PMOS is two fingers in the schematic as in the drawing. The
detector's tap buffers stay at minimum length, so their mismatch still lands whole in the
last output period, and the comb bench's mismatch samples carry it. The planted fault
``comb_tap_load_doubled`` leaves a second splitter on tap 3, and row ``line_period_spread``
catches it at ss (23.3 and 29.0 ps against 15).

Review of the duty-cycle monitor
--------------------------------

The duty-cycle monitor and its logic were reviewed once built, by the same method, with
fixed-seed ngspice runs of the monitor alone. The status column reads the runs named in it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 20 16

   * - label
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - DM1
     - ss, 800 MHz, 12 mismatch seeds. The sensed duty sits 2.10% below clk_out's with
       0.87% sigma, the comparator's offset is 10.9 mV sigma, so duty_lo trips at about
       47.1% with 3.4% at 3 sigma and about 1% of parts flag a 50% clock.
     - medium
     - A comparator pair and loads of four times the area, a wider divider, bench cases at
       43, 47, 53 and 57%. The review's cause, the sensing inverter's on-resistance, was
       wrong. The inverter's unequal delays on clk_out's slow edges at ss set the error, and
       its p to n ratio now equalises them.
     - ``duty`` bench at every corner, and a 12-seed check at ss outside CI.
     - repaired at ss. Over 12 seeds the sensed duty is 0.06% low with 0.61% sigma, duty_lo
       sets at 44.3% (42.1 to 46.6 at 3 sigma) and duty_hi at 55.8% (53.8 to 57.9), no seed
       flags 50 or 53%, and one flags 47% where the buffer's own mismatch left clk_out at
       46.29%. ff reads 1.7% high with nominal devices and had no mismatch run (Design
       failures, Duty monitor under mismatch).
   * - DM2
     - A missing reference edge or a 50 ns pause stops clk_out and raises a flag for 17 to
       102 ns, and a lost reference raises one about 3 ring cycles before ref_lost. One
       synchronised sample set a sticky duty event.
     - medium
     - A duty event needs the flag held for 8 ring cycles, and the flags' validity clears
       with lock.
     - Logic case ``duty_flags`` with a 110 ns flag pulse while locked.
     - repaired. The case passes and reads no event from the pulse.
   * - DM3
     - On the 25 MHz fallback clock the filter swings 0.59 to 1.20 V at tt and the flags
       toggle each cycle, and DUTY gave a host no way to tell.
     - low
     - DUTY bit 2 is the flags' validity.
     - Logic case ``duty_flags``.
     - repaired.
   * - DM4
     - The switch bench loaded kaomul_obuf without the monitor, whose input delays the
       output's edges by about 4 ps and moves its phases by 0.17 ps at ss and 0.6 ps at tt,
       against 1.5 ps of margin at ss on the 0.55 ns row.
     - low
     - The monitor on the switch bench's output.
     - ``switch`` bench at every corner.
     - repaired. With the monitor on its output the bench gives 0.5838, 0.5525 and 0.5894 ns
       at tt, ss and ff (``signoff sim`` of the switch bench, run V).
