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
     - ``rx_stop`` bench, input stopped high, low and mid with seeded noise, every corner.
     - built. 0 edges in every case at tt, ss and ff.
   * - DR5
     - One missing reference edge lets the detector pump a whole period.
     - high
     - An unpartnered pulse ends one stage delay after it starts and sets slip.
     - ``pdcp`` bench missing-edge part. Loop cases with a missing edge and a 50 ns pause.
     - built in the pump. Loop cases not built yet.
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
     - ``comb`` bench with mismatch on the extracted line.
     - sizes built. Bench needs the layout, not built yet.
   * - DR8
     - Pulses ending on tap_n edges take unlocked PMOS-starved edges.
     - medium
     - p_k = tap_p[2k] AND NOT tap_p[2k+1] through a matched local inverter.
     - ``combiner`` bench now. ``comb`` bench with mismatch later.
     - built.
   * - DR9
     - alpha of 0.5 exceeds the bandwidth limit, and a line-tracking pump carries band
       capacitance into alpha.
     - medium
     - alpha from 0.12 to 0.3, at most 0.4, pump legs switched by band.
     - Model bench with the fitted alpha per band and window end, row ``loop_bandwidth``.
     - built. Fitted alpha 0.04 to 0.29 at tt, largest bandwidth 5.6% of the reference.
   * - DR10
     - A transistor run with the logic's bring-up never arms at ss.
     - medium
     - The loop run starts from a preset band and vctl near lock with the controls held.
     - ``loop`` bench and its wall and CPU time per corner.
     - built. Acquisition from preset does not fit CI and runs as make acquire.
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
     - ``switch`` bench runs on a fixed 0.60 ns phase until the comb bench exists.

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
     - fixed in the pump. Whole-deck runs by hand from preset settle within 50 ps 25 cycles
       after arming at tt and 33 at ss (make acquire, outside CI, pending in CI).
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
     - A switch case with the real line and combiner, reset while locked.
     - latches and gate built. The case is not built yet.
   * - SR4
     - One missing reference edge lengthens the line by alpha T/8, and the next three low
       phases are 461 to 545 ps before slip can request the fallback clock.
     - high
     - slip closes the line-side gate of the switch directly and requests the fallback clock.
       clk_line rests low for most of a period after slip rises, so the gate closes cleanly.
     - ``switch`` bench slip run (tt). Loop case with one edge removed.
     - built in the switch. Loop case not built yet.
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
       it, so the pdcp, combiner, comb2t, ring and bias decks still use the kit's SPICE for
       the cells inside the leaves (pending, ``kit_cells_in_decks``).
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
