import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop
import measure

T = 5e-9
NS = 1e-9
PS = 1e-12
VDD = 1.8


def edges(first, count, period=T):
    return first + period * numpy.arange(count)


# phase error pairing

def test_short_line_reads_negative():
    tap0 = edges(1e-9, 40)
    tap8 = tap0[:30] + T - 120e-12
    errors, at = loop.loop_errors(tap0, tap8, T)
    assert numpy.allclose(errors, -120e-12)
    assert numpy.allclose(at, tap0[1:31])


def test_long_line_reads_positive():
    tap0 = edges(1e-9, 40)
    tap8 = tap0[:30] + T + 80e-12
    errors, _ = loop.loop_errors(tap0, tap8, T)
    assert numpy.allclose(errors, 80e-12)


def test_power_up_edge_is_dropped():
    tap0 = edges(1e-9, 40)
    tap8 = numpy.concatenate(([0.3e-9], tap0[:30] + T - 50e-12))
    errors, at = loop.loop_errors(tap0, tap8, T)
    assert errors.size == 30
    assert numpy.allclose(errors, -50e-12)
    assert at[0] == pytest.approx(tap0[1])


def test_late_start_pairs_by_nearest_edge():
    tap0 = edges(1e-9, 40)
    tap8 = tap0[3:30] + T + 30e-12
    errors, at = loop.loop_errors(tap0, tap8, T)
    assert numpy.allclose(errors, 30e-12)
    assert at[0] == pytest.approx(tap0[4])


def test_edge_lost_while_settling_ends_the_record():
    # the line starts at 4.4 ns against a 10 ns period, loses one edge, then locks 15 ps short
    period = 10e-9
    tap0 = edges(12.2e-9, 40, period)
    early = tap0[1:3] + 4.4e-9
    locked = tap0[3:36] + period - 15e-12
    errors, at = loop.loop_errors(tap0, numpy.concatenate((early, locked)), period)
    assert errors.size == 33
    assert numpy.allclose(errors, -15e-12)
    assert at[0] == pytest.approx(tap0[4])


def test_large_error_after_a_band_write_keeps_its_pairs():
    # locked 30 ps long, then a band write makes the line 3.65 ns slower and the error eases
    tap0 = edges(1e-9, 40)
    before = tap0[:30] + T + 30e-12
    after = tap0[30:35] + T + numpy.array([3.65, 3.55, 3.3, 3.0, 2.8]) * 1e-9
    errors, at = loop.loop_errors(tap0, numpy.concatenate((before, after)), T)
    assert errors.size == 35
    assert numpy.allclose(errors[:30], 30e-12)
    assert errors[-1] == pytest.approx(2.8e-9)
    assert at[0] == pytest.approx(tap0[1])


@pytest.mark.parametrize("sign", [-1, 1])
def test_error_running_towards_a_period_keeps_its_pairs(sign):
    tap0 = edges(1e-9, 40)
    moving = sign * numpy.linspace(0, 0.95 * T, 30)
    errors, at = loop.loop_errors(tap0, tap0[:30] + T + moving, T)
    assert numpy.allclose(errors, moving)
    assert at[0] == pytest.approx(tap0[1])


@pytest.mark.parametrize("tap0, tap8", [
    (numpy.array([]), edges(6e-9, 5)),
    (edges(1e-9, 5), numpy.array([])),
    (edges(1e-9, 1), edges(6e-9, 5)),
])
def test_stopped_line_fails(tap0, tap8):
    with pytest.raises(ValueError):
        loop.loop_errors(tap0, tap8, T)


def test_settled_from_known_index():
    errors = numpy.array([-900, -400, -120, -60, 30, -20, 10, 5]) * 1e-12
    assert loop.settled_from(errors, 50e-12) == 4


def test_settled_from_late_excursion_counts():
    errors = numpy.array([-10, 20, -80, 10, 5]) * 1e-12
    assert loop.settled_from(errors, 50e-12) == 3
    assert loop.settled_from(errors[::-1], 50e-12) == 3


def test_settled_from_sign_does_not_matter():
    assert loop.settled_from(numpy.array([90, 10, 0]) * 1e-12, 50e-12) == 1
    assert loop.settled_from(numpy.array([-90, 10, 0]) * 1e-12, 50e-12) == 1


@pytest.mark.parametrize("errors", [
    numpy.array([]),
    numpy.array([10e-12, numpy.nan]),
    numpy.array([10e-12, 20e-12, 70e-12]),
])
def test_settled_from_never_settled_fails(errors):
    with pytest.raises(ValueError):
        loop.settled_from(errors, 50e-12)


# start table and the logic's outputs

PRESET_START = loop.Start(1, loop.PRESET, 40, 190, 210, 230)
NEAR_START = loop.Start(2, 0.75, 10, 120, 140, 230)


def test_start_table_fits():
    for band in range(8):
        loop.check_start(loop.Start(band, 0.79, *loop.NEAR_TIMES_NS), 100)
        loop.check_start(loop.preset_start(band), 200)


class LinearLine:
    """A line whose delay falls by 1 ns a volt from 10.6 ns at 0.5 V, in every band."""
    vctl = [0.5, 0.7, 0.9, 1.1]
    delay_ns = [[10.6, 10.4, 10.2, 10.0]] * 8


def test_near_start_puts_the_line_long_by_its_error():
    start = loop.near_start(LinearLine, 3, 100)
    assert start.band == 3
    # 10.2 ns wanted, at 0.9 V on a delay falling with vctl
    assert abs(start.vctl - 0.9) < 1e-3
    loop.check_start(start, 100)


def test_near_start_refuses_a_band_short_of_the_period():
    class Short(LinearLine):
        delay_ns = [[5.0, 4.9, 4.8, 4.7]] * 8

    with pytest.raises(ValueError):
        loop.near_start(Short, 0, 100)


def test_preset_start_leaves_preset_in_its_band():
    start = loop.preset_start(3)
    assert start.band == 3 and start.vctl == loop.PRESET
    assert start.arm_ns < start.clear_ns < start.sel_ns < start.step_ns < loop.STOP_NS[200]


@pytest.mark.parametrize("start, f_mhz", [
    (loop.Start(8, loop.PRESET, 40, 190, 210, 230), 200),
    (loop.Start(1, 5.0, 40, 190, 210, 230), 200),
    (loop.Start(1, loop.PRESET, 190, 40, 210, 230), 200),
    (loop.Start(1, loop.PRESET, 40, 200, 210, 230), 200),
    (loop.Start(1, loop.PRESET, 40, 190, 240, 230), 200),
    # on the fallback clock in the power window, step too late, 100 MHz step too late
    (loop.Start(1, loop.PRESET, 40, 190, loop.STOP_NS[200] - 185, loop.STOP_NS[200] - 180), 200),
    (loop.Start(1, loop.PRESET, 40, 190, 210, loop.STOP_NS[200] - 100), 200),
    (loop.Start(4, 0.8, 10, 80, 100, loop.STOP_NS[100] - 200), 100),
    # on the fallback clock in the lock window, though past the power window's start
    (loop.Start(4, 0.8, 10, 80, loop.STOP_NS[100] - 295, loop.STOP_NS[100] - 290), 100),
])
def test_start_out_of_sequence_fails(start, f_mhz):
    with pytest.raises(ValueError):
        loop.check_start(start, f_mhz)


def pwl_of(text, name):
    line = next(row for row in text.splitlines() if row.startswith(f"v{name} "))
    if "pwl(" not in line:
        return None, float(line.split()[-1])
    body = line.split("pwl(")[1].rstrip(")").split()
    times = [float(x.rstrip("n")) for x in body[0::2]]
    return times, [float(x) for x in body[1::2]]


def level_at(text, name, t_ns):
    times, values = pwl_of(text, name)
    if times is None:
        return values
    return float(numpy.interp(t_ns, times, values))


def test_controls_preset_start_sequence():
    text = loop.controls(PRESET_START, VDD)
    checks = [
        # time, preset, arm, slip_clr, false_clr, sel_fb
        (1, VDD, 0, VDD, VDD, VDD),
        (39, VDD, 0, VDD, VDD, VDD),
        (41, 0, VDD, 0, 0, VDD),
        (189, 0, VDD, 0, 0, VDD),
        (200, 0, VDD, VDD, VDD, VDD),
        (209, 0, VDD, VDD, VDD, VDD),
        (211, 0, VDD, 0, 0, 0),
        (220, 0, VDD, 0, 0, 0),
        (399, 0, VDD, 0, 0, 0),
    ]
    for t_ns, *levels in checks:
        got = [level_at(text, pin, t_ns) for pin in ("preset", "arm", "sclr", "fclr", "sel")]
        assert got == pytest.approx(levels), t_ns
    assert level_at(text, "rst", 5) == VDD
    assert level_at(text, "lost", 5) == 0


def test_controls_band_bits():
    text = loop.controls(loop.Start(6, loop.PRESET, 40, 190, 210, 230), VDD)
    assert [level_at(text, f"band{k}", 0) for k in range(3)] == [0, VDD, VDD]
    text = loop.controls(PRESET_START, VDD)
    assert [level_at(text, f"band{k}", 0) for k in range(3)] == [VDD, 0, 0]


def test_controls_near_lock_start_holds_preset_low():
    text = loop.controls(NEAR_START, VDD)
    assert pwl_of(text, "preset") == (None, 0.0)
    assert level_at(text, "arm", 5) == 0 and level_at(text, "arm", 11) == VDD


def test_controls_through_logic_resistance():
    text = loop.controls(PRESET_START, VDD)
    assert "rsel sel_src sel_fb 1000" in text
    assert "rsclr sclr_src slip_clr 1000" in text


def test_logic_level_out_of_order_fails():
    with pytest.raises(ValueError):
        loop.logic_level("x", "x", VDD, True, (50, 40))


def test_deck_starts_from_preset_or_table():
    deck = loop.deck("loop", 200, PRESET_START, "tt", VDD, "h.spice", "n.spice", "o.txt")
    assert ".ic v(vctl)=1.8000" in deck
    assert "set num_threads=1" in deck
    assert ".include h.spice" in deck and ".include n.spice" in deck
    deck = loop.deck("loop", 200, NEAR_START, "tt", VDD, "h.spice", "n.spice", "o.txt")
    assert ".ic v(vctl)=0.7500" in deck


# reference

def reference_run(tmp_path, f_mhz, step_ns, step_ps):
    """The deck's reference sources alone in ngspice, into the 50 ohm source resistor."""
    deck = tmp_path / "ref.cir"
    deck.write_text(f"""reference sources of the loop deck
{loop.reference_sources(f_mhz, step_ns, step_ps)}
rref ref_src 0 50
.control
tran 5p 400n 0 5p
set wr_singlescale
wrdata ref.txt v(ref_src)
quit 0
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "ref.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    data = numpy.loadtxt(tmp_path / "ref.txt")
    return data[:, 0], data[:, 1]


@pytest.mark.parametrize("f_mhz, step_ps", [(200, 120), (100, 120), (200, -150)])
def test_reference_edges_step(tmp_path, f_mhz, step_ps):
    period = 1e-6 / f_mhz
    t, v = reference_run(tmp_path, f_mhz, 230, step_ps)
    assert v.max() == pytest.approx(loop.REF_MID + loop.REF_AMP, abs=1e-3)
    assert v.min() == pytest.approx(loop.REF_MID - loop.REF_AMP, abs=1e-3)
    rises = measure.crossings(t, v, loop.REF_MID, "rise")
    peak = loop.step_peak(f_mhz, 230)
    assert 230 * NS <= peak < 230 * NS + period
    ideal = period * numpy.arange(1, len(rises) + 1)
    ideal = numpy.where(ideal > peak, ideal + step_ps * PS, ideal)
    assert len(rises) >= int(400 * NS / period) - 1
    assert numpy.allclose(rises, ideal, atol=0.05 * PS, rtol=0)
    falls = measure.crossings(t, v, loop.REF_MID, "fall")
    falls = falls[falls > rises[0]]
    n = min(len(falls), len(rises))
    high = falls[:n] - rises[:n]
    # the high phase that holds the step's peak is longer by the step
    stepped = (rises[:n] < peak) & (falls[:n] > peak)
    assert numpy.count_nonzero(stepped) == 1
    assert numpy.allclose(high[stepped], period / 2 + step_ps * PS, atol=0.05 * PS, rtol=0)
    assert numpy.allclose(high[~stepped], period / 2, atol=0.05 * PS, rtol=0)


def test_reference_step_peak_known():
    assert loop.step_peak(200, 230) == pytest.approx(231.25 * NS)
    assert loop.step_peak(200, 231.25) == pytest.approx(231.25 * NS)
    assert loop.step_peak(100, 180) == pytest.approx(182.5 * NS)


# whole-run measurement on synthetic waveforms

def square(grid, pairs, ramp=50 * PS):
    """Waveform high between each (rise, fall) pair, ramps centred on the times.

    A pair whose rise is not after 0 starts high.
    """
    t, v, first = [], [], 0.0
    for rise, fall in pairs:
        if rise <= 0:
            first = VDD
        else:
            t += [rise - ramp / 2, rise + ramp / 2]
            v += [0.0, VDD]
        t += [fall - ramp / 2, fall + ramp / 2]
        v += [VDD, 0.0]
    return numpy.interp(grid, [0.0] + t + [grid[-1] + 1.0], [first] + v + [0.0])


def run_waves(errors_ps=None, start=PRESET_START, f_mhz=200, stop_ns=400, vctl=None,
              on_fb_until_ns=260.0, on_fb_again=None, slip_high=(), out_divide=4,
              out_stop_ns=None, out_pulses=None, line_stop_ns=None, duty_high=()):
    period = 1e-6 / f_mhz
    grid = numpy.arange(0, stop_ns * NS + 1 * PS, 5 * PS)
    count = int(stop_ns * NS / period)
    tap0 = 1 * NS + period * numpy.arange(count)
    n8 = count - 1
    errors = numpy.zeros(n8) if errors_ps is None else numpy.asarray(errors_ps, float) * PS
    tap8 = tap0[:n8] + period + errors[:n8]
    if line_stop_ns is not None:
        tap8 = tap8[tap8 < line_stop_ns * NS]
    wave = {
        "v(xtop.tap_p0)": square(grid, [(r, r + period / 2) for r in tap0]),
        "v(xtop.tap_p8)": square(grid, [(r, r + period / 2) for r in tap8 if r + period / 2 < grid[-1]]),
    }
    wave["v(vctl)"] = numpy.full(grid.size, 0.9) if vctl is None else vctl(grid)
    if out_pulses is None:
        t_out = period / out_divide
        end = grid[-1] if out_stop_ns is None else out_stop_ns * NS
        rises = numpy.arange(0.3 * NS, end - t_out, t_out)
        out_pulses = [(r, r + t_out / 2) for r in rises]
    wave["v(clk_out)"] = square(grid, out_pulses)
    fb = [(0.0, on_fb_until_ns * NS)]
    if on_fb_again is not None:
        fb.append((on_fb_again[0] * NS, on_fb_again[1] * NS))
    wave["v(on_fb)"] = square(grid, fb)
    wave["v(slip)"] = square(grid, [(a * NS, b * NS) for a, b in slip_high])
    wave["v(false_2t)"] = numpy.zeros(grid.size)
    wave["i(vdd)"] = numpy.where(grid < on_fb_until_ns * NS, -1e-3, -2e-3)
    flags = dict(duty_high)
    for name in ("duty_lo", "duty_hi"):
        wave[f"v({name})"] = square(grid, [(a * NS, b * NS) for a, b in flags.get(name, ())])
    return grid, wave


def settling(count, first_settled, size_ps=-400.0, rest_ps=10.0):
    e = numpy.full(count, rest_ps)
    e[:first_settled] = size_ps
    return e


def test_analyse_locked_known_answer():
    t, wave = run_waves(numpy.full(79, -30.0))
    figures, record = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["locked"] == 1 and figures["taps_locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["phase_error_signed_ps"] == pytest.approx(-30.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert figures["clk_out_min_high_ns"] == pytest.approx(0.625, abs=1e-4)
    assert figures["clk_out_min_low_ns"] == pytest.approx(0.625, abs=1e-4)
    assert figures["acquire_cycles"] == 0
    assert figures["acquired"] == 1
    assert figures["slip_after_clear"] == 0 and figures["fallback_in_window"] == 0
    assert record.shape[1] == 5 and len(record) >= 70
    assert numpy.allclose(record[:, 2], -30.0, atol=0.01)


def test_analyse_signed_error_follows_sign():
    t, wave = run_waves(numpy.full(79, 20.0))
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["phase_error_signed_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(20.0, abs=0.01)


def test_analyse_error_over_tolerance_unlocks():
    e = numpy.zeros(79)
    e[-3] = 60.0
    t, wave = run_waves(e)
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["locked"] == 0 and figures["taps_locked"] == 0
    assert figures["acquired"] == 0


def test_analyse_slip_after_clear_unlocks():
    t, wave = run_waves(slip_high=[(300.0, 300.5)])
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["taps_locked"] == 1
    assert figures["slip_after_clear"] == 1
    assert figures["locked"] == 0 and figures["acquired"] == 0


def test_analyse_slip_during_acquisition_is_allowed():
    # set by the first pump pulse, cleared by the pulse that ends at 210 ns
    t, wave = run_waves(slip_high=[(45.0, 205.0)])
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["slip_after_clear"] == 0 and figures["locked"] == 1


def test_analyse_slip_left_set_by_the_clear_unlocks():
    t, wave = run_waves(slip_high=[(45.0, 215.0)])
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["slip_after_clear"] == 1 and figures["locked"] == 0


def test_analyse_output_on_fallback_unlocks():
    # the switch never leaves the fallback clock; taps alone look locked
    t, wave = run_waves(on_fb_until_ns=500.0, out_divide=0.125)
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["taps_locked"] == 1
    assert figures["fallback_in_window"] == 1
    assert figures["locked"] == 0 and figures["acquired"] == 0
    assert "power_mw" not in figures


def test_analyse_fallback_pulse_in_window_unlocks():
    t, wave = run_waves(on_fb_again=(350.0, 360.0))
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["fallback_in_window"] == 1 and figures["locked"] == 0
    assert "power_mw" not in figures


def test_analyse_late_switch_misses_power():
    # on the line from 350 ns: inside the 60 ns power window, which lies in the lock window
    assert loop.POWER_WINDOW_NS < 16 * 5
    t, wave = run_waves(on_fb_until_ns=350.0)
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["fallback_in_window"] == 1 and figures["locked"] == 0
    assert "power_mw" not in figures
    t, wave = run_waves(on_fb_until_ns=335.0)
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert "power_mw" in figures and figures["locked"] == 0


@pytest.mark.parametrize("name", ["duty_lo", "duty_hi"])
def test_analyse_duty_flag_at_the_end(name):
    t, wave = run_waves()
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["duty_flags_end"] == 0
    # high in the power window at the end, and only before it
    t, wave = run_waves(duty_high={name: [(380.0, 390.0)]})
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["duty_flags_end"] == 1
    t, wave = run_waves(duty_high={name: [(100.0, 300.0)]})
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["duty_flags_end"] == 0


@pytest.mark.parametrize("divide", [2, 8])
def test_analyse_output_at_wrong_rate_unlocks(divide):
    t, wave = run_waves(out_divide=divide)
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["locked"] == 0


def test_analyse_stopped_output_unlocks():
    t, wave = run_waves(out_stop_ns=300.0)
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["locked"] == 0
    assert "clk_out_min_high_ns" not in figures


def test_analyse_stopped_line_unlocks():
    t, wave = run_waves(line_stop_ns=330.0, on_fb_until_ns=200.0)
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["taps_locked"] == 1 and figures["fallback_in_window"] == 0
    assert figures["locked"] == 0


def out_pulses_with(short_high_at, short_low_at, period=T):
    t_out = period / 4
    pulses = []
    for k, r in enumerate(numpy.arange(0.3 * NS, 400 * NS - t_out, t_out)):
        high = t_out / 2
        if k == short_high_at:
            high = 0.5 * NS
        if k == short_low_at:
            high = t_out - 0.55 * NS
        pulses.append((r, r + high))
    return pulses


@pytest.mark.parametrize("high_k, low_k", [(280, 300), (300, 280)])
def test_analyse_min_phases_pick_shortest_in_both_orders(high_k, low_k):
    t, wave = run_waves(out_pulses=out_pulses_with(high_k, low_k))
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["clk_out_min_high_ns"] == pytest.approx(0.5, abs=1e-4)
    assert figures["clk_out_min_low_ns"] == pytest.approx(0.55, abs=1e-4)


def test_analyse_min_phases_ignore_pulses_before_the_window():
    t, wave = run_waves(out_pulses=out_pulses_with(100, 120))
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["clk_out_min_high_ns"] == pytest.approx(0.625, abs=1e-4)
    assert figures["clk_out_min_low_ns"] == pytest.approx(0.625, abs=1e-4)


def test_analyse_vctl_moving_unlocks():
    ramp = lambda grid: 0.9 - 0.1e-3 * grid / NS
    t, wave = run_waves(vctl=ramp)
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["taps_locked"] == 0 and figures["locked"] == 0
    assert figures["vctl_span_mv"] == pytest.approx(7.5, abs=0.01)


def test_analyse_acquire_cycles_known_answer():
    # cycle k is compared at 6 + 5k ns, the first a period after arming is cycle 8
    t, wave = run_waves(settling(79, 20))
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["acquire_cycles"] == 12
    assert figures["acquired"] == 1


def test_analyse_acquired_needs_settling_before_the_clear():
    t, wave = run_waves(settling(79, 40))
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert figures["acquire_cycles"] == 32
    assert figures["locked"] == 1 and figures["acquired"] == 0


def test_analyse_unsettled_before_step_has_no_cycle_count():
    t, wave = run_waves(settling(79, 47))
    figures, _ = loop.analyse(t, wave, VDD, 200, PRESET_START)
    assert "acquire_cycles" not in figures and figures["acquired"] == 0


def test_analyse_near_lock_start_prints_no_acquired():
    t, wave = run_waves(start=NEAR_START)
    figures, _ = loop.analyse(t, wave, VDD, 200, NEAR_START)
    assert "acquired" not in figures and figures["locked"] == 1


def test_analyse_record_marks_step():
    t, wave = run_waves()
    _, record = loop.analyse(t, wave, VDD, 200, PRESET_START)
    after = record[:, 1] > (loop.step_peak(200, 230) + T / 2) / NS
    assert numpy.array_equal(record[:, 4].astype(bool), after)
    assert numpy.array_equal(record[:, 0], numpy.arange(len(record)))


def test_analyse_100mhz():
    start = loop.Start(5, 0.79, *loop.NEAR_TIMES_NS)
    t, wave = run_waves(numpy.full(39, 15.0), start=start, f_mhz=100, on_fb_until_ns=190.0)
    figures, _ = loop.analyse(t, wave, VDD, 100, start)
    assert figures["locked"] == 1
    assert figures["clk_out_min_high_ns"] == pytest.approx(1.25, abs=1e-4)
    assert figures["phase_error_signed_ps"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("garble", ["missing", "nan", "short"])
def test_analyse_garbled_fails(garble):
    t, wave = run_waves()
    if garble == "missing":
        del wave["v(slip)"]
    elif garble == "nan":
        wave["v(vctl)"][1000] = numpy.nan
    else:
        t, wave = t[:8000], {k: v[:8000] for k, v in wave.items()}
    with pytest.raises(ValueError):
        loop.analyse(t, wave, VDD, 200, PRESET_START)


def test_analyse_dead_line_fails():
    t, wave = run_waves()
    wave["v(xtop.tap_p8)"] = numpy.zeros(t.size)
    with pytest.raises(ValueError):
        loop.analyse(t, wave, VDD, 200, PRESET_START)


# running

def test_run_ngspice_counts_child_cpu(tmp_path):
    deck = Path(__file__).resolve().parent / "cases" / "rc_pulse.cir"
    (tmp_path / "rc_pulse.cir").write_text(deck.read_text())
    code, cpu = loop.run_ngspice(tmp_path / "rc_pulse.cir", tmp_path, tmp_path / "rc.log")
    assert code == 0 and 0 <= cpu < 60
    assert (tmp_path / "rc_pulse_single.txt").exists()


def test_run_ngspice_reports_failure(tmp_path):
    (tmp_path / "bad.cir").write_text("bad deck\nx1 a b nosuchcell\n.end\n")
    code, _ = loop.run_ngspice(tmp_path / "bad.cir", tmp_path, tmp_path / "bad.log")
    assert code != 0
    assert "unknown subckt" in (tmp_path / "bad.log").read_text()


@pytest.mark.parametrize("args", [["150"], ["acquire"], ["100", "x"], ["200"]])
def test_main_refuses_unknown_arguments(tmp_path, args):
    script = Path(loop.__file__)
    run = subprocess.run([sys.executable, str(script), *args], cwd=tmp_path,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
    assert "unknown arguments" in run.stderr


def test_main_without_corner_fails(tmp_path):
    script = Path(loop.__file__)
    run = subprocess.run([sys.executable, str(script)], cwd=tmp_path,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
    assert "SIGNOFF_CORNER" in run.stderr


def test_every_figure_has_a_format():
    for start, fb_until in ((PRESET_START, 260.0), (NEAR_START, 500.0)):
        t, wave = run_waves(settling(79, 20), start=start, on_fb_until_ns=fb_until)
        figures, _ = loop.analyse(t, wave, VDD, 200, start)
        assert set(figures) <= set(loop.FORMATS)
        for key, value in figures.items():
            assert f"{value:{loop.FORMATS[key]}}"


def test_record_file_reads_back(tmp_path):
    t, wave = run_waves(numpy.full(79, -30.0))
    _, record = loop.analyse(t, wave, VDD, 200, PRESET_START)
    path = tmp_path / "loop_cycles.csv"
    loop.write_record(path, record, "loop", "tt", 200, PRESET_START, loop.step_peak(200, 230))
    text = path.read_text()
    assert "cycle,t_ns,e_ps,vctl_v,after_step" in text and "231.250 ns" in text
    back = numpy.loadtxt(path, delimiter=",")
    assert back.shape == record.shape
    assert numpy.allclose(back[:, 2], -30.0, atol=0.01)


def test_reference_from_arguments():
    assert loop.reference_from([]) == 200
    assert loop.reference_from(["100"]) == 100
    with pytest.raises(ValueError):
        loop.reference_from(["200"])


def test_deck_runs_to_the_planned_stop(tmp_path):
    text = loop.deck("loop", 200, loop.preset_start(1), "tt", VDD, "h.spice", "n.spice",
                     tmp_path / "out.txt")
    assert f" {loop.STOP_NS[200]}n " in text and ".ic v(vctl)=1.8000" in text
    near = loop.deck("loop100", 100, loop.Start(5, 0.79, *loop.NEAR_TIMES_NS), "tt", VDD, "h.spice", "n.spice",
                     tmp_path / "out.txt")
    assert f" {loop.STOP_NS[100]}n " in near and ".ic v(vctl)=0.7900" in near


def test_deck_records_the_monitor_clocks(tmp_path):
    text = loop.deck("loop", 200, loop.preset_start(1), "tt", VDD, "h.spice", "n.spice",
                     tmp_path / "out.txt")
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata"))
    for vector in loop.MONITOR_CLOCKS.values():
        assert vector in wrdata
    assert "d_cosim" not in text and "eprint" not in text and "adc_bridge" not in text


def test_figures_print_plain_names(capsys):
    figures = {"locked": 1, "phase_error_ps": 12.0, "power_mw": 2.5, "acquire_cycles": 9,
               "monitor_count": 16}
    loop.print_figures(figures, 200)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["locked = 1", "phase_error_ps = 12.00", "power_mw = 2.500",
                     "acquire_cycles = 9", "monitor_count = 16"]


def test_200mhz_run_says_when_no_count_or_power(capsys):
    loop.print_figures({"locked": 1, "phase_error_ps": 12.0, "acquire_cycles": 9}, 200)
    out = capsys.readouterr().out
    assert "the monitor published no count" in out and "power not measured" in out


def test_100mhz_run_asks_no_count_or_power(capsys):
    loop.print_figures({"locked": 1, "phase_error_ps": 12.0, "acquire_cycles": 9}, 100)
    out = capsys.readouterr().out
    assert "monitor" not in out and "power" not in out


def clock(t, f_hz, phase=0.0):
    return 0.9 + 0.9 * numpy.sign(numpy.sin(2 * numpy.pi * f_hz * t + phase) + 1e-9)


def monitor_waves(presc_hz, stop_ns=420.0):
    t = numpy.arange(0.0, stop_ns * 1e-9, 5e-12)
    wave = {"v(ref_clk)": clock(t, 200e6), "v(clk_div8)": clock(t, presc_hz, 0.3),
            "v(clk_ring)": clock(t, 25e6, 0.7)}
    return t, wave


def test_monitor_figures_count_a_locked_run(tmp_path):
    t, wave = monitor_waves(100e6)
    figures = loop.monitor_figures(t, wave, VDD, 200, 420.0, tmp_path)
    assert figures["monitor_count"] == 16


def test_monitor_figures_see_a_prescaler_at_twice_the_rate(tmp_path):
    t, wave = monitor_waves(200e6)
    figures = loop.monitor_figures(t, wave, VDD, 200, 420.0, tmp_path)
    assert figures["monitor_count"] == 32


def test_monitor_figures_without_a_count_in_time(tmp_path):
    # a prescaler at half rate publishes after the run's end
    t, wave = monitor_waves(50e6)
    figures = loop.monitor_figures(t, wave, VDD, 200, 420.0, tmp_path)
    assert "monitor_count" not in figures


# model comparison on the step

def step_record(errors_ps, first_after):
    n = len(errors_ps)
    return numpy.column_stack([numpy.arange(n), 5.0 * numpy.arange(n), errors_ps,
                               numpy.full(n, 0.9), (numpy.arange(n) >= first_after).astype(int)])


def test_model_step_matches_its_own_response():
    from model.compare import step_response
    from model.params import Params
    params = Params.load(ROOT / "tests" / "cases" / "params_tt.json")
    response = step_response(params, 200, 1, 10.0, loop.STEP_PS, 12)
    record = step_record([10.0] * 8 + response, 8)
    pct, rows = loop.model_step(record, params, 200, 1)
    assert pct == pytest.approx(0.0, abs=0.01)
    assert rows.shape == (12, 3)
    record[12, 2] += 0.2 * loop.STEP_PS
    pct, _ = loop.model_step(record, params, 200, 1)
    assert pct == pytest.approx(20.0, abs=0.01)


def test_model_step_needs_cycles_around_the_step():
    from model.params import Params
    params = Params.load(ROOT / "tests" / "cases" / "params_tt.json")
    with pytest.raises(ValueError):
        loop.model_step(step_record([0.0] * 10, 0), params, 200, 1)
    with pytest.raises(ValueError):
        loop.model_step(step_record([0.0] * 10, 8), params, 200, 1)


# ngspice settings

def test_run_gets_signoff_settings(tmp_path):
    """A run reads the settings signoff gives its deck benches, from its own folder."""
    deck = tmp_path / "hsa.spice"
    deck.write_text("hsa\nv1 a 0 1\nr1 a 0 1k\n.control\necho \"behaviour $ngbehavior\"\n"
                    "quit 0\n.endc\n.end\n")
    log = tmp_path / "hsa.log"
    code, cpu = loop.run_ngspice(deck, tmp_path, log)
    assert code == 0 and cpu >= 0
    assert "behaviour hsa" in log.read_text()
    assert [p.name for p in tmp_path.glob(".spiceinit*")] == [".spiceinit"]


def test_stop_longer_only_at_ss_200():
    assert loop.stop_at(200, "ss") == 760
    assert loop.stop_at(200, "tt") == loop.stop_at(200, "ff") == 560
    assert loop.stop_at(100, "ss") == 640


def test_stop_at_ss_fits_the_sequence():
    loop.check_start(loop.preset_start(0), 200, loop.stop_at(200, "ss"))


def test_drift_over_reads_a_ramp():
    ramp = 0.3 * numpy.arange(40) + 7.0
    assert loop.drift_over(ramp, 16) == pytest.approx(0.3)
    assert loop.drift_over(-ramp, 32) == pytest.approx(-0.3)


def test_settled_drift_takes_the_longer_window_over_a_limit_cycle():
    k = numpy.arange(112)
    cycle = 28.0 + 1.5 * numpy.sin(2 * numpy.pi * k / 14 + 1.0)
    slopes, drift = loop.settled_drift(cycle)
    assert abs(slopes[16]) > loop.DRIFT_PS_PER_CYCLE
    assert drift == slopes[32] and abs(drift) < loop.DRIFT_PS_PER_CYCLE


def test_settled_drift_takes_the_short_window_on_a_settling_tail():
    tail = -40.0 * 0.95 ** numpy.arange(80)
    slopes, drift = loop.settled_drift(tail)
    assert abs(slopes[16]) < abs(slopes[32])
    assert drift == slopes[16] and drift > 0


def test_settled_drift_keeps_a_steady_drift():
    ramp = 0.2 * numpy.arange(60)
    _, drift = loop.settled_drift(ramp)
    assert drift == pytest.approx(0.2)


def test_settled_drift_with_a_short_record():
    slopes, drift = loop.settled_drift(numpy.linspace(0.0, 1.5, 20))
    assert list(slopes) == [16] and drift == pytest.approx(1.5 / 19)
    with pytest.raises(ValueError):
        loop.settled_drift(numpy.zeros(15))
    with pytest.raises(ValueError):
        loop.settled_drift(numpy.append(numpy.zeros(20), numpy.nan))
