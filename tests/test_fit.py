import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# The package comes first: bench/model.py, the bench, has the same name and is loaded by path.
from model import fit  # noqa: E402
from model.fit import FitError  # noqa: E402

import line  # noqa: E402
import measure  # noqa: E402
import spiceinit  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

VDD = 1.8
NS = 1e-9
EDGE = 20e-12


def square(t, rises, falls, vdd=VDD):
    """0 to vdd pulses with straight edges EDGE long, crossing vdd/2 at the given times."""
    v = numpy.zeros_like(t)
    for r, f in zip(rises, falls):
        up = numpy.clip((t - r) / EDGE + 0.5, 0, 1)
        down = numpy.clip((t - f) / EDGE + 0.5, 0, 1)
        v += vdd * (up - down)
    return v


# arithmetic

def test_pchip_through_points_and_monotone():
    x = numpy.array([0.5, 0.7, 1.0, 1.8])
    y = numpy.log([8.0, 4.8, 3.3, 3.1])
    at = numpy.linspace(0.5, 1.8, 60)
    f = fit.pchip(x, y, at)
    assert numpy.allclose(fit.pchip(x, y, x), y)
    assert numpy.all(numpy.diff(f) <= 1e-12)


def test_pchip_straight_line_exact():
    x = numpy.array([0.0, 0.3, 1.0, 2.0])
    assert numpy.allclose(fit.pchip(x, 2 * x + 1, [0.15, 1.5]), [1.3, 4.0])


def test_pchip_outside_or_unsorted_fails():
    with pytest.raises(FitError):
        fit.pchip([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [2.5])
    with pytest.raises(FitError):
        fit.pchip([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])


def test_extrap_straight_past_both_ends_in_any_order():
    xs, ys = [1.0, 2.0, 3.0], [10.0, 20.0, 25.0]
    assert fit.extrap([0.5], xs, ys)[0] == pytest.approx(5.0)
    assert fit.extrap([2.5], xs, ys)[0] == pytest.approx(22.5)
    assert fit.extrap([4.0], xs, ys)[0] == pytest.approx(30.0)
    assert fit.extrap([4.0], xs[::-1], ys[::-1])[0] == pytest.approx(30.0)
    with pytest.raises(FitError):
        fit.extrap([1.0], [1.0, 1.0], [1.0, 2.0])


# ngspice

def test_runner_counts_and_catches_errors(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    runner = fit.Runner(tmp_path)
    runner.run("ok", "ok\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n")
    assert (tmp_path / ".spiceinit").read_text() == spiceinit.SETTINGS
    assert "ok" in runner.runs and runner.cpu_s >= 0
    with pytest.raises(FitError):
        runner.run("bad", "bad\nv1 a 0 1\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n")


def test_read_cpu(tmp_path):
    (tmp_path / "fit_cpu.txt").write_text("line 40.00\npump 20.50\ntotal 60.50\n")
    assert fit.read_cpu(tmp_path) == pytest.approx(60.5)
    (tmp_path / "fit_cpu.txt").write_text("line 40.00\n")
    with pytest.raises(FitError):
        fit.read_cpu(tmp_path)
    with pytest.raises(FitError):
        fit.read_cpu(tmp_path / "none")


# window comparators

def test_trips_from_log():
    log = "\n".join(f"trip_{c} = {0.5 + k / 10}" for k, c in enumerate(fit.COMPARATORS))
    assert fit.trips_from_log(log)["acc_lo"] == pytest.approx(0.6)
    with pytest.raises(FitError):
        fit.trips_from_log(log.replace("trip_win_hi", "trip_win_x"))


def test_trip_deck_compares_without_redirection():
    deck = fit.trip_deck(VDD, "h.spice", "n.spice")
    control = deck[deck.index(".control"):]
    # ">" in a control line writes a file in ngspice
    assert ">" not in control
    assert control.count("repeat") == 4


TRIPS = {"win_lo": 0.60, "acc_lo": 0.72, "acc_hi": 1.04, "win_hi": 1.20}


def hold_waves(flip_offsets):
    """Comparator outputs over the holds, each flipping where the offset of its hold is
    flip_offsets[(name, rising)], or never for None."""
    points, windows = fit.hold_schedule(TRIPS)
    t = numpy.linspace(0, points[-1][0], 40001)
    waves = {}
    for name in fit.COMPARATORS:
        v = numpy.zeros_like(t)
        mine = [w for w in windows if w[0] == name]
        state = not fit.HIGH_ABOVE[name]       # below the trip: high only for win_lo, acc_lo
        # before the ladders, vctl is below every trip
        v[:] = VDD * state
        for _, rising, steps in mine:
            want = fit.HIGH_ABOVE[name] == rising
            flip = flip_offsets.get((name, rising))
            ladder_start = steps[0][1] - fit.HOLD_SETTLE_NS * NS
            v[t >= ladder_start] = VDD * (not want)
            for offset, start, end in steps:
                if flip is not None and offset >= flip - 1e-12:
                    v[t >= start + 50 * NS] = VDD * want
                    break
            # past the ladder vctl is far beyond the trip
            v[t >= steps[-1][2] + 5 * NS] = VDD * want
        waves[f"v({name})"] = v
    return t, waves


def test_hold_offsets_known_both_sides():
    flips = {(c, r): 0.003 for c in fit.COMPARATORS for r in (True, False)}
    flips[("win_lo", True)] = 0.001
    t, waves = hold_waves(flips)
    got = fit.hold_offsets(t, waves, TRIPS, VDD)
    assert got[("win_lo", True)] == pytest.approx(0.0005)
    assert got[("acc_hi", False)] == pytest.approx(0.002)


def test_hold_that_never_flips_fails():
    flips = {(c, r): 0.001 for c in fit.COMPARATORS for r in (True, False)}
    flips[("acc_hi", True)] = None
    t, waves = hold_waves(flips)
    with pytest.raises(FitError):
        fit.hold_offsets(t, waves, TRIPS, VDD)


def test_hold_already_past_fails():
    flips = {(c, r): 0.001 for c in fit.COMPARATORS for r in (True, False)}
    t, waves = hold_waves(flips)
    waves["v(win_hi)"][:] = VDD
    with pytest.raises(FitError):
        fit.hold_offsets(t, waves, TRIPS, VDD)


def test_hold_schedule_levels():
    points, windows = fit.hold_schedule(TRIPS)
    times = [p[0] for p in points]
    assert all(b >= a for a, b in zip(times, times[1:]))
    for name, rising, steps in windows:
        for offset, start, end in steps:
            level = numpy.interp((start + end) / 2, times, [p[1] for p in points])
            want = TRIPS[name] + (offset if rising else -offset)
            assert level == pytest.approx(want)


# line: schedule and deck

def test_prior_between_bands_and_unknown_corner():
    d0, d7 = fit.prior_ns("tt", 0, 0.40), fit.prior_ns("tt", 7, 0.40)
    assert fit.prior_ns("tt", 4, 0.40) == pytest.approx(d0 + (d7 - d0) * 4 / 7)
    assert fit.prior_ns("tt", 0, 0.40, scale=1.4) == pytest.approx(1.4 * d0)
    with pytest.raises(FitError):
        fit.prior_ns("sf", 0, 0.4)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_schedule_structure(corner):
    edges, changes = fit.line_schedule(corner)
    starts = [e.edge for e in edges]
    assert all(b > a for a, b in zip(starts, starts[1:]))
    # pulses never overlap
    assert all(e.edge + e.high < n.edge for e, n in zip(edges, edges[1:]))
    measured = [(e.band, e.share, e.whole) for e in edges if e.measured]
    assert len(measured) == len(set(measured))
    whole = {(b, s) for b, s, w in measured if w}
    assert {s for b, s in whole if b == 0} == {p[0] for p in fit.LINE_PLAN}
    assert {b for b, s, w in measured if s == 1.0} == {0, 1, 2, 4, 7}
    # no change while a measured edge is in its window
    for e in edges:
        if e.measured:
            assert not any(e.edge < c.at < e.end for c in changes)
    # every band change leaves LEAD_NS before the next edge of that band
    for c in changes[2:]:
        nxt = min((e for e in edges if e.edge > c.at), key=lambda e: e.edge)
        assert nxt.edge - c.at >= min(fit.LEAD_NS, fit.GAP_NS / 2) - 1e-9


def test_change_pwl_holds_values():
    changes = [fit.Change(0.0, 0.4, 0, 0.02), fit.Change(1.0, 0.4, 0), fit.Change(5.0, 0.58, 7)]
    text = fit.change_pwl(changes, lambda c: c.share * VDD - c.below_v)
    assert text.startswith("pwl(0.0000n 0.70000")
    assert "5.0100n 1.04400" in text


def test_line_deck_swaps_sources():
    edges, changes = fit.line_schedule("tt")
    deck = fit.line_deck(edges, changes, VDD, "h.spice", "n.spice")
    assert deck.count(f"Vctl ctl_src vss pwl(0.0000n {0.38 * VDD - fit.BIAS_STEP_V:.5f}") == 1
    assert f"Rctl ctl_src vctl {fit.R_CTL_LINE}" in deck
    assert "bypass=1" in deck


def test_line_deck_garbled_fails(monkeypatch):
    edges, changes = fit.line_schedule("tt")
    monkeypatch.setattr(line, "deck", lambda *a, **k: "title\nRctl ctl_src vctl 1\n.end\n")
    with pytest.raises(FitError):
        fit.line_deck(edges, changes, VDD, "h.spice", "n.spice")


# line: measurements

def line_run(stage_ns, share=0.5, skip_tap8=False, late=0.0, vctl_off=0.0):
    """Three edges: one unmeasured and one measured through the whole line at band 0, one
    timed over two stages at band 3, each stage stage_ns[band] long."""
    edges = [
        fit.LineEdge(0, share, 1.0, 5.0, 13.0),
        fit.LineEdge(0, share, 13.0, 5.0, 25.0, True, True),
        fit.LineEdge(3, share, 26.0, 2.0, 31.0, True, False),
    ]
    t = numpy.linspace(0, 32 * NS, 64001)
    waves = {}
    for k in (0, 1, 2, 8):
        rises, falls = [], []
        for e in edges:
            d = stage_ns[e.band]
            r = (e.edge + 0.3 + k * d) * NS
            if k == 8 and e.band == 3:
                continue
            if k == 8 and skip_tap8 and e.measured:
                continue
            shift = late * NS if k == 8 and e.measured else 0.0
            rises.append(r + shift)
            falls.append(r + shift + e.high * NS)
        waves[f"v(tap_p{k})"] = square(t, rises, falls)
    waves["v(vctl)"] = numpy.full_like(t, share * VDD + vctl_off)
    waves["v(vbp)"] = numpy.full_like(t, 0.5)
    return t, waves, edges


def test_line_delays_known():
    t, waves, edges = line_run({0: 0.4, 3: 0.6})
    found = fit.line_delays(t, waves, edges, VDD)
    assert found[(0, 0.5, True)] == pytest.approx(3.2, abs=1e-3)
    assert found[(0, 0.5, False)] == pytest.approx(0.8, abs=1e-3)
    assert found[(3, 0.5, False)] == pytest.approx(1.2, abs=1e-3)


def test_line_delays_lost_edge_fails():
    t, waves, edges = line_run({0: 0.4, 3: 0.6}, skip_tap8=True)
    with pytest.raises(FitError):
        fit.line_delays(t, waves, edges, VDD)


def test_line_delays_late_edge_fails():
    t, waves, edges = line_run({0: 0.4, 3: 0.6}, late=9.0)
    with pytest.raises(FitError):
        fit.line_delays(t, waves, edges, VDD)


def test_line_delays_wrong_vctl_fails():
    t, waves, edges = line_run({0: 0.4, 3: 0.6}, vctl_off=5e-3)
    with pytest.raises(FitError):
        fit.line_delays(t, waves, edges, VDD)


def test_line_delays_missing_wave_fails():
    t, waves, edges = line_run({0: 0.4, 3: 0.6})
    del waves["v(tap_p1)"]
    with pytest.raises(FitError):
        fit.line_delays(t, waves, edges, VDD)


def detector_waves(t, waves, edges, ref_ns, fb_ns, drop_fb=False):
    """pd_ref ref_ns after every tap0 rise and pd_fb fb_ns after every tap8 rise."""
    half = VDD / 2
    for tap, name, lag in (("v(tap_p0)", "v(pd_ref)", ref_ns), ("v(tap_p8)", "v(pd_fb)", fb_ns)):
        rises = measure.crossings(t, waves[tap], half, "rise")
        falls = measure.crossings(t, waves[tap], half, "fall")
        if drop_fb and name == "v(pd_fb)":
            rises, falls = rises[:-1], falls[:-1]
        waves[name] = square(t, list(rises + lag * NS), list(falls + lag * NS))
    return waves


@pytest.mark.parametrize("ref_ns, fb_ns, skew_ps", [(0.14, 0.152, 12.0), (0.152, 0.14, -12.0),
                                                    (0.1, 0.3, 200.0)])
def test_detector_skew_known_both_signs(ref_ns, fb_ns, skew_ps):
    t, waves, edges = line_run({0: 0.4, 3: 0.6})
    found = fit.line_delays(t, waves, edges, VDD)
    detector_waves(t, waves, edges, ref_ns, fb_ns)
    assert fit.detector_skew_ps(t, waves, edges, found, VDD) == pytest.approx(skew_ps, abs=0.5)


def test_detector_skew_missing_edge_or_wave_fails():
    t, waves, edges = line_run({0: 0.4, 3: 0.6})
    found = fit.line_delays(t, waves, edges, VDD)
    detector_waves(t, waves, edges, 0.14, 0.15, drop_fb=True)
    with pytest.raises(FitError):
        fit.detector_skew_ps(t, waves, edges, found, VDD)
    del waves["v(pd_fb)"]
    with pytest.raises(FitError):
        fit.detector_skew_ps(t, waves, edges, found, VDD)


def test_detector_skew_late_edge_fails():
    t, waves, edges = line_run({0: 0.4, 3: 0.6})
    found = fit.line_delays(t, waves, edges, VDD)
    detector_waves(t, waves, edges, 0.14, fit.DETECTOR_AFTER_NS + 0.1)
    with pytest.raises(FitError):
        fit.detector_skew_ps(t, waves, edges, found, VDD)


def first_order(t, t_step, v0, v1, tau):
    return numpy.where(t < t_step, v0, v1 + (v0 - v1) * numpy.exp(-(t - t_step) / tau))


def test_elmore_of_first_order():
    t = numpy.linspace(0, 40 * NS, 40001)
    v = first_order(t, 1 * NS, 0.5, 0.52, 2 * NS)
    assert fit.elmore(t, v, 1 * NS, 39 * NS) == pytest.approx(2 * NS, rel=1e-3)
    falling = first_order(t, 1 * NS, 0.52, 0.5, 2 * NS)
    assert fit.elmore(t, falling, 1 * NS, 39 * NS) == pytest.approx(2 * NS, rel=1e-3)


def test_bias_tau_is_vbp_behind_vctl():
    t = numpy.linspace(0, (fit.BIAS_STEP_NS + fit.BIAS_WINDOW_NS) * NS, 40001)
    step = fit.BIAS_STEP_NS * NS
    waves = {"v(vctl)": first_order(t, step, 0.70, 0.72, 0.1 * NS),
             "v(vbp)": first_order(t, step, 0.60, 0.58, 1.5 * NS)}
    assert fit.bias_tau_ns(t, waves) == pytest.approx(1.4, rel=0.02)
    waves["v(vbp)"] = first_order(t, step, 0.60, 0.58, 0.05 * NS)
    with pytest.raises(FitError):
        fit.bias_tau_ns(t, waves)


def test_elmore_no_step_fails():
    t = numpy.linspace(0, 20 * NS, 2001)
    with pytest.raises(FitError):
        fit.elmore(t, numpy.full_like(t, 0.5), 1 * NS, 19 * NS)


# line: fit

def test_band_weights_additive_bits():
    two = {b: 0.8 + 0.16 * b for b in (0, 1, 2, 4, 7)}
    assert fit.band_weights(two) == pytest.approx([b / 7 for b in range(8)])


def test_band_weights_bits_shrink_together():
    # one-bit shares 0.15, 0.30, 0.59 sum to 1.04: two bits keep 1 - beta of their sum
    two = {0: 1.0, 1: 1.15, 2: 1.30, 4: 1.59, 7: 2.0}
    w = fit.band_weights(two)
    beta = (1 - 1 / 1.04) / 2
    assert w[4] == pytest.approx(0.59)
    assert w[6] == pytest.approx(0.89 * (1 - beta))
    assert w[7] == pytest.approx(1.0)


def test_band_weights_out_of_order_or_missing_fails():
    with pytest.raises(FitError):
        fit.band_weights({0: 1.0, 1: 1.30, 2: 1.15, 4: 1.59, 7: 2.0})
    with pytest.raises(FitError):
        fit.band_weights({0: 1.0, 1: 1.15, 2: 1.30, 7: 2.0})


def synthetic_line(vdd=VDD):
    """found of line_delays for d0 = 2.6 + 0.9 / (v - 0.25), a span of 2.4 (d0 - 1.4) and
    band weights 0.15 b, with two stages a quarter of the whole line."""
    def d0(v):
        return 2.6 + 0.9 / (v - 0.25)

    weights = [0.0, 0.15, 0.3, 0.45, 0.55, 0.7, 0.85, 1.0]
    found = {}
    for share, bands, _ in fit.LINE_PLAN:
        v = round(share * vdd, 4)
        for band, whole in bands:
            span = 2.4 * (d0(v) - 1.4)
            whole_ns = d0(v) + weights[band] * span
            found[(band, share, True)] = whole_ns
            found[(band, share, False)] = whole_ns / 4
    v = vdd
    for band in fit.WEIGHT_PATH:
        found[(band, 1.0, False)] = (d0(v) + weights[band] * 2.4 * (d0(v) - 1.4)) / 4
    return found, d0, weights


def test_line_fit_recovers_the_form():
    found, d0, weights = synthetic_line()
    grid = fit.grid_volts(VDD)
    table, got = fit.line_fit(found, VDD, grid)
    assert got == pytest.approx(weights)
    for i, v in enumerate(grid):
        want0 = d0(v)
        assert table[0][i] == pytest.approx(want0, rel=0.02)
        assert table[7][i] == pytest.approx(want0 + 2.4 * (want0 - 1.4), rel=0.02)
    # exact where measured
    i = grid.index(round(0.38 * VDD, 4))
    assert table[7][i] == pytest.approx(found[(7, 0.38, True)])
    assert table[4][i] == pytest.approx(d0(grid[i]) + weights[4] * 2.4 * (d0(grid[i]) - 1.4))


def test_line_fit_too_few_points_fails():
    found, _, _ = synthetic_line()
    del found[(7, 1.0, True)]
    found.pop((7, 0.38, True))
    with pytest.raises(FitError):
        fit.line_fit(found, VDD, fit.grid_volts(VDD))


# pump: runs and deck

def test_pump_runs_layout():
    runs = {r.name: r for r in fit.pump_runs(VDD)}
    assert [p.skew_ns for p in runs["pump_b0"].pairs] == [0.0, fit.PUMP_SKEW_NS, -fit.PUMP_SKEW_NS]
    assert [p.skew_ns for p in runs["pump_b7"].pairs] == [0.0, fit.PUMP_SKEW_NS]
    assert runs["pump_l1"].level == pytest.approx(fit.PUMP_LEVELS[1] * VDD)
    for run in runs.values():
        for p in run.pairs:
            assert p.ref_ns - p.fb_ns == pytest.approx(-p.skew_ns)


def test_pulse_points_inverted_and_overlap_fails():
    pts = fit.pulse_points([1.0, 3.0], VDD)
    assert pts[0] == (0.0, VDD)
    assert numpy.interp(1.2e-9, *zip(*pts)) == pytest.approx(0.0)
    with pytest.raises(FitError):
        fit.pulse_points([1.0, 1.2], VDD)


def test_band_points_change_ahead_of_pair():
    pairs = [fit.Pair(0, 2.0, 0.0), fit.Pair(5, 10.0, 0.0)]
    pts = fit.band_points(pairs, 0, VDD)
    t, v = zip(*pts)
    assert numpy.interp(2e-9, t, v) == pytest.approx(VDD)       # bit low: source high
    assert numpy.interp(9.9e-9, t, v) == pytest.approx(0.0)
    assert numpy.interp((10 - fit.PUMP_BAND_LEAD_NS - 0.05) * 1e-9, t, v) == pytest.approx(VDD)


def test_pump_deck_one_transient_per_run():
    runs = fit.pump_runs(VDD)
    deck = fit.pump_deck(runs, VDD, "h.spice", "n.spice")
    assert deck.count("\ntran ") == len(runs)
    assert deck.count("alter vset dc=") == len(runs)
    assert ".nodeset v(pd_ref)=0" in deck


# pump: measurements

def pump_waves(run, steps, drift=0.0, level=0.9, missing=None, swap=None):
    """vctl stepping by steps[k] during pair k, and the two flop outputs."""
    stop = run.stop_ns * NS
    t = numpy.linspace(0, stop, 20001)
    v = level + drift * t
    ups, dns = [], []
    for k, (pair, dv) in enumerate(zip(run.pairs, steps)):
        up = (pair.ref_ns + 0.3) * NS
        dn = (pair.fb_ns + 0.3) * NS
        if swap == k:
            up, dn = dn, up
        end = max(up, dn) + 0.5 * NS
        v += dv * numpy.clip((t - min(up, dn)) / (end - min(up, dn)), 0, 1)
        if missing != k:
            ups.append((up, end))
        dns.append((dn, end))
    waves = {"v(vctl)": v,
             "v(xdut.up)": square(t, [a for a, _ in ups], [b for _, b in ups]),
             "v(xdut.dn)": square(t, [a for a, _ in dns], [b for _, b in dns])}
    return t, waves


def test_pair_steps_known_both_signs_with_drift():
    run = [r for r in fit.pump_runs(VDD) if r.name == "pump_b0"][0]
    steps = [-0.4e-3, 11.2e-3, -12.1e-3]
    t, waves = pump_waves(run, steps, drift=-2e5)     # 0.2 mV/ns of leakage
    got = fit.pair_results(t, waves, run, VDD)
    assert [r.dv for r in got] == pytest.approx(steps, abs=2e-6)
    assert [r.skew_ns for r in got] == [p.skew_ns for p in run.pairs]


def test_pair_missing_pulse_fails():
    run = [r for r in fit.pump_runs(VDD) if r.name == "pump_b0"][0]
    t, waves = pump_waves(run, [0, 0.01, -0.01], missing=1)
    with pytest.raises(FitError):
        fit.pair_results(t, waves, run, VDD)


def test_pair_wrong_pulse_first_fails():
    run = [r for r in fit.pump_runs(VDD) if r.name == "pump_b0"][0]
    t, waves = pump_waves(run, [0, 0.01, -0.01], swap=2)
    with pytest.raises(FitError):
        fit.pair_results(t, waves, run, VDD)


def test_pair_run_cut_short_fails():
    run = [r for r in fit.pump_runs(VDD) if r.name == "pump_b0"][0]
    t, waves = pump_waves(run, [0, 0.01, -0.01])
    keep = t < run.stop_ns * NS * 0.9
    with pytest.raises(FitError):
        fit.pair_results(t[keep], {k: w[keep] for k, w in waves.items()}, run, VDD)


def test_offset_sign_and_size():
    # net DN at zero skew: UP must win by the step, so the error sits late
    assert fit.offset_ps(-0.46e-3, 0.023, 0.020) == pytest.approx(20.0)
    assert fit.offset_ps(0.40e-3, 0.023, 0.020) == pytest.approx(-20.0)
    with pytest.raises(FitError):
        fit.offset_ps(0.1e-3, 0.0, 0.02)


def test_unit_ratio_and_degeneration():
    assert [fit.units(b) for b in range(8)] == [21, 19, 17, 15, 13, 11, 9, 7]
    assert fit.unit_ratio(7, 0.0) == pytest.approx(1 / 3)
    k = 0.024
    measured = {b: fit.unit_ratio(b, k) for b in (3, 7)}
    assert fit.degeneration(measured) == pytest.approx(k, rel=1e-3)
    assert fit.degeneration({7: fit.unit_ratio(7, 0.1)}) == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(FitError):
        fit.degeneration({0: 1.0})


def test_band0_gain_split_at_boost():
    points = {"up": [(0.5, 0.009), (0.9, 0.023), (1.26, 0.066)]}
    assert fit.band0_gain(points, "up", 0.7, 1.2) == pytest.approx(0.016)
    assert fit.band0_gain(points, "up", 1.1, 1.2) == pytest.approx(0.023 + 0.2 * 0.014 / 0.4)
    assert fit.band0_gain(points, "up", 1.8, 1.2) == pytest.approx(0.066)
    with pytest.raises(FitError):
        fit.band0_gain({"up": [(0.5, 0.01), (1.3, 0.06)]}, "up", 0.6, 1.2)


def synthetic_pump(k=0.024, boost=1.2):
    """PairResults of pump_runs from band-0 gains 0.035 (v - 0.25) V/ns below the boost and
    0.07 above, DN 0.95 of UP, and zero-skew steps -0.5 + 0.9 (1 - ratio) mV."""
    def g0(v, side):
        g = 0.07 if v >= boost else 0.035 * (v - 0.25)
        return g * (1.0 if side == "up" else 0.95)

    def zero(b):
        return (-0.5 + 0.9 * (1 - fit.unit_ratio(b, k))) * 1e-3

    results = {}
    for run in fit.pump_runs(VDD):
        got = []
        for p in run.pairs:
            r = fit.unit_ratio(p.band, k)
            side = "up" if p.skew_ns > 0 else "dn"
            dv = zero(p.band) + r * g0(run.level, side) * p.skew_ns
            got.append(fit.PairResult(p.band, p.skew_ns, run.level, dv))
        results[run.name] = got
    return results, g0, zero


def test_pump_fit_recovers_gains_and_offsets():
    results, g0, zero = synthetic_pump()
    grid = fit.grid_volts(VDD)
    got = fit.pump_fit(results, grid, 1.2)
    for b in (0, 4, 7):
        r = fit.unit_ratio(b, 0.024)
        assert got.ratio[b] == pytest.approx(r, rel=1e-3)
        for i, v in enumerate(grid):
            assert got.up[b][i] == pytest.approx(r * g0(v, "up"), rel=1e-3)
            assert got.dn[b][i] == pytest.approx(r * g0(v, "dn"), rel=1e-3)
        level = fit.PUMP_BAND_LEVEL * VDD
        want = fit.offset_ps(zero(b), r * g0(level, "up"), r * g0(level, "dn"))
        assert got.offset_ps[b] == pytest.approx(want, rel=1e-3)


def test_pump_fit_needs_two_zero_steps():
    results, _, _ = synthetic_pump()
    del results["pump_b7"]
    with pytest.raises(FitError):
        fit.pump_fit(results, fit.grid_volts(VDD), 1.2)


def test_pump_fit_negative_gain_fails():
    results, _, _ = synthetic_pump()
    run = results["pump_l0"]
    run[0] = fit.PairResult(0, run[0].skew_ns, run[0].level, -run[0].dv)
    with pytest.raises(FitError):
        fit.pump_fit(results, fit.grid_volts(VDD), 1.2)


def test_band_pump_fit_one_band():
    results, g0, zero = synthetic_pump(k=0.0)
    only = {name: [fit.PairResult(5, r.skew_ns, r.level, r.dv) for r in run if r.band == 0]
            for name, run in results.items() if name in ("pump_b0", "pump_l0", "pump_l1")}
    up, dn, offset = fit.band_pump_fit(only, fit.grid_volts(VDD), 1.2, 5)
    assert up[0] == pytest.approx(g0(fit.grid_volts(VDD)[0], "up"), rel=1e-3)
    level = fit.PUMP_BAND_LEVEL * VDD
    assert offset == pytest.approx(fit.offset_ps(zero(0), g0(level, "up"), g0(level, "dn")))


# ring

def ring_wave(periods_ns, first_ns=20.0):
    rises = numpy.cumsum([first_ns] + list(periods_ns)) * NS
    falls = rises + numpy.array(list(periods_ns) + [periods_ns[-1]]) * NS / 2
    t = numpy.linspace(0, rises[-1] + 30 * NS, 60001)
    return t, square(t, rises, falls)


def test_ring_frequency_after_start_up():
    t, v = ring_wave([90.0, 40.0, 40.0, 40.0])
    assert fit.ring_mhz(t, v, VDD, 0.0) == pytest.approx(25.0, rel=1e-3)


def test_ring_too_few_or_unsettled_fails():
    t, v = ring_wave([90.0, 40.0])
    with pytest.raises(FitError):
        fit.ring_mhz(t, v, VDD, 0.0)
    t, v = ring_wave([40.0, 44.0, 40.0, 44.0])
    with pytest.raises(FitError):
        fit.ring_mhz(t, v, VDD, 0.0)


# preset and time-out (design review, LR8 and LR9)

def timeout_waves(dn_width=0.79, up_width=0.75, dn_pulses=1, stop=fit.TIMEOUT_STOP_NS):
    """The time-out run: pins 50 ps after their source edges, the lone DN pulse at the switch
    from 0.15 ns after pd_fb, the lone UP pulse (switch low) from 0.15 ns after pd_ref."""
    t = numpy.arange(0, stop * NS, 5e-12)
    edges = fit.timeout_edges(VDD)
    waves = {}
    for name, pin in (("ref", "pd_ref"), ("fb", "pd_fb"), ("first", "pd_first"),
                      ("end", "pd_end")):
        rises = [(e + 0.05) * NS for e in edges[name]]
        waves[f"v({pin})"] = square(t, rises, [r + 0.5 * NS for r in rises])
    dn0 = (fit.TIMEOUT_DN_NS + 0.15) * NS
    starts = [dn0 + k * 1.2 * NS for k in range(dn_pulses)]
    waves["v(xdut.dn_sw)"] = square(t, starts, [a + dn_width * NS for a in starts])
    up0 = (fit.TIMEOUT_UP_NS + 0.15) * NS
    waves["v(xdut.up_sw_b)"] = VDD - square(t, [up0], [up0 + up_width * NS])
    waves["v(vctl)"] = numpy.full_like(t, 0.9)
    return t, waves


def test_timeout_delays_known_and_sides_apart():
    t, waves = timeout_waves(dn_width=0.79, up_width=0.70)
    found = fit.timeout_delays(t, waves, VDD)
    assert found["dn"][0] == pytest.approx(0.79 - fit.TIMEOUT_STAGE_NS, abs=0.005)
    assert found["up"][0] == pytest.approx(0.70 - fit.TIMEOUT_STAGE_NS, abs=0.005)
    assert found["dn"][2] == pytest.approx(fit.TIMEOUT_STAGE_NS, abs=0.005)
    t, waves = timeout_waves(dn_width=0.70, up_width=0.79)
    found = fit.timeout_delays(t, waves, VDD)
    assert found["dn"][0] == pytest.approx(0.075, abs=0.005)
    assert found["up"][0] == pytest.approx(0.165, abs=0.005)


def test_timeout_uncapped_or_doubled_or_garbled_fails():
    t, waves = timeout_waves(dn_width=fit.TIMEOUT_PARTNER_NS + 0.5)
    with pytest.raises(FitError):
        fit.timeout_delays(t, waves, VDD)
    t, waves = timeout_waves(dn_width=0.3, dn_pulses=2)
    with pytest.raises(FitError):
        fit.timeout_delays(t, waves, VDD)
    t, waves = timeout_waves()
    del waves["v(pd_end)"]
    with pytest.raises(FitError):
        fit.timeout_delays(t, waves, VDD)
    t, waves = timeout_waves(stop=12.0)
    with pytest.raises(FitError):
        fit.timeout_delays(t, waves, VDD)


def preset_waves(level=1.797, tau_ns=4.0, preset_high=True):
    t = numpy.arange(0, fit.PRESET_STOP_NS * NS, 20e-12)
    start = fit.PRESET_FROM * VDD
    rise = (fit.PRESET_AT_NS + 0.1) * NS
    v = start + (level - start) * (1 - numpy.exp(-numpy.clip(t - rise, 0, None) / (tau_ns * NS)))
    pre = square(t, [rise], [t[-1] + NS]) if preset_high else numpy.zeros_like(t)
    return t, {"v(vctl)": v, "v(preset)": pre}


def test_preset_level_known():
    t, waves = preset_waves(level=1.797)
    assert fit.preset_level(t, waves, VDD) == pytest.approx(1.797, abs=1e-3)
    t, waves = preset_waves(level=1.50)
    assert fit.preset_level(t, waves, VDD) == pytest.approx(1.50, abs=1e-3)


def test_preset_unsettled_or_not_held_fails():
    t, waves = preset_waves(tau_ns=40.0)
    with pytest.raises(FitError):
        fit.preset_level(t, waves, VDD)
    t, waves = preset_waves(preset_high=False)
    with pytest.raises(FitError):
        fit.preset_level(t, waves, VDD)
    t, waves = preset_waves()
    with pytest.raises(FitError):
        fit.preset_level(t[: len(t) // 2], {k: v[: len(t) // 2] for k, v in waves.items()}, VDD)


def test_extra_deck_runs_time_out_then_preset():
    deck = fit.extra_deck(VDD, "h.spice", "n.spice")
    assert deck.count("\ntran ") == 2
    assert deck.index("wrdata timeout.txt") < deck.index("alter @vpre[pwl]") < deck.index(
        "wrdata preset.txt")
    assert "kaomul_pdcp" in deck and "kaomul_bias" in deck


# receiver after a stop (design review, LR10)

def test_rx_schedule_last_rise():
    for stop, last in (("high", 51.04), ("low", 46.04), ("mid", 46.04)):
        points, last_rise, stop_ns = fit.rx_schedule(VDD, stop)
        assert last_rise == pytest.approx(last)
        assert stop_ns == pytest.approx(51.0)
        final = {"high": VDD / 2 + 0.4, "low": VDD / 2 - 0.4, "mid": VDD / 2}[stop]
        assert points[-1][1] == pytest.approx(final)
    deck = fit.rx_deck(VDD, "h.spice", "n.spice")
    assert deck.count("\ntran ") == 3 and "set rndseed=1" in deck


def rx_waves(delay_ns=0.3, late_ns=None, stop="high"):
    """ref_p following the input's rises delay_ns later, and a late rise if asked."""
    points, last_rise, stop_ns = fit.rx_schedule(VDD, stop)
    t = numpy.linspace(0, (stop_ns + fit.RX_AFTER_NS) * NS, 210201)
    rises = [r * NS for r in numpy.arange(1.04, last_rise + 0.01, 5.0)]
    rises = [r + delay_ns * NS for r in rises]
    if late_ns is not None:
        rises.append(late_ns * NS)
    v = square(t, rises, [r + 2.5 * NS for r in rises])
    pin = numpy.interp(t, [p[0] for p in points], [p[1] for p in points])
    return t, {"v(ref_in)": pin, "v(ref_p)": v}, last_rise, stop_ns


def test_rx_last_rise_known():
    t, waves, last, stop = rx_waves(delay_ns=0.3)
    assert fit.rx_last_rise(t, waves, VDD, last, stop) == pytest.approx(0.3, abs=0.01)
    t, waves, last, stop = rx_waves(delay_ns=0.3, late_ns=300.0)
    assert fit.rx_last_rise(t, waves, VDD, last, stop) == pytest.approx(300.0 - 51.04, abs=0.01)
    t, waves, last, stop = rx_waves(delay_ns=0.5, stop="low")
    assert fit.rx_last_rise(t, waves, VDD, last, stop) == pytest.approx(0.5, abs=0.01)


def test_rx_late_near_end_or_dead_fails():
    t, waves, last, stop = rx_waves(late_ns=51.0 + fit.RX_AFTER_NS - 50.0)
    with pytest.raises(FitError):
        fit.rx_last_rise(t, waves, VDD, last, stop)
    t, waves, last, stop = rx_waves()
    waves["v(ref_p)"] = numpy.zeros_like(t)
    with pytest.raises(FitError):
        fit.rx_last_rise(t, waves, VDD, last, stop)
    t, waves, last, stop = rx_waves()
    del waves["v(ref_p)"]
    with pytest.raises(FitError):
        fit.rx_last_rise(t, waves, VDD, last, stop)


# bench figures

def params_with(delay_row, up_row, dn_row, grid=(0.5, 0.7, 0.9, 1.1)):
    from model.params import Params
    rows = lambda r, s=1.0: [[x * s for x in r] for _ in range(8)]  # noqa: E731
    return Params(corner="tt", vdd=VDD, vctl=list(grid), delay_ns=rows(delay_row),
                  up_v_per_ns=rows(up_row), dn_v_per_ns=rows(dn_row), offset_ps=[0.0] * 8,
                  win_hi=1.2, win_lo=0.6, acc_hi=1.04, acc_lo=0.72, hysteresis=0.005,
                  bias_tau_ns=1.5, f_ring_mhz=25.0, preset_v=1.79, timeout_up_ns=0.16,
                  timeout_dn_ns=0.17, rx_stop_delay_ns=0.4).check()


def test_delay_slope_and_alpha():
    p = params_with([9.0, 7.0, 5.0, 3.0], [0.02] * 4, [0.03] * 4)
    assert model_bench.delay_slope(p, 0, 0.8) == pytest.approx(10.0)
    assert model_bench.alpha(p, 0, 0.8) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        model_bench.delay_slope(p, 0, 1.5)


def test_bandwidth_known():
    # the specification's f_ref / 10 is reached at alpha 0.456
    assert model_bench.bandwidth_mhz(0.456, 200) == pytest.approx(20.0, rel=0.01)
    small = model_bench.bandwidth_mhz(0.01, 100)
    assert small == pytest.approx(100 * 0.01 / (2 * math.pi), rel=0.01)
    assert model_bench.bandwidth_mhz(1.2, 100) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        model_bench.bandwidth_mhz(0.0, 100)


def test_bw_max_pct_takes_the_largest_in_either_order():
    p = params_with([9.0, 7.0, 5.0, 3.0], [0.02] * 4, [0.02] * 4)
    p.up_v_per_ns[2] = [0.03] * 4
    first = dict(model_bench.loop_figures(p))["bw_max_pct"]
    p.up_v_per_ns[2], p.up_v_per_ns[6] = [0.02] * 4, [0.03] * 4
    second = dict(model_bench.loop_figures(p))["bw_max_pct"]
    want = 100 * model_bench.bandwidth_mhz(0.3, 100) / 100
    assert first == pytest.approx(want) and second == pytest.approx(want)


def test_check_netlist(tmp_path):
    cells = "\n".join(f".subckt {leaf} a b\nxm a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends"
                      for leaf in model_bench.LEAVES)
    good = tmp_path / "good.spice"
    good.write_text(cells)
    model_bench.check_netlist(good)
    ideal = tmp_path / "ideal.spice"
    ideal.write_text(cells.replace(".ends", "v1 a b 1\n.ends", 1))
    with pytest.raises(ValueError):
        model_bench.check_netlist(ideal)
    empty = tmp_path / "empty.spice"
    empty.write_text(cells.replace("xm a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=1", "c1 a b 1f", 1))
    with pytest.raises(ValueError):
        model_bench.check_netlist(empty)


@pytest.mark.parametrize("extra", ["", "root", "bench"])
def test_model_bench_imports_the_package_whatever_the_path(extra):
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    root = Path(__file__).resolve().parent.parent
    if extra:
        env["PYTHONPATH"] = str(root if extra == "root" else root / "bench")
    run = subprocess.run([sys.executable, str(root / "bench" / "model.py")], cwd=root,
                         env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "ImportError" not in run.stderr and "model:" in run.stderr
