import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))

import line  # noqa: E402

VDD = 1.8


# arithmetic

def test_stage_delay_known():
    assert line.stage_delay(5e-9) == pytest.approx(625e-12)


def test_stage_delay_not_positive_fails():
    with pytest.raises(ValueError):
        line.stage_delay(0.0)
    with pytest.raises(ValueError):
        line.stage_delay(-5e-9)


def test_output_frequency_known():
    assert line.output_mhz(625e-12) == pytest.approx(800.0)
    assert line.output_mhz(1.25e-9) == pytest.approx(400.0)


def test_output_frequency_garbled():
    with pytest.raises(ValueError):
        line.output_mhz(-1.0)


def test_band_span_either_order():
    assert line.band_span(1.25e-9, 625e-12) == pytest.approx((400.0, 800.0))
    assert line.band_span(625e-12, 1.25e-9) == pytest.approx((400.0, 800.0))


def test_range_picks_extremes_both_orders():
    spans = {0: (600.0, 900.0), 1: (350.0, 700.0)}
    assert line.f_min(spans) == 350.0
    assert line.f_max(spans) == 900.0
    swapped = {0: (350.0, 700.0), 1: (600.0, 900.0)}
    assert line.f_min(swapped) == 350.0
    assert line.f_max(swapped) == 900.0


def test_overlap_known_and_symmetric():
    assert line.overlap_pct((400.0, 600.0), (500.0, 800.0)) == pytest.approx(50.0)
    assert line.overlap_pct((500.0, 800.0), (400.0, 600.0)) == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    assert line.overlap_pct((400.0, 500.0), (600.0, 800.0)) == pytest.approx(-100.0)


def test_least_overlap_picks_worst_both_orders():
    # 0 and 1 overlap by 50 %, 1 and 2 by 20 %
    spans = {0: (500.0, 700.0), 1: (400.0, 600.0), 2: (300.0, 420.0)}
    assert line.least_overlap(spans) == pytest.approx(20.0 / 120.0 * 100.0)
    spans = {0: (580.0, 700.0), 1: (400.0, 600.0), 2: (300.0, 500.0)}
    assert line.least_overlap(spans) == pytest.approx(20.0 / 120.0 * 100.0)


def test_least_overlap_needs_adjacent_bands():
    with pytest.raises(ValueError):
        line.least_overlap({0: (500.0, 700.0), 2: (300.0, 420.0)})
    with pytest.raises(ValueError):
        line.least_overlap({0: (500.0, 700.0)})


def test_window_points_are_the_ends():
    assert line.window_points(VDD) == pytest.approx({"lo": 0.6, "hi": 1.2})
    assert line.window_points(1.71) == pytest.approx({"lo": 0.57, "hi": 1.14})


def found_delays():
    """Line delays of 5 ns plus 1 ns a band at lo, 3 ns plus 0.5 ns a band at hi."""
    return {(b, p): (5e-9 + 1e-9 * b if p == "lo" else 3e-9 + 0.5e-9 * b)
            for b in range(8) for p in ("lo", "hi")}


def test_band_delays_known():
    tau = line.band_delays(found_delays())
    assert sorted(tau) == list(range(8))
    assert tau[0]["lo"] == pytest.approx(625e-12)
    assert tau[0]["hi"] == pytest.approx(375e-12)
    assert tau[7]["lo"] == pytest.approx(1.5e-9)
    assert tau[7]["hi"] == pytest.approx(812.5e-12)


def test_band_delays_keep_ends_apart():
    found = found_delays()
    found[(3, "lo")], found[(3, "hi")] = found[(3, "hi")], found[(3, "lo")]
    tau = line.band_delays(found)
    assert tau[3]["lo"] == pytest.approx(4.5e-9 / 8)
    assert tau[3]["hi"] == pytest.approx(8e-9 / 8)


def test_band_delays_missing_or_extra_fails():
    found = found_delays()
    del found[(5, "hi")]
    with pytest.raises(ValueError):
        line.band_delays(found)
    found = found_delays()
    found[(8, "lo")] = 5e-9
    with pytest.raises(ValueError):
        line.band_delays(found)
    found = found_delays()
    found[(2, "mid")] = 5e-9
    with pytest.raises(ValueError):
        line.band_delays(found)


def test_band_delays_not_positive_fails():
    found = found_delays()
    found[(4, "lo")] = -1e-9
    with pytest.raises(ValueError):
        line.band_delays(found)


def test_pair_edges_known():
    rise0 = np.array([1e-9, 11e-9, 21e-9])
    rise8 = np.array([6e-9, 17e-9, 31e-9])
    assert line.pair_edges(rise0, rise8, 3) == pytest.approx([5e-9, 6e-9, 10e-9])


def test_pair_edges_overlapping_edges_keep_order():
    # the second edge enters before the first leaves, as behind a warm-up edge
    rise0 = np.array([1e-9, 5e-9])
    rise8 = np.array([7e-9, 11e-9])
    assert line.pair_edges(rise0, rise8, 2) == pytest.approx([6e-9, 6e-9])


def test_pair_edges_missing_edge_fails():
    with pytest.raises(ValueError):
        line.pair_edges(np.array([1e-9, 11e-9]), np.array([6e-9]), 2)
    with pytest.raises(ValueError):
        line.pair_edges(np.array([1e-9]), np.array([6e-9]), 2)
    with pytest.raises(ValueError):
        line.pair_edges(np.array([1e-9, 2e-9, 11e-9]), np.array([6e-9, 16e-9]), 2)


def test_pair_edges_swapped_edges_fail():
    with pytest.raises(ValueError):
        line.pair_edges(np.array([6e-9]), np.array([1e-9]), 1)


def test_mean_between_known():
    t = np.linspace(0, 10e-9, 101)
    v = 0.5 + 0.01 * t / 1e-9
    assert line.mean_between(t, v, 2e-9, 6e-9) == pytest.approx(0.54)


def test_mean_between_empty_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        line.mean_between(t, np.zeros(11), 2.1e-9, 2.9e-9)


# schedule and deck

def test_schedule_measures_each_band_at_each_end_once():
    edges = line.schedule(VDD, 1.0)
    measured = [(e.band, e.point) for e in edges if e.measured]
    assert sorted(measured) == sorted((b, p) for b in range(8) for p in ("lo", "hi"))
    ends = line.window_points(VDD)
    assert all(e.vctl == ends[e.point] for e in edges)


def test_schedule_steps_vctl_once_upwards():
    edges = line.schedule(VDD, 1.0)
    values = [edges[0].vctl] + [b.vctl for a, b in zip(edges, edges[1:]) if b.vctl != a.vctl]
    assert values == pytest.approx([0.6, 1.2])


def test_tuning_schedule_measures_each_band_at_each_point_once():
    points = line.tuning_points(VDD)
    edges = line.schedule(VDD, 1.0, points)
    measured = [(e.band, e.point) for e in edges if e.measured]
    assert sorted(measured) == sorted((b, p) for b in range(8) for p in points)
    assert all(e.vctl == points[e.point] for e in edges)


def test_tuning_schedule_steps_up_to_the_end_then_down_the_inner_points():
    edges = line.schedule(VDD, 1.0, line.tuning_points(VDD))
    values = [edges[0].vctl] + [b.vctl for a, b in zip(edges, edges[1:]) if b.vctl != a.vctl]
    assert values == pytest.approx([0.6, 1.2, 1.044, 0.9, 0.774, 0.684])


def test_tuning_schedule_begins_with_the_ends_schedule():
    # the ends' edges keep the history they have without the inner points
    ends = line.schedule(VDD, 1.0)
    tuning = line.schedule(VDD, 1.0, line.tuning_points(VDD))
    assert tuning[:len(ends)] == ends
    assert not {e.point for e in tuning[len(ends):]} & {"lo", "hi"}


def test_inner_windows_lie_between_the_ends():
    for band in range(8):
        lo = line.expected_line_ns(band, "lo", 1.0)
        hi = line.expected_line_ns(band, "hi", 1.0)
        inner = [line.expected_line_ns(band, f"{s:.2f}", 1.0) for s in line.TUNING]
        assert all(hi < d < lo for d in inner)
        # more delay at lower vctl
        assert inner == sorted(inner)
    assert line.expected_line_ns(0, "0.50", 1.0) == pytest.approx((7.9 + 3.9) / 2)


def test_schedule_settles_after_start_and_step():
    edges = line.schedule(VDD, 1.0)
    step = next(k for k, e in enumerate(edges) if e.point == "hi")
    for first, count, ns in ((0, line.START_EDGES, line.SETTLE_START_NS),
                             (step, line.STEP_EDGES, line.SETTLE_STEP_NS)):
        measured = next(k for k in range(first, len(edges)) if edges[k].measured)
        assert measured - first >= count
        assert edges[measured].edge - edges[first].edge >= ns
        assert all(e.band == line.BAND_PATH[0] for e in edges[first:measured + 1])
        assert edges[first].high > edges[first + 1].high


def test_schedule_times_increase_and_windows_hold_no_other_edge():
    edges = line.schedule(VDD, 1.0)
    starts = [e.edge for e in edges]
    assert all(b > a for a, b in zip(starts, starts[1:]))
    for e, following in zip(edges, edges[1:]):
        if e.measured:
            assert following.edge > e.end
            assert e.high < e.end - e.edge


def test_schedule_warms_up_after_a_bit_turns_off():
    edges = line.schedule(VDD, 1.0)
    for previous, e in zip(edges, edges[1:]):
        if e.measured and e.band != previous.band:
            assert not line.bits_off(previous.band, e.band)


def test_bits_off():
    assert line.bits_off(6, 2)
    assert line.bits_off(7, 0)
    assert not line.bits_off(2, 3)
    assert not line.bits_off(0, 4)


def test_slow_corner_gets_longer_windows():
    tt = [e for e in line.schedule(VDD, 1.0) if e.measured]
    ss = [e for e in line.schedule(VDD, 1.5) if e.measured]
    for a, b in zip(tt, ss):
        assert b.end - b.edge == pytest.approx(1.5 * (a.end - a.edge))


def sources(text):
    """{name: [(t, v)]} of the deck's pwl sources."""
    found = {}
    for match in re.finditer(r"^(V\w+) \S+ \S+ pwl\(([^)]*)\)", text, re.M):
        words = match.group(2).split()
        found[match.group(1)] = [(float(a.rstrip("n")), float(b)) for a, b in zip(words[::2], words[1::2])]
    return found


def inverters_to(text, node):
    """(source node, number of kit inverters) on the path that drives node."""
    count = 0
    while True:
        match = re.search(rf"^X\w+ (\S+) vss vss vdd vdd {node} sky130_fd_sc_hd__inv_\d+$", text, re.M)
        if not match:
            break
        count += 1
        node = match.group(1)
    resistor = re.search(rf"^R\w+ (\S+) {node} \S+$", text, re.M)
    return (resistor.group(1) if resistor else node), count


def test_drive_is_anti_phase():
    edges = line.schedule(VDD, 1.0)
    text = line.deck(edges, VDD, "header.spice", "cells.spice", "")
    src = sources(text)
    p_src, p_count = inverters_to(text, "in_p")
    n_src, n_count = inverters_to(text, "in_n")
    assert p_count == n_count == 2
    by_node = {}
    for name, points in src.items():
        node = re.search(rf"^{name} (\S+) ", text, re.M).group(1)
        by_node[node] = points
    p, n = by_node[p_src], by_node[n_src]
    assert [t for t, _ in p] == [t for t, _ in n]
    assert all(a + b == pytest.approx(VDD) for (_, a), (_, b) in zip(p, n))
    assert p[0][1] == 0.0 and n[0][1] == VDD
    # every measured edge is a rising in_p and a falling in_n
    for e in edges:
        k = [t for t, _ in p].index(round(e.edge, 4))
        assert p[k][1] == 0.0 and p[k + 1][1] == VDD
        assert n[k][1] == VDD and n[k + 1][1] == 0.0


def test_drive_pwl_complement():
    edges = line.schedule(VDD, 1.0)[:5]
    p, n = line.drive_pwl(edges, VDD)
    assert len(p) == len(n) == 1 + 4 * len(edges)
    for (tp, vp), (tn, vn) in zip(p, n):
        assert tp == tn
        assert vp + vn == pytest.approx(VDD)


def test_control_pwl_holds_between_changes():
    e = line.Edge
    edges = [e(0, "lo", 0.585, 10.0, 2.0, 20.0, False), e(4, "lo", 0.585, 30.0, 2.0, 40.0, True),
             e(6, "lo", 0.585, 50.0, 2.0, 60.0, True)]
    points = line.control_pwl(edges, lambda x: x.band, 0)
    assert [t for t, _ in points] == pytest.approx([0.0, 29.7, 29.8, 49.7, 49.8])
    assert [v for _, v in points] == [0, 0, 4, 4, 6]


# measurement on a known waveform

def ramp_wave(t, times, vdd, rise=50e-12):
    v = np.zeros_like(t)
    for a in times:
        v = np.maximum(v, np.clip((t - a) / rise + 0.5, 0.0, 1.0) * vdd * (t < a + 2e-9))
    return v


def known_run(delays):
    e = line.Edge
    edges, t0s, t8s = [], [], []
    for k, d in enumerate(delays):
        start = 10.0 + 30.0 * k
        edges.append(e(k % 8, "lo", 0.59, start, 8.0, start + 20.0, True))
        t0s.append((start + 0.5) * 1e-9)
        t8s.append((start + 0.5) * 1e-9 + d)
    t = np.arange(0.0, 10e-9 + 30e-9 * len(delays), 5e-12)
    waves = {"v(tap_p0)": ramp_wave(t, t0s, VDD), "v(tap_p8)": ramp_wave(t, t8s, VDD),
             "v(vctl)": np.full_like(t, 0.59)}
    return t, waves, edges


def test_measure_edges_known():
    t, waves, edges = known_run([5e-9, 10e-9, 7.5e-9])
    timed = line.measure_edges(t, waves, edges, VDD)
    assert [d for _, d in timed] == pytest.approx([5e-9, 10e-9, 7.5e-9], abs=1e-12)


def test_measure_edges_late_tap8_fails():
    t, waves, edges = known_run([5e-9, 25e-9])
    with pytest.raises((RuntimeError, ValueError)):
        line.measure_edges(t, waves, edges, VDD)


def test_measure_edges_wrong_vctl_fails():
    t, waves, edges = known_run([5e-9, 6e-9])
    waves["v(vctl)"] = np.full_like(t, 0.6)
    with pytest.raises(RuntimeError):
        line.measure_edges(t, waves, edges, VDD)


def test_measure_edges_dead_edge_fails():
    t, waves, edges = known_run([5e-9, 6e-9, 7e-9])
    waves["v(tap_p8)"] = ramp_wave(t, [15.5e-9, 76.5e-9], VDD)
    with pytest.raises(ValueError):
        line.measure_edges(t, waves, edges, VDD)


def test_bench_without_corner_fails():
    result = subprocess.run([sys.executable, str(BENCH / "line.py")], env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0


# lock points

def test_lock_vctl_known():
    # 1/delay linear: 1/8 at 0.6 V, 1/4 at 1.2 V, so 1/5 at 0.96 V
    assert line.lock_vctl(0.6, 1.2, 8e-9, 4e-9, 5e-9) == pytest.approx(0.96)
    assert line.lock_vctl(0.6, 1.2, 8e-9, 4e-9, 8e-9) == pytest.approx(0.6)


def test_lock_vctl_slower_at_top_fails():
    with pytest.raises(ValueError):
        line.lock_vctl(0.6, 1.2, 4e-9, 8e-9, 5e-9)
    with pytest.raises(ValueError):
        line.lock_vctl(0.6, 1.2, 8e-9, 4e-9, -5e-9)


def test_bracket_takes_nearest_points_either_side():
    # the flat top at 1.0 to 1.2 V would throw a secant through the window end far down
    ends = [(0.6, 8e-9), (1.2, 4.6e-9)]
    assert line.bracket_vctl(ends, [(1.0, 4.7e-9)], 5e-9) == pytest.approx(
        line.lock_vctl(0.6, 1.0, 8e-9, 4.7e-9, 5e-9))
    assert line.bracket_vctl(list(reversed(ends)), [(1.0, 4.7e-9)], 5e-9) == pytest.approx(
        line.lock_vctl(0.6, 1.0, 8e-9, 4.7e-9, 5e-9))


def test_bracket_takes_secant_of_two_runs_inside_bracket():
    ends = [(0.6, 8e-9), (1.2, 4.6e-9)]
    runs = [(0.9, 4.9e-9), (0.85, 5.2e-9)]
    expected = 0.85 + (5e-9 - 5.2e-9) * (0.85 - 0.9) / (5.2e-9 - 4.9e-9)
    assert line.bracket_vctl(ends, runs, 5e-9) == pytest.approx(expected)
    assert 0.85 < expected < 0.9
    # a secant outside the bracket falls back to it
    runs = [(0.7, 6.0e-9), (0.75, 5.99e-9), (1.0, 4.8e-9)]
    assert line.bracket_vctl(ends, runs[:2], 5e-9) == pytest.approx(
        line.lock_vctl(0.75, 1.2, 5.99e-9, 4.6e-9, 5e-9))


def test_bracket_outside_or_backwards_fails():
    with pytest.raises(ValueError):
        line.bracket_vctl([(0.6, 8e-9), (1.2, 6e-9)], [], 5e-9)
    with pytest.raises(ValueError):
        line.bracket_vctl([(0.6, 4e-9), (1.2, 8e-9)], [], 5e-9)


def taus(lo_hi):
    return {band: {"lo": lo / 8, "hi": hi / 8} for band, (lo, hi) in enumerate(lo_hi)}


def test_lock_point_takes_lowest_band_above_acceptance():
    # band 0 reaches 10 ns only below the acceptance window, band 1 inside it
    tau = taus([(9e-9, 4e-9), (14e-9, 6e-9), (20e-9, 9e-9)])
    band, vctl = line.lock_point(tau, VDD, 10e-9)
    assert band == 1
    assert line.ACCEPT_LO * VDD <= vctl <= 2 * VDD / 3
    band, vctl = line.lock_point(tau, VDD, 5e-9)
    assert band == 0 and vctl == pytest.approx(line.lock_vctl(0.6, 1.2, 9e-9, 4e-9, 5e-9))


def test_lock_point_out_of_range_fails():
    with pytest.raises(ValueError):
        line.lock_point(taus([(9e-9, 6e-9), (14e-9, 8e-9)]), VDD, 5e-9)
    with pytest.raises(ValueError):
        line.lock_point(taus([(9e-9, 4e-9), (10e-9, 5e-9)]), VDD, 30e-9)


def test_lock_schedule_periods_and_trailing_edge():
    edges = line.lock_schedule([(200, 0, 1.0), (100, 2, 0.7)])
    for ref, period in (("200", 5.0), ("100", 10.0)):
        own = [e for e in edges if e.point == ref]
        timed = [e for e in own if e.measured]
        assert len(timed) == line.LOCK_EDGES
        # at least the settling time before the first timed edge, and one edge after the last
        assert timed[0].edge - own[0].edge >= line.LOCK_SETTLE_NS - period
        assert own[-1].edge > timed[-1].edge and not own[-1].measured
        starts = [e.edge for e in own[1:]]
        assert np.diff(starts) == pytest.approx(period)
        assert all(e.high == pytest.approx(period / 2) for e in own[1:])
    assert all(b.edge > a.edge for a, b in zip(edges, edges[1:]))


def test_locked_periods_known():
    delays = [600e-12, 620e-12, 610e-12, 610e-12, 615e-12, 605e-12, 630e-12, 610e-12]
    periods = line.locked_periods(delays, 0.0, sum(delays))
    assert periods == pytest.approx([1220e-12, 1220e-12, 1220e-12, 1240e-12])
    assert line.spread(periods) == pytest.approx(20e-12)


def test_locked_periods_skew_lands_in_last_period():
    delays = [625e-12] * 8
    periods = line.locked_periods(delays, 20e-12, 5e-9)
    scale = (5e-9 - 20e-12) / 5e-9
    assert periods[:3] == pytest.approx([1250e-12 * scale] * 3)
    assert periods[3] == pytest.approx(1250e-12 * scale + 20e-12)
    flipped = line.locked_periods(delays, -20e-12, 5e-9)
    assert flipped[3] < flipped[0]


def test_locked_periods_garbled_fails():
    with pytest.raises(ValueError):
        line.locked_periods([625e-12] * 7, 0.0, 5e-9)
    with pytest.raises(ValueError):
        line.locked_periods([625e-12] * 8, 6e-9, 5e-9)


def lock_times(delays_per_edge, starts, skew=0.0, offset=0.0):
    times = {f"tap_p{k}": [] for k in range(9)}
    times.update({"tap_n0": [], "tap_n8": [], "pd_ref": [], "pd_fb": []})
    for start, delays in zip(starts, delays_per_edge):
        t = start
        times["tap_p0"].append(t)
        for k, d in enumerate(delays, 1):
            t += d
            times[f"tap_p{k}"].append(t)
        times["tap_n0"].append(start - offset)
        times["tap_n8"].append(t - 2 * offset)
        times["pd_ref"].append(start + 100e-12)
        times["pd_fb"].append(t + 100e-12 + skew)
    return times


def test_lock_figures_known():
    e = line.Edge
    edges = [e(0, "200", 1.0, 10.0 + 5 * k, 2.5, 15.0 + 5 * k, 1 <= k <= 3) for k in range(5)]
    delays = [615e-12, 625e-12, 620e-12, 620e-12, 625e-12, 615e-12, 620e-12, 620e-12]
    times = lock_times([delays] * 5, [(10.2 + 5 * k) * 1e-9 for k in range(5)], skew=10e-12,
                       offset=30e-12)
    f = line.lock_figures(times, edges)["200"]
    assert f["delays"] == pytest.approx(delays)
    assert f["skew"] == pytest.approx(10e-12)
    assert f["offset0"] == pytest.approx(30e-12) and f["offset8"] == pytest.approx(60e-12)
    assert sum(f["periods"]) == pytest.approx(5e-9)
    assert f["spread"] == pytest.approx(line.spread(line.locked_periods(delays, 10e-12, 5e-9)))


def test_lock_figures_unsettled_fails():
    e = line.Edge
    edges = [e(0, "200", 1.0, 10.0 + 5 * k, 2.5, 15.0 + 5 * k, 1 <= k <= 3) for k in range(5)]
    base = [620e-12] * 8
    drifting = [[d + k * 1e-12 for d in base] for k in range(5)]
    times = lock_times(drifting, [(10.2 + 5 * k) * 1e-9 for k in range(5)])
    with pytest.raises(ValueError):
        line.lock_figures(times, edges)


def test_stage_delays_out_of_order_fails():
    times = lock_times([[620e-12] * 8], [10e-9])
    times["tap_p3"][0], times["tap_p4"][0] = times["tap_p4"][0], times["tap_p3"][0]
    with pytest.raises(ValueError):
        line.stage_delays(times, 0)


def test_tap_times_missing_edge_fails():
    t = np.arange(0.0, 40e-9, 5e-12)
    rises = [5e-9, 15e-9, 25e-9]
    waves = {f"v(tap_p{k})": ramp_wave(t, rises, VDD) for k in range(9)}
    waves.update({"v(tap_n0)": VDD - ramp_wave(t, rises, VDD), "v(tap_n8)": VDD - ramp_wave(t, rises, VDD),
                  "v(pd_ref)": ramp_wave(t, rises, VDD), "v(pd_fb)": ramp_wave(t, rises, VDD),
                  "v(vctl)": np.full_like(t, 1.0)})
    found = line.tap_times(t, waves, 3, VDD)
    assert found["tap_p8"] == pytest.approx(rises, abs=1e-12)
    waves["v(tap_p5)"] = ramp_wave(t, rises[:2], VDD)
    with pytest.raises(ValueError):
        line.tap_times(t, waves, 3, VDD)
