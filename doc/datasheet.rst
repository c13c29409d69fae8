kaomul datasheet
================

kaomul is a delay-locked 4x clock multiplier on SKY130 for the transmit side of a 0.8 to
1.6 Gb/s serial link. A 100 to 200 MHz crystal reference enters an AC-coupled receiver and an
eight-stage current-starved delay line, which a phase detector and charge pump lock to one
reference period. An edge combiner joins four pulses between the line's even and odd taps
into a 400 to 800 MHz half-rate serializer clock whose duty cycle does not follow the
reference's. A glitch-free switch hands that clock, or a 25 MHz fallback clock from an
always-on ring, to the output buffer. Bring-up, band search, lock detection, the reference
watchdog, a frequency monitor and a duty-cycle monitor come with the IP, with a register port
for a host on any clock.

Every figure below names its run and says whether it comes from the model, from schematics,
or from the line extracted from its layout with every other block from its schematic. Only
the delay line is drawn. Random jitter is an estimate from device noise and simulated
sensitivities, not a measurement.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - dir
     - function
   * - ``ref_in``
     - in
     - crystal reference, 100 to 200 MHz, 0.4 to 1.8 Vpp, AC-coupled on chip
   * - ``clk_out``
     - out
     - serializer clock, 4 f_ref when locked, the 25 MHz fallback clock otherwise, 100 fF load
   * - ``rst_n``
     - in
     - reset, asynchronous assert, released on each clock domain's own clock
   * - ``reg_req``, ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
     - in
     - host register port, four-phase handshake, any host clock
   * - ``reg_ack``, ``reg_rdata[7:0]``
     - out
     - acknowledge and read data
   * - ``locked``, ``cal_fail``, ``ref_lost``
     - out
     - lock held, calibration failure, reference lost, as in STATUS
   * - ``vctl``
     - out
     - control voltage, for test only, loads the loop capacitor
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V

The analog top (``spice/kaomul_top.spice``) and the logic (``rtl/kaomul_logic.sv``) meet at
the band, preset, arm, flag clears, switch request, window and acceptance comparators, the
combiner's false_2t, the pump's slip, the switch's on_fb and the duty monitor's duty_lo and
duty_hi, as the logic's description lists them (Bring-up and supervision logic, Ports).

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - clk_out
     - entered by
     - left by
   * - reset and qualification
     - fallback, 25 MHz
     - reset, a lost reference
     - 8 ring cycles of steady reference
   * - band search
     - fallback
     - qualified reference, CTRL.enable
     - acceptance, or calibration failure
   * - locked
     - line, 4 f_ref
     - two monitor counts of 15 to 17, vctl inside the window, no slip or false_2t
     - any loss of lock, which restarts the search from band 0
   * - calibration failure
     - fallback
     - no band brings vctl into the window
     - reset or CTRL.restart
   * - forced fallback
     - fallback
     - CTRL.force_fallback
     - clearing it
   * - band override
     - as above
     - CTRL.band_override_en
     - clearing it, the search then starts from band 0

A lost reference stops the line. The switch then releases the line clock once it has been
static for half a fallback period and enters the fallback clock on that clock's own edges,
so clk_out carries no pulse shorter than 0.55 ns.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
   * - 0
     - CTRL
     - 0 enable (reset 1), 1 force_fallback, 2 band_override_en, 5 to 3 band_override,
       6 restart (self-clearing)
   * - 1
     - STATUS
     - 0 locked, 1 ref_lost, 2 cal_fail, 3 false_lock, 4 on_fallback, 7 to 5 band
   * - 2
     - MONITOR
     - prescaled count in the last window of 32 reference cycles, 16 at lock
   * - 3
     - EVENTS
     - 0 lock lost, 1 ref lost, 2 false lock, 3 slip, 4 duty low, 5 duty high, sticky, write
       1 to clear
   * - 4
     - DUTY
     - 0 duty_lo, 1 duty_hi, 2 valid

The duty flags are valid once lock has been held on the line clock for 16 ring cycles, and a
duty event needs a valid flag held for 8 ring cycles, longer than a reference pause holds one.

Duty-cycle monitor
------------------

``kaomul_duty`` loads clk_out with a sensing inverter of about 1.8 fF, sized for equal rise
and fall delays on the output's slow edges at ss. A two-pole filter of poly resistors and MIM
(200 kohm with 53 fF, 221 kohm with 9 fF and the comparators' gates) averages its output to
vdd times one less the duty. Two comparators with about 18 mV of hysteresis hold that average
against a poly divider of vdd, so the thresholds follow the supply. duty_lo sets below 45%
duty and duty_hi above 55%. The flags settle within about 200 ns of a change and carry 1 to
8 mV of ripple, so they read true on the line clock only. On the 25 MHz fallback clock the
filter passes much of each cycle and the flags toggle, which is why DUTY carries a valid bit
and the logic counts duty events only in lock. The monitor draws 22 to 33 uW at 800 MHz.

.. list-table::
   :header-rows: 1

   * - clk_out duty at 800 MHz, sensed duty
     - tt
     - ss
     - ff
   * - 50%
     - 49.89, 51.03%
     - 50.21, 50.17%
     - 49.90, 51.61%
   * - 47%, both flags clear
     - 46.78, 47.91%
     - 47.04, 46.87%
     - 46.78, 48.51%
   * - 53%, both flags clear
     - 52.80, 53.99%
     - 53.17, 53.17%
     - 52.91, 54.67%
   * - 43%, duty_lo set
     - 42.77, 43.85%
     - 42.95, 42.80%
     - 42.73, 44.44%
   * - 57%, duty_hi set
     - 57.02, 58.23%
     - 57.22, 57.18%
     - 57.05, 58.82%

Every flag is right in every case, and at 50% and 400 MHz too. The duty at clk_out comes from
the bench's source through kit inverters and kaomul_obuf, and the sensed duty is the one that
the filter's average implies (run U, the duty bench through ``signoff sim`` at each corner,
schematic). With 12 fixed mismatch seeds at ss and 800 MHz outside CI, the sensed duty reads
0.06% low with 0.61% sigma, duty_lo sets at 44.3% (42.1 to 46.6% at 3 sigma) and duty_hi at
55.8% (53.8 to 57.9%). ff reads about 1.7% high with nominal devices, so its duty_hi margin at
53% is about 0.9%, and no mismatch seeds were run there.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply
     - 1.71 to 1.89 V
   * - junction temperature
     - -40 to 125 C
   * - reference
     - 100 to 200 MHz, 0.4 to 1.8 Vpp through 50 ohm and a 1 pF pad
   * - output
     - 400 to 800 MHz, 100 fF load
   * - process corners signed off
     - tt at 1.80 V and 27 C, ss at 1.71 V and 125 C with high resistance and capacitance,
       ff at 1.89 V and -40 C with low resistance and capacitance
   * - crossings run outside CI
     - ss cold, ff hot at 1.71 V, ss with low and ff with high passives (Crossings)

Electrical characteristics
--------------------------

The table holds every row of the specification and of the project at each corner CI runs,
the worst value where a bench gives several, from run |ci_run|, the fresh-clone ``.ci/run``
of this revision. "extracted line" is the drawn line from its layout with every other block
from its schematic, "schematic" is blocks that no layout touches, "model" is the loop model
fitted at the corner from its bench's block runs. signoff itself labels every one of these
rows "on the schematic", since only the line is drawn.

.. include:: datasheet_results.rst

Unmet rows
----------

.. list-table::
   :header-rows: 1

   * - row
     - best figure
     - limit
     - attempts
   * - period_deviation, ss, 3 sigma of 20 samples
     - 366.8 ps (run I)
     - 100 ps
     - line repaired for equal taps (kept), four times wider pump replica (not kept),
       analysis of the pump's offset (Design failures, Static error under mismatch)
   * - acquire_from_preset at ss
     - 50 cycles against 47 (run I)
     - within 50 ps before the logic's clear
     - more line current, a pump leg for band 0, the same leg with wider switches, a faster
       line at ss (Design failures, Slow acquisition at the top of band 0)
   * - range_high of the drawn line
     - 836.0 MHz at ss, met on the extracted line (run I)
     - 800 MHz
     - open until the bias generator and the combiner are drawn
   * - static_phase_error_100mhz at ff
     - no figure in run I, the bench read the error's slope across the reference step.
       6.17 ps with the run lengthened (run W)
     - 50 ps
     - the run lengthened to 640 ns (Design failures, 100 MHz static error read across the
       step)
   * - shortest clk_out phase with mismatch at 800 MHz
     - 0.496 ns (run H)
     - 0.55 ns
     - from the same static error as the period deviation

The 100 MHz loop at ss, run outside CI by ``make sweep`` from near lock in band 3, does
not lock (run W, Design failures, 100 MHz loop at ss misses lock in the sweep). CI holds the
100 MHz loop at ff, where the loop gain is highest, and there it locks.

Two departures hold no row. The line's systematic spread of the four locked periods is 18.5
and 78.8 ps at tt and 38.9 and 113.5 ps at ff, at 200 and 100 MHz, against 8.41 and 3.60 ps
at ss where its row holds (run H), since the starved p edge gains on the n edge as the line
cools (Design failures, Systematic spread at tt and ff). The receiver's first stage is
biased at its own trip point, not from a replica as the specification names, since the
replica's mismatch gave an edge after a stopped reference in up to 10 of 20 samples (Design
failures, One edge after a stop on mismatched parts).

Plots
-----

.. figure:: tuning_curves.png

   Output frequency against vctl for each band at tt, ss and ff, the line extracted from its
   layout, from the tuning bench of ``bench/datasheet.toml`` (run T), drawn by
   ``tools/tuning_png.py``. Band 4 runs faster than band 3 at every corner.

.. figure:: lock_transient.png

   The closed loop on transistors at 200 MHz from preset at every corner, vctl and the phase
   error each reference cycle, from the loop bench of run |ci_run|, drawn by
   ``tools/lock_png.py``.

.. figure:: jitter_sources.png

   Phase noise at 800 MHz by source at ff, the worst corner, an estimate from device noise
   and simulated sensitivities (jitter bench, run H), drawn by ``tools/jitter_png.py``.

.. figure:: kaomul_vcdl_layout.png

   The delay line as drawn by ``layout/kaomul_vcdl.tcl``, drawn by ``tools/layout_png.py``.

.. |ci_run| replace:: I
