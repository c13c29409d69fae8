Bring-up and supervision logic
==============================

``kaomul_logic`` is synthesisable SystemVerilog in ``rtl/``, clocked by the ring oscillator
(17 to 35 MHz over corners). It qualifies the reference, presets and arms the loop, searches
the delay band, declares lock, moves the output to the line clock and watches the loop for as
long as it runs. A frequency monitor counts prescaled edges against the reference and a
register block gives a host control and status over a four-phase handshake. All counts below
are ring cycles unless named otherwise, and each is a parameter of the top.

Modules
-------

.. list-table::
   :header-rows: 1

   * - module
     - function
   * - ``kaomul_logic``
     - top, input synchronisers, count strobe
   * - ``kaomul_sequencer``
     - preset, band search, lock and loss of lock
   * - ``kaomul_watchdog``
     - reference watchdog, Gray counter in the reference domain
   * - ``kaomul_monitor``
     - frequency monitor, also run alone in the loop bench through d_cosim
   * - ``kaomul_regs``
     - register block and host handshake
   * - ``kaomul_sync``
     - two-flop synchroniser
   * - ``kaomul_rst_sync``
     - reset synchroniser, asynchronous assert and synchronous release

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - meaning
   * - ``clk_ring``
     - in
     - logic clock from the ring oscillator
   * - ``rst_n``
     - in
     - reset, asynchronous assert, released on each domain's own clock
   * - ``ref_clk``
     - in
     - receiver output
   * - ``presc_clk``
     - in
     - prescaler output, f_out/8
   * - ``win_hi``, ``win_lo``
     - in
     - vctl above 2/3 vdd, vctl below 1/3 vdd (full window)
   * - ``acc_hi``, ``acc_lo``
     - in
     - vctl above 0.58 vdd, vctl below 0.38 vdd (acceptance window)
   * - ``false_2t``
     - in
     - sticky 2T coincidence flag of the combiner
   * - ``slip``
     - in
     - sticky pump time-out flag
   * - ``on_fb``
     - in
     - switch reports the fallback clock at the output
   * - ``duty_lo``, ``duty_hi``
     - in
     - duty-cycle monitor, clk_out's duty below or above its window
   * - ``band[2:0]``
     - out
     - line band, latched by the line while on_fb is high
   * - ``preset``
     - out
     - pulls vctl to vdd, taken by the pump while on_fb is high
   * - ``arm``
     - out
     - detector arming, low resets the detector
   * - ``slip_clr``, ``false_clr``
     - out
     - hold slip and false_2t clear while high
   * - ``sel_fb``
     - out
     - high requests the fallback clock
   * - ``ref_lost``
     - out
     - watchdog flag, drives the switch's lost input
   * - ``locked``, ``cal_fail``
     - out
     - lock declared, calibration failure
   * - ``reg_req``, ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
     - in
     - host request with its write enable, address and data
   * - ``reg_ack``, ``reg_rdata[7:0]``
     - out
     - acknowledge and read data

Every output comes from a ring-domain flop with an asynchronous reset. After reset
``sel_fb`` and ``ref_lost`` are high and every other output is low.

Normal operation
----------------

The sequencer's states are these.

.. list-table::
   :header-rows: 1

   * - state
     - outputs
     - leaves
   * - ``S_WAIT``
     - sel_fb high, arm low
     - to ``S_PRESET`` once the reference is qualified, on_fb is high and CTRL.enable is set
   * - ``S_PRESET``
     - preset, slip_clr and false_clr high for 4 cycles at the current band
     - to ``S_SEARCH``
   * - ``S_SEARCH``
     - arm high
     - to ``S_CLEAR`` on acceptance, back to ``S_PRESET`` one band up, or to ``S_FAIL``
   * - ``S_CLEAR``
     - arm high, slip_clr and false_clr high for 2 cycles, then 3 cycles for the flags to
       cross the synchronisers
     - to ``S_VERIFY``
   * - ``S_VERIFY``
     - arm high, sel_fb high
     - to ``S_LOCKED`` when the lock conditions hold
   * - ``S_LOCKED``
     - arm high, locked high, sel_fb low
     - to ``S_WAIT`` on any loss of lock
   * - ``S_FAIL``
     - cal_fail high, sel_fb high, arm low
     - only by reset or CTRL.restart

After reset the output runs on the fallback clock. The watchdog qualifies the reference, and
the sequencer waits for on_fb, sets band 0 and holds preset for 4 cycles with both flag
clears. It then arms the detector. Since the line starts at its minimum delay, the delay only
grows until it equals one period, so the loop cannot start on two periods.

In the search, vctl below acc_lo for 8 cycles raises the band and repeats the preset and
arming. vctl inside the acceptance window for 16 cycles accepts the band. A search that
neither accepts nor raises within 64 cycles of arming accepts the band with vctl inside the
full window, raises it with vctl below win_lo and is cal_fail with vctl above win_hi, at any
band. A higher band only lengthens the line, so the band never rises from above the
acceptance window. After acceptance slip_clr and false_clr pulse for 2 cycles, since the
first pump pulse after each preset normally times out and sets slip.

Lock is declared when two consecutive monitor counts read 15 to 17 with vctl inside the full
window, false_2t is clear and slip has stayed low since the clear. sel_fb then falls and the
switch moves the output to the line clock. At lock the prescaler runs at f_ref/2, so a window
of 32 reference cycles reads 16.

Once locked, any of ref_lost, false_2t, slip, a count outside 15 to 17, no count for 32
cycles, or vctl outside the full window for 8 cycles drops lock. sel_fb rises, EVENTS records
the cause and the search restarts from band 0 through ``S_WAIT``.

Special cases
-------------

.. list-table::
   :header-rows: 1

   * - case
     - behaviour
   * - band 7, vctl below acc_lo for 8 cycles
     - below win_lo is cal_fail, between win_lo and acc_lo accepts band 7
   * - any band, 64 cycles after arming without acceptance or a raise
     - inside the full window accepts the band, above win_hi is cal_fail
   * - 64 cycles after arming, vctl below win_lo
     - one band up, and at band 7 cal_fail
   * - ``S_VERIFY`` at band 7 with vctl below win_lo for 8 cycles, or at band 0 with vctl
       above win_hi for 8 cycles
     - cal_fail, as the end band cannot reach the window
   * - band 0, false_2t while searching
     - cal_fail, as the line's shortest delay at band 0 is longer than the period and the
       detector drives it towards two periods
   * - ``S_VERIFY`` with slip, vctl outside the full window for 8 cycles, no count for 32
       cycles, or no lock 128 cycles after the clear, with vctl below acc_lo
     - the band was accepted while vctl passed through the acceptance window, so the search
       goes on one band up with a new preset, and at band 7 this is cal_fail
   * - ``S_VERIFY`` with false_2t, or with the failures above and vctl at or above acc_lo
     - search restarts from band 0
   * - reference lost in any state but ``S_FAIL``
     - arm falls on the same edge as ref_lost, lock drops, the search restarts from band 0
       once the reference requalifies, cal_fail stays low
   * - CTRL.band_override_en
     - the search starts at band_override and never leaves it, so the band is both the first
       and the last band of the cases above
   * - CTRL.enable cleared
     - sequencer held in ``S_WAIT``, lock drops without a lock-lost event
   * - CTRL.force_fallback
     - sel_fb held high, the sequencer runs and may declare lock
   * - CTRL.restart
     - leaves any state for ``S_WAIT`` and clears cal_fail
   * - reset or a band change while locked
     - band and preset reach the line and pump only while on_fb is high, so the logic needs
       no care here

Duty-cycle flags
----------------

``kaomul_duty`` averages clk_out through a sensing inverter and a low-pass and compares the
average with two fractions of vdd. Its flags reach the logic through the input synchronisers.
DUTY reads them at any time, with a valid bit that is set once the output has run on the line
clock with lock held for 16 cycles, since the low-pass still carries the fallback clock's
average at the handover and passes much of each 25 MHz cycle. A sticky duty event needs a
valid bit and a flag held for 8 cycles, since a missing reference edge or a 50 ns pause
stops clk_out and raises a flag for up to about 100 ns, and a lost reference raises one some
cycles before ref_lost drops lock. A duty flag does not drop lock, because a distorted duty at
the output does not mean that the line has left the reference's period.

Watchdog and monitor
--------------------

The watchdog divides ref_clk by 4 into a 3-bit Gray counter in the reference domain. Two ring
flops sample it. No change for 4 cycles raises ref_lost, which falls again after 8 cycles of
steady changes. ref_lost is high from reset until the reference first qualifies. The sanity
bench (Icarus, ``tb/sanity``) measures ref_lost 6.0 to 6.3 ring cycles after the last
reference edge at 100 and 200 MHz with the ring at 17 and 35 MHz, under 0.4 us at the slowest
ring.

The monitor flips a reference-domain toggle every 32 reference cycles. The prescaler domain
counts its own edges between two changes of that toggle and hands the count to the ring
domain with a toggle handshake. A window that ends while the previous count is still
unacknowledged is dropped, so at the slowest ring and 200 MHz a count arrives every second
window. The first window opens 8 reference cycles after reset release, once the prescaler
domain has left reset, and its count arrives about 330 ns after release at 200 MHz with the
ring at 25 MHz. The module releases its three domains through its own reset synchronisers,
so it also runs alone.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1

   * - signal
     - from, to
     - scheme
   * - ``rst_n``
     - asynchronous, ring, reference and prescaler
     - reset synchroniser in each domain
   * - ``win_hi``, ``win_lo``, ``acc_hi``, ``acc_lo``, ``false_2t``, ``slip``, ``on_fb``,
       ``duty_lo``, ``duty_hi``
     - analog blocks, ring
     - two-flop synchroniser per bit, each an independent level and every decision over 8 or
       more cycles
   * - watchdog count
     - reference, ring
     - Gray code through two flops
   * - monitor window toggle
     - reference, prescaler
     - two-flop synchroniser and edge detect
   * - monitor count
     - prescaler, ring
     - toggle handshake, count held until the acknowledge toggle returns through two flops
   * - ``reg_req``
     - host, ring
     - four-phase handshake, req through two flops
   * - ``reg_we``, ``reg_addr``, ``reg_wdata``
     - host, ring
     - quasi-static while req is high
   * - ``reg_ack``, ``reg_rdata``
     - ring, host
     - four-phase handshake, the host synchronises ack and rdata is held while ack is high
   * - ``band``
     - ring, line
     - quasi-static, latched at the line while on_fb is high
   * - ``preset``, ``arm``, ``slip_clr``, ``false_clr``, ``sel_fb``, ``ref_lost``
     - ring, analog blocks
     - registered levels free of glitches

Registers
---------

The host raises reg_req with reg_we, reg_addr and reg_wdata stable. The logic synchronises
req, acts, and raises reg_ack with reg_rdata stable. The host drops req and the logic drops
ack. A write returns the register's value before the write.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
   * - 0
     - CTRL
     - bit 0 enable (reset 1), bit 1 force_fallback, bit 2 band_override_en, bits 5 to 3
       band_override, bit 6 restart (write 1, self-clearing, reads 0)
   * - 1
     - STATUS
     - bit 0 locked, bit 1 ref_lost, bit 2 cal_fail, bit 3 false_lock (false_2t now),
       bit 4 on_fallback, bits 7 to 5 band
   * - 2
     - MONITOR
     - last window count
   * - 3
     - EVENTS
     - bit 0 lock lost, bit 1 ref lost, bit 2 false lock, bit 3 slip, bit 4 duty low, bit 5
       duty high. Sticky, write 1 to clear, a new event wins over a clear in the same cycle
   * - 4
     - DUTY
     - bit 0 duty_lo, bit 1 duty_hi, as synchronised now, bit 2 valid

STATUS has no free bit, so the duty flags read at address 4. Addresses 5 to 7 read 0 and
ignore writes. The false-lock and slip events are recorded in
``S_VERIFY`` and ``S_LOCKED``, where both flags should stay low.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``QUAL_CYC``
     - 8
     - steady reference changes to qualify
   * - ``LOST_CYC``
     - 4
     - cycles without a change for ref_lost
   * - ``PRESET_CYC``
     - 4
     - preset with flag clears
   * - ``LOW_CYC``
     - 8
     - vctl below acc_lo, raise the band
   * - ``ACC_CYC``
     - 16
     - vctl inside the acceptance window, accept
   * - ``SEARCH_CYC``
     - 64
     - search time-out after arming
   * - ``CLR_CYC``
     - 2
     - flag clears after acceptance
   * - ``OUT_CYC``
     - 8
     - vctl outside the full window, drop
   * - ``AGE_CYC``
     - 32
     - no monitor count, drop
   * - ``VERIFY_CYC``
     - 128
     - acceptance to lock, time-out
   * - ``GOOD_CNT``
     - 2
     - consecutive good counts for lock
   * - ``COUNT_MIN``, ``COUNT_MAX``
     - 15, 17
     - good count range
   * - ``WINDOW``
     - 32
     - monitor window in reference cycles
   * - ``DUTY_CYC``
     - 16
     - lock held on the line clock before the duty flags are valid
   * - ``DUTY_HOLD``
     - 8
     - duty flag held for a duty event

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
   * - The sequencer presets only once the switch reports ``on_fb``.
     - A preset the pump gates off would arm the detector with vctl far from vdd, and the
       loop could start on two periods.
   * - The reference spans that adjacent bands accept overlap by at least 10% of the
       narrower span at every corner, and the search's time-out never raises the band while
       vctl is above acc_hi.
     - Every reference in the range then has a band that accepts it inside the window. A
       raise from above the window lengthens the line further from the period
       (design review, LR11).

Timing constraints
------------------

``flow/kaomul_logic.sdc`` times each clock above its fastest. The three domains are
asynchronous clock groups, since every crossing between them is one of the synchronised
schemes above. The asynchronous inputs and the register port are timed from a virtual clock
with a 5 ns bound and no hold check, and every output has an output delay of 5 ns on the ring
clock.
Cells and nets carry a 5% derate, early and late.

.. list-table::
   :header-rows: 1

   * - clock
     - fastest
     - period timed
   * - ``clk_ring``
     - 35 MHz, the ring at its fastest corner
     - 25.0 ns (40 MHz)
   * - ``ref_clk``
     - 200 MHz, the top of the reference range
     - 4.5 ns (222 MHz)
   * - ``presc_clk``
     - 179 MHz, an eighth of the line's fastest clock at ff
     - 4.5 ns (222 MHz)

The flow (``flow/run.sh``, ``make flow``) takes the logic through the kit's stock ORFS flow on
sky130hd with one thread and writes everything under ``build/flow``. It repairs and times at
ss_100C_1v60 and ff_n40C_1v95, which lie beyond the project's ss and ff corners in supply.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - command
   * - reset test, every output bit known in reset with static inputs, in reset with clocks
       running and after release
     - ``python3 tb/reset_test.py``, unit tests in ``tests/test_reset_test.py``
   * - directed sanity bench
     - ``tb/sanity/tb_sanity.sv``, ``make sanity``
   * - cases closed around the loop model, fitted afresh at tt from the netlists, and the
       reset test
     - ``signoff sim signoff/kaomul.toml logic --corner tt``
   * - cold start in the tightest overlap of adjacent acceptance windows, every corner
     - ``signoff sim signoff/kaomul.toml model --corner ss`` (and tt, ff)
   * - lint
     - ``verilator --lint-only -Wall rtl/*.sv --top-module kaomul_logic``
   * - synthesis
     - ``yosys -p "read_slang rtl/*.sv --top kaomul_logic; synth -top kaomul_logic"``
   * - stock ORFS flow, setup and hold slack at the slow and fast corners, route violations
     - ``signoff sim signoff/kaomul.toml flow``
   * - reset test on the routed netlist with the kit's cell models, no timing, outside CI
     - ``make flow-gl`` after ``make flow``
