Bring-up and supervision logic
==============================

The logic is not built yet. This page holds the rules it must follow, so that the circuits
built so far and the logic agree. The loop bench holds the logic's outputs at the levels the
locked logic would hold them.

Sequence
--------

After reset the output runs on the fallback clock. The watchdog qualifies the reference for 8
ring cycles, then the sequencer presets vctl to vdd at band 0, pulses ``slip_clr`` and arms the
detector. The delay can only grow from the band's minimum, so the loop cannot start on two
periods. vctl below the window for 8 ring cycles raises the band and repeats the preset and
arming. Lock is declared when vctl has sat inside the acceptance window for 16 ring cycles, two
monitor windows read 15 to 17 counts, false_2t is clear and slip has stayed low since the
last ``slip_clr``. The switch then moves to the line clock.

Rules
-----

.. list-table::
   :header-rows: 1

   * - rule
     - why
   * - ``slip`` is sticky in the pump. The logic pulses ``slip_clr`` once vctl has settled in a
       band and requires slip to stay low before declaring lock.
     - The first pump pulse after a preset normally times out and sets slip. A pulse form of
       slip would be missed by the ring-clocked flops.
   * - ``ref_lost`` aborts the band search in every state without setting cal_fail. The search
       restarts from band 0 once the reference has requalified.
     - A reference that drops out during the search would otherwise leave vctl near vdd at
       band 0 and read as a calibration failure that only a host could clear.
   * - A band is accepted with vctl inside an inner window. Lock is held while vctl stays inside
       the full window. The margin between the two covers the vctl drift over supply and
       temperature.
     - A band accepted one millivolt inside the window drops lock on the first small drift,
       although the loop is still in phase.
   * - band and preset reach the line and pump only while the switch reports ``on_fb``.
     - A reset or a band write while locked would otherwise shorten the line under the output
       and send runt pulses to the serializer. The line latches band and the pump gates preset
       with on_fb, so the logic needs no special care here.
   * - Once locked, any of ref_lost, false_2t, slip, a monitor count outside 15 to 17, or vctl
       outside the full window for 8 ring cycles drops lock, requests the fallback clock and
       restarts the search from band 0.
     - Each one marks a line that may be on the wrong period or no longer follows the
       reference.
