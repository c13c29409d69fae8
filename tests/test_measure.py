import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ngspice_output():
    """Run the RC case once, so the reader is tested on what this ngspice writes."""
    work = Path(tempfile.mkdtemp(prefix="kaomul-rc-"))
    shutil.copy(CASES / "rc_pulse.cir", work)
    run = subprocess.run(["ngspice", "-b", "rc_pulse.cir"], cwd=work,
                         capture_output=True, text=True)
    multi, single = work / "rc_pulse_multi.txt", work / "rc_pulse_single.txt"
    if run.returncode != 0 or not multi.exists() or not single.exists():
        raise RuntimeError("ngspice did not write the RC case:\n" + run.stdout + run.stderr)
    return multi, single


MULTI, SINGLE = ngspice_output()
NAMES = ["v(in)", "v(out)", "i(vdd)"]
PS = 1e-12
NS = 1e-9


def clock(edges, start_high=False, ramp=0.1, vdd=1.8):
    """PWL clock through its corners, toggling at each edge time (ramp midpoint)."""
    level = vdd if start_high else 0.0
    t, v = [0.0], [level]
    for e in edges:
        t += [e - ramp / 2, e + ramp / 2]
        v += [level, vdd - level]
        level = vdd - level
    t.append(edges[-1] + 1.0)
    v.append(level)
    return np.array(t), np.array(v)


# wrdata reader on real ngspice output

def test_read_multi_known_edges():
    t, w = measure.read_wrdata(MULTI, NAMES)
    assert len(t) == 148 and set(w) == set(NAMES)
    assert np.allclose(measure.crossings(t, w["v(in)"], 0.9, "rise"),
                       [1.05 * NS, 5.05 * NS, 9.05 * NS], atol=0.1 * PS, rtol=0)
    assert np.allclose(measure.crossings(t, w["v(in)"], 0.9, "fall"),
                       [2.55 * NS, 6.55 * NS], atol=0.1 * PS, rtol=0)


def test_read_multi_rc_delay():
    # 500 ohm, 1 pF, 100 ps ramp from 1 ns
    t, w = measure.read_wrdata(MULTI, NAMES)
    tau, tr = 0.5 * NS, 0.1 * NS
    expect = 1 * NS + tau * math.log(2 * tau / tr * (math.exp(tr / tau) - 1))
    first = measure.crossings(t, w["v(out)"], 0.9, "rise")[0]
    assert abs(first - expect) < 5 * PS


def test_read_multi_supply_power():
    # 1.8 V across 1.8 kohm
    t, w = measure.read_wrdata(MULTI, NAMES)
    p = measure.average_power(t, w["i(vdd)"], 1.8, 1 * NS, 9 * NS)
    assert p == pytest.approx(1.8e-3, rel=1e-9)


def test_read_single_matches_multi():
    t1, w1 = measure.read_wrdata(MULTI, NAMES)
    t2, w2 = measure.read_wrdata(SINGLE, NAMES)
    assert np.array_equal(t1, t2)
    for name in NAMES:
        assert np.array_equal(w1[name], w2[name])


def test_read_header_order_mismatch():
    with pytest.raises(ValueError, match="header"):
        measure.read_wrdata(MULTI, ["v(out)", "v(in)", "i(vdd)"])


def test_read_missing_and_empty(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", NAMES)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(ValueError, match="empty"):
        measure.read_wrdata(empty, NAMES)
    header_only = tmp_path / "header.txt"
    header_only.write_text(MULTI.read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="without data"):
        measure.read_wrdata(header_only, NAMES)


def test_read_bad_names():
    with pytest.raises(ValueError):
        measure.read_wrdata(SINGLE, [])
    with pytest.raises(ValueError):
        measure.read_wrdata(SINGLE, ["v(in)", "v(in)", "i(vdd)"])


def test_read_wrong_column_count():
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(MULTI, ["v(in)", "v(out)"])
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(SINGLE, ["v(in)", "v(out)", "i(vdd)", "v(x)"])
    # 4 columns also fit 2 vectors in the multi layout
    with pytest.raises(ValueError, match="time columns differ"):
        measure.read_wrdata(SINGLE, ["v(in)", "v(out)"])


def garble(tmp_path, source, row, edit):
    lines = source.read_text().splitlines()
    lines[row] = edit(lines[row])
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("e-", "x-", 1),
    lambda s: s + " 1.0",
    lambda s: " ".join(s.split()[:-1]),
    lambda s: "***** error",
])
def test_read_garbled_text(tmp_path, edit):
    with pytest.raises(ValueError):
        measure.read_wrdata(garble(tmp_path, SINGLE, 40, edit), NAMES)
    with pytest.raises(ValueError):
        measure.read_wrdata(garble(tmp_path, MULTI, 40, edit), NAMES)


def test_read_nan(tmp_path):
    path = garble(tmp_path, SINGLE, 40, lambda s: " ".join(s.split()[:2] + ["nan", "0"]))
    with pytest.raises(ValueError, match="non-finite"):
        measure.read_wrdata(path, NAMES)


def test_read_non_monotonic(tmp_path):
    lines = SINGLE.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="increasing"):
        measure.read_wrdata(path, NAMES)


def test_read_time_columns_differ(tmp_path):
    def shift(s):
        cols = s.split()
        cols[2] = "9.99e-10"
        return " ".join(cols)
    with pytest.raises(ValueError, match="time columns differ"):
        measure.read_wrdata(garble(tmp_path, MULTI, 40, shift), NAMES)


# crossings, pulse widths, periods

EDGES = [1.0, 1.3, 2.0, 2.8, 3.0, 3.1]


def test_crossings_rise_fall():
    t, v = clock(EDGES)
    assert np.allclose(measure.crossings(t, v, 0.9, "rise"), [1.0, 2.0, 3.0])
    assert np.allclose(measure.crossings(t, v, 0.9, "fall"), [1.3, 2.8, 3.1])


def test_crossings_off_centre_level():
    # 0.45 V is a quarter up each 0.1 ramp
    t, v = clock(EDGES)
    assert np.allclose(measure.crossings(t, v, 0.45, "rise"), [0.975, 1.975, 2.975])
    assert np.allclose(measure.crossings(t, v, 0.45, "fall"), [1.325, 2.825, 3.125])


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.9, 1.8, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.9, "rise"), [1.0])
    assert np.allclose(measure.crossings(t, v, 0.9, "fall"), [2.5])


def test_crossings_none():
    t = np.linspace(0, 1, 11)
    assert len(measure.crossings(t, np.zeros(11), 0.9, "rise")) == 0


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.8]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.8]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 1.8]),
    ([0.0], [0.0]),
    ([], []),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.8]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 1.8]),
    ([[0.0, 1.0]], [[0.0, 1.8]]),
])
def test_crossings_garbled(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.9, "rise")


def test_crossings_bad_edge_and_level():
    t, v = clock(EDGES)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.9, "up")
    with pytest.raises(ValueError):
        measure.crossings(t, v, float("nan"), "rise")


def test_pulse_widths_start_low():
    t, v = clock(EDGES)
    high, low = measure.pulse_widths(t, v, 0.9)
    assert np.allclose(high, [0.3, 0.8, 0.1])
    assert np.allclose(low, [0.7, 0.2])


def test_pulse_widths_start_high():
    t, v = clock(EDGES, start_high=True)
    high, low = measure.pulse_widths(t, v, 0.9)
    assert np.allclose(high, [0.7, 0.2])
    assert np.allclose(low, [0.3, 0.8, 0.1])


def test_pulse_widths_need_two_crossings():
    t, v = clock([1.0])
    with pytest.raises(ValueError, match="no whole pulse"):
        measure.pulse_widths(t, v, 0.9)


def test_periods():
    t, v = clock(EDGES)
    assert np.allclose(measure.periods(t, v, 0.9), [1.0, 1.0])
    assert np.allclose(measure.periods(t, v, 0.9, "fall"), [1.5, 0.3])


def test_periods_need_two_edges():
    t, v = clock([1.0, 1.5])
    with pytest.raises(ValueError, match="no whole period"):
        measure.periods(t, v, 0.9)
    with pytest.raises(ValueError):
        measure.periods(t, v, 0.9, "falling")


# phase error

T = 5 * NS
TAP0 = np.arange(10) * T + 3 * NS


def test_phase_error_short_line_negative():
    tap8 = TAP0 + T - 30 * PS
    assert np.allclose(measure.phase_errors(tap8, TAP0, 0), -30 * PS, atol=1e-6 * PS, rtol=0)


def test_phase_error_long_line_positive():
    tap8 = TAP0 + T + 40 * PS
    e = measure.phase_errors(tap8, TAP0, 0)
    assert len(e) == 9
    assert np.allclose(e, 40 * PS, atol=1e-6 * PS, rtol=0)


def test_phase_error_follows_edge_index():
    d = np.array([-30, 10, 50, -5]) * PS
    tap8 = TAP0[:4] + T + d
    assert np.allclose(measure.phase_errors(tap8, TAP0, 0), d, atol=1e-6 * PS, rtol=0)


def test_phase_error_offset():
    d = np.array([-30, 10, 50]) * PS
    tap8 = TAP0[2:5] + T + d
    assert np.allclose(measure.phase_errors(tap8, TAP0, 2), d, atol=1e-6 * PS, rtol=0)
    # tap8[0] lands before tap0[4]
    with pytest.raises(ValueError, match="precedes"):
        measure.phase_errors(tap8, TAP0, 4)


def test_phase_error_pairs_limited_by_tap0():
    tap8 = TAP0 + T - 30 * PS
    assert len(measure.phase_errors(tap8, TAP0[:5], 0)) == 4
    assert len(measure.phase_errors(tap8[2:], TAP0[:5], 2)) == 2
    with pytest.raises(ValueError, match="following"):
        measure.phase_errors(tap8[2:], TAP0[:3], 2)


@pytest.mark.parametrize("tap8, tap0, offset", [
    ([], TAP0, 0),
    (TAP0 + T, [], 0),
    (TAP0 + T, TAP0, -1),
    (TAP0 + T, TAP0, 0.0),
    (TAP0 + T, TAP0, None),
    (np.r_[TAP0[:3] + T, np.nan], TAP0, 0),
    (TAP0[::-1] + T, TAP0, 0),
    (TAP0 + T, TAP0[::-1], 0),
])
def test_phase_error_garbled(tap8, tap0, offset):
    with pytest.raises(ValueError):
        measure.phase_errors(tap8, tap0, offset)


# supply power

def test_power_constant_current_sign():
    t = np.linspace(0, 10 * NS, 11)
    assert measure.average_power(t, np.full(11, -1e-3), 1.8, 0, 10 * NS) == pytest.approx(1.8e-3)
    assert measure.average_power(t, np.full(11, 1e-3), 1.8, 0, 10 * NS) == pytest.approx(-1.8e-3)


def test_power_trapezoid_partial_window():
    # mean of -i over [0.5, 2.5] is 1.75 mA
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    i = np.array([0.0, -2.0, -2.0, 0.0]) * 1e-3
    p = measure.average_power(t, i, 1.8, 0.5 * NS, 2.5 * NS)
    assert p == pytest.approx(1.8 * 1.75e-3, rel=1e-12)


def test_power_window_between_samples():
    t = np.array([0.0, 1.0, 2.0]) * NS
    i = np.array([0.0, -2.0, 0.0]) * 1e-3
    p = measure.average_power(t, i, 1.0, 0.25 * NS, 0.75 * NS)
    assert p == pytest.approx(1.0e-3, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [
    (-1 * NS, 5 * NS),
    (1 * NS, 11 * NS),
    (5 * NS, 5 * NS),
    (6 * NS, 5 * NS),
    (float("nan"), 5 * NS),
])
def test_power_bad_window(t0, t1):
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ValueError, match="window"):
        measure.average_power(t, np.full(11, -1e-3), 1.8, t0, t1)


def test_power_garbled():
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(10, -1e-3), 1.8, 0, 5 * NS)
    with pytest.raises(ValueError):
        measure.average_power(t, np.r_[np.full(10, -1e-3), np.nan], 1.8, 0, 5 * NS)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(11, -1e-3), float("nan"), 0, 5 * NS)


# lock

def lock_run(last16, vctl_last16=None, lead=(-2 * NS, -1 * NS, -0.5 * NS, 200 * PS)):
    e = np.r_[lead, np.asarray(last16, dtype=float) * PS]
    v = np.r_[np.linspace(1.8, 0.95, len(lead)),
              np.full(16, 0.9) if vctl_last16 is None else vctl_last16]
    return e, v


def test_lock_ignores_earlier_cycles():
    e, v = lock_run(np.tile([10.0, -30.0], 8))
    locked, mean_abs = measure.locked_check(e, v)
    assert locked
    assert mean_abs == pytest.approx(20 * PS, rel=1e-12)


@pytest.mark.parametrize("worst", [60.0, -60.0])
@pytest.mark.parametrize("place", [0, 15])
def test_lock_error_outside(worst, place):
    last = np.full(16, 5.0)
    last[place] = worst
    e, v = lock_run(last)
    assert not measure.locked_check(e, v)[0]


@pytest.mark.parametrize("pair", [(49.0, -51.0), (-51.0, 49.0), (51.0, -49.0), (-49.0, 51.0)])
def test_lock_worst_in_both_orders(pair):
    e, v = lock_run(np.r_[np.zeros(14), pair])
    assert not measure.locked_check(e, v)[0]
    e, v = lock_run(np.r_[np.zeros(14), 49.0, -49.0])
    assert measure.locked_check(e, v)[0]


def test_lock_vctl_span():
    flat = np.full(16, 0.9)
    for span, expect in ((4e-3, True), (6e-3, False)):
        for sign in (1, -1):
            vctl = flat.copy()
            vctl[3] += sign * span / 2
            vctl[12] -= sign * span / 2
            e, v = lock_run(np.zeros(16), vctl)
            assert measure.locked_check(e, v)[0] is expect, (span, sign)


def test_lock_tolerances():
    e, v = lock_run(np.full(16, 20.0))
    assert measure.locked_check(e, v)[0]
    assert not measure.locked_check(e, v, tol_ps=10.0)[0]
    vctl = np.linspace(0.9, 0.902, 16)
    e, v = lock_run(np.zeros(16), vctl)
    assert measure.locked_check(e, v)[0]
    assert not measure.locked_check(e, v, tol_v=1e-3)[0]


def test_lock_garbled():
    e, v = lock_run(np.zeros(16))
    with pytest.raises(ValueError, match="lock needs 16"):
        measure.locked_check(np.zeros(15), np.zeros(15))
    with pytest.raises(ValueError):
        measure.locked_check(e, v[:-1])
    with pytest.raises(ValueError):
        measure.locked_check(np.r_[e[:-1], np.nan], v)
    with pytest.raises(ValueError):
        measure.locked_check(e, np.r_[v[:-1], np.nan])
    with pytest.raises(ValueError):
        measure.locked_check([], [])


# signed mean, level in a window, shortest phases

def test_signed_mean_last_sixteen():
    e = np.r_[[-900.0, 400.0], np.tile([10.0, -30.0], 8)] * PS
    assert measure.signed_mean(e) == pytest.approx(-10 * PS, rel=1e-12)
    assert measure.signed_mean(-e) == pytest.approx(10 * PS, rel=1e-12)
    assert measure.signed_mean(2 * e) == pytest.approx(-20 * PS, rel=1e-12)


def test_signed_mean_garbled():
    with pytest.raises(ValueError, match="needs 16"):
        measure.signed_mean(np.zeros(15))
    with pytest.raises(ValueError):
        measure.signed_mean(np.r_[np.zeros(15), np.nan])
    with pytest.raises(ValueError):
        measure.signed_mean(np.zeros((16, 2)))


def test_drift_known_slope_both_signs():
    ramp = np.r_[[-500.0, 300.0], 20.0 + 0.5 * np.arange(16)] * PS
    assert measure.drift_per_cycle(ramp) == pytest.approx(0.5 * PS, rel=1e-9)
    assert measure.drift_per_cycle(-ramp) == pytest.approx(-0.5 * PS, rel=1e-9)
    # alternating +-10 ps: the least-squares slope is -80/340 ps a cycle
    assert measure.drift_per_cycle(np.tile([10.0, -10.0], 8) * PS) == pytest.approx(
        -80.0 / 340.0 * PS, rel=1e-9)


def test_drift_of_a_decay_reads_its_slope():
    # e[n] = 120 ps (1 - 0.1)^n: the last 16 of 40 cycles fall by about a tenth of the error
    e = 120.0 * 0.9 ** np.arange(40) * PS
    tail = e[-16:]
    assert measure.drift_per_cycle(e) == pytest.approx(-0.1 * np.mean(tail) / 0.9 ** 0.5, rel=0.15)
    assert abs(measure.drift_per_cycle(np.full(16, 7.0 * PS))) < 1e-6 * PS


def test_drift_garbled():
    with pytest.raises(ValueError, match="needs 16"):
        measure.drift_per_cycle(np.zeros(15))
    with pytest.raises(ValueError):
        measure.drift_per_cycle(np.r_[np.zeros(15), np.inf])


PULSE_T = np.array([0.0, 10.0, 10.1, 12.0, 12.1, 30.0]) * NS
PULSE_V = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])


@pytest.mark.parametrize("t0, t1, expect", [
    (0.0, 30.0, True),
    (11.0, 11.5, True),
    (0.0, 10.0, False),
    (12.2, 30.0, False),
    (12.0, 20.0, True),
    (0.0, 10.04, False),
    (0.0, 10.06, True),
])
def test_high_in_window(t0, t1, expect):
    assert measure.high_in(PULSE_T, PULSE_V, 0.9, t0 * NS, t1 * NS) is expect


def test_high_in_level():
    assert measure.high_in(PULSE_T, PULSE_V * 0.45, 0.9, 0, 30 * NS) is False
    assert measure.high_in(PULSE_T, PULSE_V * 0.5, 0.9, 0, 30 * NS) is True


@pytest.mark.parametrize("t0, t1", [(-1.0, 5.0), (5.0, 31.0), (5.0, 5.0), (6.0, 5.0)])
def test_high_in_bad_window(t0, t1):
    with pytest.raises(ValueError, match="window"):
        measure.high_in(PULSE_T, PULSE_V, 0.9, t0 * NS, t1 * NS)


def test_high_in_garbled():
    with pytest.raises(ValueError):
        measure.high_in(PULSE_T, PULSE_V[:-1], 0.9, 0, 5 * NS)
    with pytest.raises(ValueError):
        measure.high_in(PULSE_T, np.r_[PULSE_V[:-1], np.nan], 0.9, 0, 5 * NS)
    with pytest.raises(ValueError):
        measure.high_in(PULSE_T, PULSE_V, float("nan"), 0, 5 * NS)


MIN_EDGES = [1.0, 1.6, 2.0, 2.3, 3.0, 3.6, 4.0, 4.8, 5.0, 5.6]


def test_min_phases_known():
    t, v = clock(MIN_EDGES)
    high, low = measure.min_phases(t, v, 0.9, 0.0, 6.5)
    assert high == pytest.approx(0.3)
    assert low == pytest.approx(0.2)


def test_min_phases_both_orders():
    # shortest high first and last, shortest low first and last
    t, v = clock([1.0, 1.2, 2.0, 2.6, 3.0, 3.5, 3.65, 4.0])
    assert measure.min_phases(t, v, 0.9, 0.0, 4.5) == pytest.approx((0.2, 0.15))
    t, v = clock([1.0, 1.5, 1.65, 2.0, 3.0, 3.2, 4.0, 4.6])
    assert measure.min_phases(t, v, 0.9, 0.0, 5.0) == pytest.approx((0.2, 0.15))


def test_min_phases_swapped_polarity():
    t, v = clock(MIN_EDGES, start_high=True)
    high, low = measure.min_phases(t, v, 0.9, 0.0, 6.5)
    assert high == pytest.approx(0.2)
    assert low == pytest.approx(0.3)


def test_min_phases_only_whole_phases_in_window():
    # the 0.3 high phase from 2.0 and the 0.2 low phase from 4.8 are cut by the window
    t, v = clock(MIN_EDGES)
    high, low = measure.min_phases(t, v, 0.9, 2.1, 4.9)
    assert high == pytest.approx(0.6)
    assert low == pytest.approx(0.4)


def test_min_phases_need_both_levels():
    t, v = clock(MIN_EDGES)
    with pytest.raises(ValueError):
        measure.min_phases(t, v, 0.9, 2.5, 3.8)
    with pytest.raises(ValueError):
        measure.min_phases(t, v, 0.9, 2.5, 3.2)
    t = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        measure.min_phases(t, np.zeros(11), 0.9, 0.0, 10.0)


def test_min_phases_garbled():
    t, v = clock(MIN_EDGES)
    with pytest.raises(ValueError):
        measure.min_phases(t, v, 0.9, 3.0, 2.0)
    with pytest.raises(ValueError):
        measure.min_phases(t, v[:-1], 0.9, 0.0, 6.5)
    with pytest.raises(ValueError):
        measure.min_phases(t, np.r_[v[:-1], np.nan], 0.9, 0.0, 6.5)
    with pytest.raises(ValueError):
        measure.min_phases(t, v, 0.9, 0.0, 7.0)
