Crossings
=========

What was run
------------

``make crossings`` ran each block's shortest bench once, outside CI, at the four crossings of
the specification's ranges that CI's corners miss. CI runs tt (1.80 V, 27 C), ss (1.71 V,
125 C, high resistance and capacitance) and ff (1.89 V, -40 C, low resistance and
capacitance). The run below was made on commit 5b44d3b with the working tree's uncommitted
changes, among them the four bench mends listed at the end and the duty-cycle monitor with
its bench. The rx, rx_stop, switch and duty benches ran again at every crossing on the
circuits of commit 1db6190, after the receiver's repair and the monitor's final sizes.

``bench/crossings.toml`` includes ``signoff/kaomul.toml`` and adds four corners. Every bench,
cell and row is that of the models configuration, so the line bench simulates the drawn line
extracted with capacitance only, and the kit cells that the benches list come from their
extracted layout.

=========  =======  ======  ===========  ===========  ====================================
corner     process  vdd, V  temperature  res and cap  crossing
=========  =======  ======  ===========  ===========  ====================================
ss_cold    ss       1.71    -40 C        high         slow and cold
ff_hot     ff       1.71    125 C        low          fast and hot at low supply
ss_lowrc   ss       1.71    125 C        low          slow transistors, fast passives
ff_highrc  ff       1.89    -40 C        high         fast transistors, slow passives
=========  =======  ======  ===========  ===========  ====================================

The target runs ``signoff sim bench/crossings.toml BENCH --corner CORNER`` for each bench
and corner into ``build/crossings/BENCH_CORNER``, four runs at a time with one core each,
and writes every row line to ``build/crossings/rows.log``. ``--corner`` holds every row of a
bench at the crossing, including rows that CI holds at one corner only, such as
``line_period_spread`` (ss) and the ``_tt`` rows of the stopped receiver. The target fails
when a row is missed or not measured, or a run fails. The switch bench runs two decks side
by side, as it does in CI.

signoff labels every run a schematic run, because each bench holds at least one block
that is not drawn. The line bench's kaomul_vcdl is the extracted line, and its bias generator
and combiner are schematics. Every other block is a schematic.

Results
-------

Each cell is the figure and whether signoff counts the row met. The stopped receiver's rows
without ``_tt`` take the worst of 20 mismatch samples, and every other row is one run with
nominal devices. ``line_period_spread`` gives the 200 MHz and the 100 MHz lock point, and the
row takes the larger.

========  ============================  =======================  ====================  ===================  ===================  =====================
bench     row                           limit                    ss_cold               ff_hot               ss_lowrc             ff_highrc
========  ============================  =======================  ====================  ===================  ===================  =====================
rx        rx_every_cycle_0p4vpp_100mhz  max 0 edges              0 met                 0 met                0 met                0 met
rx        rx_every_cycle_0p4vpp_200mhz  max 0 edges              0 met                 0 met                0 met                0 met
rx        rx_every_cycle_0p8vpp_100mhz  max 0 edges              0 met                 0 met                0 met                0 met
rx        rx_every_cycle_0p8vpp_200mhz  max 0 edges              0 met                 0 met                0 met                0 met
rx        rx_every_cycle_1p8vpp_100mhz  max 0 edges              0 met                 0 met                0 met                0 met
rx        rx_every_cycle_1p8vpp_200mhz  max 0 edges              0 met                 0 met                0 met                0 met
rx        rx_skew                       max 20 ps                4.39 met              11.12 met            8.53 met             5.65 met
rx_stop   rx_stopped_high               max 0                    0 met                 0 met                0 met                0 met
rx_stop   rx_stopped_low                max 0                    0 met                 0 met                0 met                0 met
rx_stop   rx_stopped_mid                max 0                    0 met                 0 met                0 met                0 met
rx_stop   rx_stopped_high_tt            max 0                    0 met                 0 met                0 met                0 met
rx_stop   rx_stopped_low_tt             max 0                    0 met                 0 met                0 met                0 met
rx_stop   rx_stopped_mid_tt             max 0                    0 met                 0 met                0 met                0 met
line      range_low                     max 400 MHz              84.5 met              326.25 met           263.99 met           170.07 met
line      range_high                    min 800 MHz              826.29 met            1069.76 met          864.37 met           1270.4 met
line      band_overlap                  min 10 %                 84.88 met             63.18 met            58.47 met            79.49 met
line      line_period_spread            max 15 ps                27.73 / 84.74 missed  4.67 / 53.47 missed  6.66 / 18.26 missed  29.25 / 127.43 missed
pdcp      pump_slip_on_missing_edge     min 1                    1 met                 1 met                1 met                1 met
pdcp      pump_slip_clears              max 0                    0 met                 0 met                0 met                0 met
pdcp      pump_quiet_at_zero_skew       max 0                    0 met                 0 met                0 met                0 met
pdcp      preset_level                  min 0.95                 0.999998 met          0.999998 met         0.999998 met         0.999999 met
combiner  comb_high_phase_800           min 596 ps               610.401 met           605.071 met          623.576 met          611.406 met
combiner  comb_low_phase_800            min 596 ps               630.831 met           638.561 met          615.471 met          632.767 met
combiner  presc_divide_800              min 9900, max 10100 ps   10000 met             10000 met            10000 met            10000 met
combiner  presc_divide_400              min 19800, max 20200 ps  20000 met             20000 met            20000 met            20000 met
comb2t    two_period_flagged            min 1                    1 met                 1 met                1 met                1 met
comb2t    one_period_clear              max 0                    0 met                 0 met                0 met                0 met
comb2t    one_period_count              min 15, max 17 counts    16 met                16 met               16 met               16 met
switch    switchover_pulse              min 0.55 ns              0.5647 met            0.5843 met           0.5532 met           0.59 met
switch    slip_near_line_rise           min 0.55 ns              0.5665 met            0.5846 met           0.5532 met           0.5903 met
ring      ring_frequency_low            min 17 MHz               18.0166 met           31.2886 met          29.234 met           22.4374 met
ring      ring_frequency_high           max 35 MHz               18.0166 met           31.2886 met          29.234 met           22.4374 met
duty      duty_clear_at_50              max 0                    0 met                 0 met                0 met                0 met
duty      duty_clear_near_window        max 0                    0 met                 0 met                0 met                0 met
duty      duty_low_flagged              min 1                    1 met                 1 met                1 met                1 met
duty      duty_high_flagged             min 1                    1 met                 1 met                1 met                1 met
duty      duty_other_flag_clear         max 0                    0 met                 0 met                0 met                0 met
========  ============================  =======================  ====================  ===================  ===================  =====================

The line's systematic period spread is over its 15 ps at all four crossings. The receiver
at ss_cold first saw nothing of the 0.4 Vpp input, and was mended.

Receiver at 0.4 Vpp, ss_cold
   In the first run ref_p and ref_n stayed at their levels through all 14 input cycles, at 100
   and 200 MHz, so all 36 counted edges were missed and ``rx_skew`` had no figure. The
   waveforms were settled. At 0.4 Vpp and 200 MHz stage 1 sat at 0.69 V and swung 0.46 to
   0.92 V, and the Schmitt trigger behind it, simulated alone at the crossing with a slow
   ramp, switched at 0.99 V rising and 0.44 V falling. The first stage and the Schmitt
   stacks are now lvt units with a resized feedback pair (Design failures, Receiver blind at
   0.4 Vpp at ss and -40 C). The rx and rx_stop rows above are from the mended receiver, run
   again at every crossing (``signoff sim bench/crossings.toml rx`` and ``rx_stop``), and hold
   at tt, ss and ff as well.

Line period spread
   At every crossing the 200 MHz and 100 MHz lock points settled within the bench's 5 ps.
   The spread comes from the p and n halves of the line drifting apart. At 100 MHz the p to n
   offset at tap 8 against tap 0 is 768.6 against 95.1 ps at ss_cold and 100 MHz, 258.4 against
   -10.3 ps at ff_hot, 86.5 against -19.5 ps at ss_lowrc and 771.6 against 101.8 ps at
   ff_highrc, and the four periods fall from P0 to P3 at every crossing. This is the mechanism of the spread at
   tt and ff (Design failures, Systematic spread at tt and ff). At ss_cold
   the 200 MHz search ended after its four runs with the line 1.2% short of the period,
   which the scaling of the stage delays to the period takes out of the spread.

The duty and switch rows above are from runs again at every crossing after the duty monitor's
mismatch repair and with the monitor on the switch bench's output. All other rows are met. The line reaches 826.29 MHz in band 0 at ss_cold and 326.25 MHz
in band 7 at ff_hot, the two crossings of the band span case (design review, DR6). The
switch bench at ss_cold is the crossing of the handover case (design review, DR11), with
0.5647 ns as its shortest output phase. The switch bench feeds the 0.59 ns line phase of the comb bench at
ss, not one measured at the crossing, so its 0.5532 ns at ss_lowrc is the figure CI gives at
ss. The ring's 18.0 MHz at ss_cold is the closest to its limit of 17 MHz.

CPU time
--------

CPU seconds of each run, user and system, from ``/usr/bin/time`` around ``signoff sim``,
four runs side by side on a machine with other work.

========  =======  ======  ========  =========  ===========================================
bench     ss_cold  ff_hot  ss_lowrc  ff_highrc  schematic blocks, as signoff labels the run
========  =======  ======  ========  =========  ===========================================
rx        5        5       5         5          kaomul_rx
rx_stop   99       100     98        101        kaomul_rx
line      565      276     255       545        kaomul_bias, kaomul_comb
pdcp      49       40      38        53         kaomul_pdcp, kaomul_bias
combiner  24       22      23        28         kaomul_comb, kaomul_presc
comb2t    28       27      25        58         kaomul_comb, kaomul_presc
switch    152      138     134       175        kaomul_clksw, kaomul_obuf
ring      11       12      12        14         kaomul_ring
duty      188      201     191       207        kaomul_obuf, kaomul_duty
========  =======  ======  ========  =========  ===========================================

The 36 runs took 3907 CPU s (65.1 CPU minutes) and 16 minutes of wall time. The runs again
after the mends took 19 CPU s for rx and 428 CPU s for rx_stop over the four crossings, 185 to 250 s for
switch and 229 to 299 s for duty. The longest is
the line bench at ss_cold, 565 s, which needs three range transients (see below).

Bench mends
-----------

Four benches could not measure at the crossings, and each was mended in the bench. The rx
bench at tt, ss and ff, the rx_stop bench at ss and the switch bench at ss were run again
after the mends and meet their rows, with the same figures to 0.1 ps.

``bench/rx.spice``
   With an output that never toggles, each measure after the edge count failed, and signoff
   voids a run whose failed measures other lines use, so no row had a figure. Each measure
   is now taken only when the edge count finds its edge after its start, and a dead output
   gives 36 missed edges.

``bench/rx_stop.spice``
   At ss_cold the receiver takes 2.54 ns from a falling input to ref_p, longer than the half
   period of 2.5 ns, so its answer to the input edge before the last one came after the last
   one and was counted as two extra edges in every sample stopped high. An output already at
   its final level at the last input crossing now has one answer in flight, which is not
   counted. The deck's tests gained an answer in flight and a missing answer.

``bench/line.py``
   The line at ss_cold and vctl at vdd/3 is more than twice as slow as the windows expect,
   and the second attempt's windows were 0.5 ns short in band 7. A third attempt with
   windows 1.5 times longer again was added.

``bench/switch.py``
   At ss_cold the handover from the fallback to the line took one more line period for one
   slip request (5.2 ns from the line's start), which left 1.65 ns of line clock before the
   next request, under the three whole phases the check needs. ON_LINE was raised from 7 to
   8.25 ns. At ss the bench gives 0.5516 ns for both rows against 0.5515 ns before.
