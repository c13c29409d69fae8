import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import comb

NS = 1e-9
PS = 1e-12
T = 5 * NS
VDD = 1.71
WINDOW = (VDD / 3, 2 * VDD / 3)


def edges(first, count, period=T):
    return first + period * numpy.arange(count)


# phase error per cycle

def test_cycle_errors_known_answer():
    tap0 = edges(1 * NS, 10)
    tap8 = tap0[:9] + T + 30 * PS
    errors, at = comb.cycle_errors(tap0, tap8, T)
    assert numpy.allclose(errors, 30 * PS)
    assert numpy.allclose(at, tap0[1:])


def test_cycle_errors_short_line_reads_negative():
    tap0 = edges(1 * NS, 10)
    errors, _ = comb.cycle_errors(tap0, tap0[:9] + T - 120 * PS, T)
    assert numpy.allclose(errors, -120 * PS)


def test_cycle_errors_pair_by_launch_after_a_slow_first_edge():
    """The first edge takes 1.6 periods and the second comes 1.5 periods after it, so the
    nearest tap0 edge is not the one compared."""
    tap0 = numpy.concatenate(([1 * NS], 1 * NS + 1.5 * T + T * numpy.arange(5)))
    tap8 = numpy.concatenate(([tap0[0] + 1.6 * T], tap0[1:5] + T + 10 * PS))
    errors, at = comb.cycle_errors(tap0, tap8, T)
    assert errors[0] == pytest.approx(0.1 * T)
    assert numpy.allclose(errors[1:], 10 * PS)
    assert numpy.allclose(at, tap0[1:])


def test_cycle_errors_last_edge_in_flight_or_arrived():
    tap0 = edges(1 * NS, 6)
    arrived = tap0 + T - 5 * PS
    a, _ = comb.cycle_errors(tap0, arrived, T)
    b, _ = comb.cycle_errors(tap0, arrived[:-1], T)
    assert numpy.allclose(a, b) and a.size == 5


def test_cycle_errors_power_up_edge_dropped():
    tap0 = edges(1 * NS, 6)
    tap8 = numpy.concatenate(([0.2 * NS], tap0[:5] + T))
    errors, _ = comb.cycle_errors(tap0, tap8, T)
    assert errors.size == 5 and numpy.allclose(errors, 0.0, atol=1e-18)


def test_cycle_errors_missing_tap8_edge_fails():
    tap0 = edges(1 * NS, 8)
    tap8 = numpy.delete(tap0[:7] + T, 3)
    with pytest.raises(ValueError):
        comb.cycle_errors(tap0, tap8, T)


def test_cycle_errors_two_period_line_fails():
    tap0 = edges(1 * NS, 8)
    tap8 = tap0[:6] + 2 * T + 10 * PS
    with pytest.raises(ValueError):
        comb.cycle_errors(tap0, tap8, T)


@pytest.mark.parametrize("tap0, tap8", [
    (numpy.array([1 * NS]), numpy.array([]),),
    (edges(1 * NS, 5)[::-1], edges(1 * NS, 4) + T),
    (edges(1 * NS, 5), numpy.array([6 * NS, numpy.nan, 16 * NS, 21 * NS])),
])
def test_cycle_errors_garbled_fails(tap0, tap8):
    with pytest.raises(ValueError):
        comb.cycle_errors(tap0, tap8, T)


# start point from the two short runs

def pump(vctl):
    """A step of +0.8 mV at 0.82 V falling by 0.04 mV a mV of vctl, zero at 0.84 V."""
    return 0.8e-3 - 0.04 * (vctl - 0.82)


@pytest.mark.parametrize("guesses", [(0.82, 0.86), (0.86, 0.82)])
def test_start_vctl_between_guesses_either_order(guesses):
    points = [(v, pump(v)) for v in guesses]
    assert points[0][1] * points[1][1] < 0
    assert comb.start_vctl(points, WINDOW) == pytest.approx(0.84, abs=1e-9)


@pytest.mark.parametrize("guesses", [(0.78, 0.80), (0.88, 0.90)])
def test_start_vctl_beyond_guesses_both_signs(guesses):
    """Both steps up (lock above the guesses) and both down (lock below)."""
    points = [(v, pump(v)) for v in guesses]
    assert numpy.sign(points[0][1]) == numpy.sign(points[1][1])
    assert comb.start_vctl(points, WINDOW) == pytest.approx(0.84, abs=1e-9)


def test_start_vctl_known_numbers():
    assert comb.start_vctl([(0.82, 0.5e-3), (0.86, -1.5e-3)], WINDOW) == pytest.approx(0.83)
    # both steps down: the lock lies 17.5 mV below the lower guess
    points = [(0.8221, -0.9e-3), (0.8474, -2.2e-3)]
    assert comb.start_vctl(points, WINDOW) == pytest.approx(0.8221 - 0.9 / 1.3 * 0.0253)


def test_start_vctl_pump_rising_with_vctl_fails():
    with pytest.raises(ValueError):
        comb.start_vctl([(0.82, -0.5e-3), (0.86, 0.5e-3)], WINDOW)


def test_start_vctl_outside_window_fails():
    points = [(v, pump(v)) for v in (0.82, 0.86)]
    with pytest.raises(ValueError):
        comb.start_vctl(points, (0.90, 1.14))


@pytest.mark.parametrize("points", [
    [(0.82, 0.5e-3)],
    [(0.82, 0.5e-3), (0.82, -0.5e-3)],
    [(0.82, 0.5e-3), (0.86, float("nan"))],
    [(0.82, 0.5e-3), (0.86, -0.5e-3), (0.90, -1e-3)],
])
def test_start_vctl_garbled_fails(points):
    with pytest.raises(ValueError):
        comb.start_vctl(points, WINDOW)


@pytest.mark.parametrize("vctl, beyond", [(0.84, False), (0.815, False), (0.87, False),
                                          (0.80, True), (0.88, True)])
def test_third_run_only_well_beyond_the_guesses(vctl, beyond):
    assert comb.beyond_guesses(vctl, (0.82, 0.86)) is beyond
    assert comb.beyond_guesses(vctl, (0.86, 0.82)) is beyond


# pump step over a comparison

def test_pump_step_known_answer():
    """vctl steps by -0.7 mV at each comparison, 100 ps after the tap0 edge."""
    at = edges(1 * NS, 5)
    t = numpy.linspace(0, 30 * NS, 30001)
    vctl = 0.85 - 0.7e-3 * numpy.array([numpy.count_nonzero(at + 100 * PS < x) for x in t])
    before, step = comb.pump_step(t, vctl, at, T, 2)
    assert before == pytest.approx(0.85 - 2 * 0.7e-3, abs=1e-6)
    assert step == pytest.approx(-0.7e-3, abs=1e-6)


def test_pump_step_sign_follows_the_pump():
    at = edges(1 * NS, 5)
    t = numpy.linspace(0, 30 * NS, 30001)
    ramp = numpy.interp(t, [0, at[2] - 1 * NS, at[2] + 1 * NS, 30 * NS], [0.8, 0.8, 0.8005, 0.8005])
    assert comb.pump_step(t, ramp, at, T, 2)[1] == pytest.approx(0.5e-3, abs=1e-7)
    assert comb.pump_step(t, 1.6 - ramp, at, T, 2)[1] == pytest.approx(-0.5e-3, abs=1e-7)


@pytest.mark.parametrize("k", [0, 5])
def test_pump_step_without_its_cycles_fails(k):
    at = edges(1 * NS, 5)
    t = numpy.linspace(0, 30 * NS, 3001)
    with pytest.raises(ValueError):
        comb.pump_step(t, numpy.full_like(t, 0.8), at, T, k)


def test_pump_step_run_too_short_fails():
    at = edges(1 * NS, 5)
    t = numpy.linspace(0, at[-1] + 1 * NS, 3001)
    with pytest.raises(ValueError):
        comb.pump_step(t, numpy.full_like(t, 0.8), at, T, 4)


# settling

def test_drift_known_slope():
    errors = 3 * PS + 0.7 * PS * numpy.arange(8)
    assert comb.drift_per_cycle(errors) == pytest.approx(0.7 * PS)
    assert comb.drift_per_cycle(errors[::-1]) == pytest.approx(-0.7 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_ignores_a_two_cycle_pattern(sign):
    """Errors alternating by 4 ps each cycle would read 0.19 ps a cycle on a plain line."""
    k = numpy.arange(8)
    flat = 2 * PS + sign * 2 * PS * (-1.0) ** k
    assert abs(comb.drift_per_cycle(flat)) < 1e-3 * PS
    assert abs(numpy.polyfit(k, flat, 1)[0]) > 0.15 * PS
    assert comb.drift_per_cycle(flat + 0.4 * PS * k) == pytest.approx(0.4 * PS)


@pytest.mark.parametrize("drift_ps", [0.49, -0.49])
def test_check_settled_passes_under_the_limit(drift_ps):
    comb.check_settled(drift_ps * PS, 200, 8)


@pytest.mark.parametrize("drift_ps", [0.51, -0.51, 1.0, float("nan")])
def test_check_settled_fails_over_the_limit_in_both_signs(drift_ps):
    with pytest.raises(comb.NotSettled):
        comb.check_settled(drift_ps * PS, 100, 8)


@pytest.mark.parametrize("errors", [[1 * PS, 2 * PS, 3 * PS], [1 * PS, float("nan"), 2 * PS, 3 * PS]])
def test_drift_garbled_fails(errors):
    with pytest.raises(ValueError):
        comb.drift_per_cycle(errors)


# output periods

PERIODS = numpy.array([1270, 1240, 1245, 1245]) * PS
LATENCY = 600 * PS


def output_rises(tap0, periods=PERIODS, latency=LATENCY):
    """Four output rises a reference cycle, the first `latency` after each tap0 rise."""
    starts = numpy.concatenate(([0.0], numpy.cumsum(periods)[:-1]))
    return numpy.concatenate([t + latency + starts for t in tap0])


def test_output_periods_known_answer():
    tap0 = edges(1 * NS, 6)
    got = comb.output_periods(tap0, output_rises(tap0), T)
    assert numpy.allclose(got, PERIODS)


def test_output_periods_start_at_the_rise_after_tap0():
    """With the output 100 ps ahead of the tap, the cycle starts at the period ending P0."""
    tap0 = edges(1 * NS, 6)
    rises = output_rises(tap0, latency=-100 * PS)
    got = comb.output_periods(tap0, rises, T)
    assert numpy.allclose(got, numpy.roll(PERIODS, -1))


def test_output_periods_last_cycle_taken():
    tap0 = edges(1 * NS, 6)
    rises = output_rises(tap0)
    late = numpy.array([1250, 1250, 1230, 1270]) * PS
    rises[-8:-4] = tap0[-2] + LATENCY + numpy.concatenate(([0.0], numpy.cumsum(late)[:-1]))
    assert numpy.allclose(comb.output_periods(tap0, rises, T), late)


def test_output_periods_last_cycle_without_its_end_falls_back():
    tap0 = edges(1 * NS, 6)
    rises = output_rises(tap0)[:-4]
    assert numpy.allclose(comb.output_periods(tap0, rises, T), PERIODS)


def test_output_periods_missing_edge_fails():
    tap0 = edges(1 * NS, 6)
    rises = numpy.delete(output_rises(tap0), -6)
    with pytest.raises(ValueError):
        comb.output_periods(tap0, rises, T)


def test_output_periods_extra_edge_fails():
    tap0 = edges(1 * NS, 6)
    rises = output_rises(tap0)
    rises = numpy.sort(numpy.append(rises, rises[-6] + 300 * PS))
    with pytest.raises(ValueError):
        comb.output_periods(tap0, rises, T)


def test_output_periods_swapped_edges_fail():
    tap0 = edges(1 * NS, 6)
    rises = output_rises(tap0)
    rises[[-6, -5]] = rises[[-5, -6]]
    with pytest.raises(ValueError):
        comb.output_periods(tap0, rises, T)


def test_output_periods_at_half_rate_fails():
    tap0 = edges(1 * NS, 6)
    rises = output_rises(tap0, periods=2 * PERIODS[:2])
    with pytest.raises(ValueError):
        comb.output_periods(tap0, rises, T)


def test_output_periods_wrong_reference_fails():
    tap0 = edges(1 * NS, 6)
    with pytest.raises(ValueError):
        comb.output_periods(tap0, output_rises(tap0), 2 * T)


@pytest.mark.parametrize("tap0, rises", [
    (numpy.array([1 * NS]), numpy.array([2 * NS])),
    (edges(1 * NS, 3), numpy.array([])),
    (edges(1 * NS, 3), numpy.array([2 * NS, numpy.nan, 3 * NS])),
])
def test_output_periods_garbled_fails(tap0, rises):
    with pytest.raises(ValueError):
        comb.output_periods(tap0, rises, T)


# closed run on a synthetic waveform

def square(t, rises, width):
    """Rail-to-rail pulses of `width` from each rise, with 20 ps edges."""
    v = numpy.zeros_like(t)
    for r in rises:
        v += numpy.clip((t - r) / (20 * PS) + 0.5, 0, 1) - numpy.clip((t - r - width) / (20 * PS) + 0.5, 0, 1)
    return VDD * v


def synthetic(errors_ps, highs=None, slip_at=None, fallback=False):
    count = len(errors_ps) + 1
    tap0 = edges(1 * NS, count)
    tap8 = tap0[:-1] + T + numpy.asarray(errors_ps) * PS
    out = output_rises(tap0)
    t = numpy.arange(0, tap0[-1] + 3 * NS, 2 * PS)
    clk = square(t, out, 620 * PS)
    if highs is not None:
        index, width = highs
        clk = square(t, numpy.delete(out, index), 620 * PS) + square(t, out[index:index + 1], width)
    wave = {"v(tap_p0)": square(t, tap0, T / 2), "v(tap_p8)": square(t, tap8, T / 2),
            "v(vctl)": numpy.full_like(t, 0.85), "v(clk_out)": clk,
            "v(on_fb)": numpy.full_like(t, VDD if fallback else 0.0),
            "v(slip)": numpy.zeros_like(t), "v(false_2t)": numpy.zeros_like(t)}
    if slip_at is not None:
        wave["v(slip)"] = numpy.where(t > slip_at, VDD, 0.0)
    return t, wave


def test_closed_figures_known_answer():
    t, wave = synthetic([5.0] * 20)
    figures, record = comb.closed_figures(t, wave, VDD, 200, 15.0)
    assert numpy.allclose(figures["periods"], PERIODS, atol=0.2 * PS)
    assert figures["period_pp"] == pytest.approx(30 * PS, abs=0.3 * PS)
    assert figures["phase_error"] == pytest.approx(5 * PS, abs=0.1 * PS)
    assert abs(figures["drift"]) < 0.05 * PS
    assert figures["min_high"] == pytest.approx(620 * PS, abs=1 * PS)
    assert figures["min_low"] == pytest.approx(1240 * PS - 620 * PS, abs=1 * PS)
    assert record.shape == (20, 4)


@pytest.mark.parametrize("index", [-10, -6])
def test_closed_figures_shortest_high_in_either_place(index):
    t, wave = synthetic([0.0] * 20, highs=(index, 560 * PS))
    figures, _ = comb.closed_figures(t, wave, VDD, 200, 15.0)
    assert figures["min_high"] == pytest.approx(560 * PS, abs=1 * PS)


def test_closed_figures_drifting_run_fails():
    t, wave = synthetic(list(numpy.linspace(0.0, 20.0, 20)))
    with pytest.raises(comb.NotSettled):
        comb.closed_figures(t, wave, VDD, 200, 15.0)


def test_closed_figures_slip_after_clear_fails():
    t, wave = synthetic([0.0] * 20, slip_at=60 * NS)
    with pytest.raises(ValueError):
        comb.closed_figures(t, wave, VDD, 200, 15.0)


def test_closed_figures_output_on_fallback_fails():
    t, wave = synthetic([0.0] * 20, fallback=True)
    with pytest.raises(ValueError):
        comb.closed_figures(t, wave, VDD, 200, 15.0)


def test_closed_figures_missing_vector_fails():
    t, wave = synthetic([0.0] * 20)
    del wave["v(clk_out)"]
    with pytest.raises(ValueError):
        comb.closed_figures(t, wave, VDD, 200, 15.0)


# log and netlist

def test_latched_band_known():
    log = "x\nlatched_bit_0 = 1.7e-08\nlatched_bit_1 = 1.70999\nlatched_bit_2 = 2e-09\n"
    assert comb.latched_band(log, VDD) == 2


@pytest.mark.parametrize("log", ["", "latched_bit_0 = 0\nlatched_bit_1 = 0\n",
                                 "latched_bit_0 = 0\nlatched_bit_1 = nan\nlatched_bit_2 = 0\n"])
def test_latched_band_garbled_fails(log):
    with pytest.raises(ValueError):
        comb.latched_band(log, VDD)


def test_netlist_without_a_block_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt kaomul_vcdl a b\nX0 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(ValueError):
        comb.check_netlist(path)


# schedule and deck

@pytest.mark.parametrize("f_mhz", [200, 100])
def test_reference_edges_first_long_then_periodic(f_mhz):
    period = 1e3 / f_mhz
    edges_ns = comb.reference_edges(f_mhz, 5)
    rises = numpy.array([r for r, _ in edges_ns])
    assert edges_ns[0][1] == pytest.approx(comb.FIRST_HIGH * period)
    assert rises[1] - rises[0] == pytest.approx((comb.FIRST_HIGH + 0.5) * period)
    assert numpy.allclose(numpy.diff(rises[1:]), period)
    assert all(high == pytest.approx(period / 2) for _, high in edges_ns[1:])


def test_short_and_closed_decks_differ_only_in_values():
    """Same lines, same element names, so both draw the same mismatch."""
    texts = [comb.deck(200, 0, 0.85, comb.SHORT_EDGES, VDD, "h", "n", "o.txt", "ss"),
             comb.deck(200, 0, 0.83, comb.CLOSED_EDGES[200], VDD, "h", "n", "o.txt", "ss"),
             comb.deck(100, 2, 0.64, comb.CLOSED_EDGES[100], VDD, "h", "n", "o.txt", "ss")]
    names = [[line.split()[0] for line in text.splitlines()[1:] if line and line[0] not in "*+"]
             for text in texts]
    assert names[0] == names[1] == names[2]


def test_deck_arms_before_the_first_comparison():
    text = comb.deck(200, 0, 0.85, comb.SHORT_EDGES, VDD, "h", "n", "o.txt", "ss")
    arm = next(line for line in text.splitlines() if line.startswith("varm "))
    points = arm.split("pwl(")[1].rstrip(")").split()
    assert float(points[1]) == 0 and float(points[-1]) == pytest.approx(VDD)
    rise = float(points[-2].rstrip("n"))
    rises = [r for r, _ in comb.reference_edges(200, comb.SHORT_EDGES)]
    assert rises[comb.ARM_EDGE] < rise < rises[comb.ARM_EDGE + 1]


def test_deck_steers_the_bias_source_node_near_its_real_root():
    text = comb.deck(100, 2, 0.64, comb.SHORT_EDGES, VDD, "h", "n", "o.txt", "ss")
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [f".nodeset v(xbias.sd)={comb.SD_NODESET}"]
    assert 0 < comb.SD_NODESET < VDD / 2


def test_lock_table_covers_both_references():
    for corner, table in comb.LOCKS.items():
        assert sorted(table) == sorted(comb.REFS_MHZ)
        for lock in table.values():
            assert 0 <= lock.band <= 7 and lock.guesses[0] < lock.guesses[1]


# guesses moved for a sample far from lock

def test_recentred_known_answer():
    """A line 330 ps long at 0.87 V with 3.3 ps/mV centres the guesses 100 mV higher."""
    low, high = comb.recentred((0.87, 0.90), 0.87, 330e-12, 3.3)
    assert (low + high) / 2 == pytest.approx(0.97, abs=1e-6)
    assert high - low == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("held_ps, sign", [(200.0, 1), (-200.0, -1)])
def test_recentred_follows_the_error_sign(held_ps, sign):
    low, high = comb.recentred((0.66, 0.64), 0.65, held_ps * 1e-12, 20.0)
    assert sign * ((low + high) / 2 - 0.65) == pytest.approx(0.01, abs=1e-6)
    assert low < high


@pytest.mark.parametrize("vctl, held, gain", [(0.8, numpy.nan, 3.0), (numpy.nan, 1e-10, 3.0),
                                               (0.8, 1e-10, 0.0), (0.8, 1e-10, -3.0)])
def test_recentred_garbled_fails(vctl, held, gain):
    with pytest.raises(ValueError):
        comb.recentred((0.8, 0.82), vctl, held, gain)
