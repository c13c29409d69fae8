import os
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import switch

VDD = 1.8
EDGE = 20e-12
NS = 1e-9


def pulses_to_pwl(pulses, high=VDD):
    """Corner points of high pulses given as (start, width), low elsewhere."""
    points = [(0.0, 0.0)]
    for start, width in pulses:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, high),
                   (start + width - EDGE / 2, high), (start + width + EDGE / 2, 0.0)]
    return points


def sample(points, t):
    pt = numpy.array([p[0] for p in points])
    pv = numpy.array([p[1] for p in points])
    return numpy.interp(t, pt, pv)


def line_pulses(start, end, high=0.6 * NS):
    first = int(numpy.ceil((start - switch.LINE_T0) / switch.T_LINE))
    last = int((end - switch.LINE_T0) / switch.T_LINE)
    return [(switch.line_rise(j), high) for j in range(first, last)]


# Ring clock of the synthetic runs, rises at 200.5 + 40 k ns, falls 20 ns later
def fb_pulses(start, end):
    return [(200.5 * NS + k * 40 * NS, 20 * NS) for k in range(-5, 20)
            if start <= 200.5 * NS + k * 40 * NS < end]


STOP = 590 * NS
EVENTS = [("rst_n", 260.9 * NS, "fb", "power-up"), ("sel_fb", 370.5 * NS, "line"),
          ("rst_n", 449.85 * NS, "fb")]
CASE = {"name": "t", "stop": STOP, "events": EVENTS}


def good_out(short_high=None, short_low=None):
    """Fallback from 240.5 ns, line from 444.75 to 453 ns, fallback again from 520.5 ns."""
    out = fb_pulses(230 * NS, 430 * NS)
    line = line_pulses(444 * NS, 453 * NS)
    if short_high is not None:
        line[2] = (line[2][0], short_high)
    if short_low is not None:
        line[4] = (line[3][0] + line[3][1] + short_low, line[4][1])
    out += line + fb_pulses(500 * NS, STOP)
    on_fb = [(230 * NS, 210.5 * NS), (500.5 * NS, 100 * NS)]
    return out, on_fb


def waves(out_pulses, on_fb_pulses, extra=()):
    """Synthetic run: supply ramp over T_RAMP, line from 444 ns, ring all along."""
    corners = sorted({p[0] for p in pulses_to_pwl(out_pulses)}
                     | {p[0] for p in pulses_to_pwl(on_fb_pulses)})
    t = numpy.union1d(numpy.array(corners + [STOP]), numpy.linspace(0, STOP, 60001))
    supply = VDD * numpy.minimum(t / switch.T_RAMP, 1.0)
    out = numpy.minimum(sample(pulses_to_pwl(out_pulses), t), supply)
    for start, width, level in extra:
        out = numpy.maximum(out, sample(pulses_to_pwl([(start, width)], level), t))
    wave = {"out": out,
            "on_fb": numpy.minimum(sample(pulses_to_pwl(on_fb_pulses), t), supply),
            "clk_line": sample(pulses_to_pwl(line_pulses(440 * NS, STOP)), t),
            "clk_fb": numpy.minimum(sample(pulses_to_pwl(fb_pulses(0, STOP)), t), supply),
            "vdd": supply}
    return t, wave


def pwl_arrays(points):
    return numpy.array([p[0] for p in points]), numpy.array([p[1] for p in points])


def phases_of(points):
    t, v = pwl_arrays(points)
    fine = numpy.linspace(0, t[-1], 200001)
    times, rising = switch.state_changes(fine, numpy.interp(fine, t, v), VDD / 2)
    return [(s, w, h) for s, w, h in switch.whole_phases(times, rising)]


def test_line_pwl_fast_phases():
    points = switch.line_pwl([("fast", 0.0, 10 * NS)], VDD)
    t, v = pwl_arrays(points)
    rises = t[1::4] + switch.EDGE_LINE / 2
    falls = t[3::4] + switch.EDGE_LINE / 2
    assert rises[0] == pytest.approx(switch.LINE_T0)
    assert numpy.allclose(falls - rises, switch.HIGH_LINE)
    assert numpy.allclose(numpy.diff(rises), switch.T_LINE)
    assert t[-1] <= 10 * NS and v[-1] == 0.0
    assert len(rises) == 7


def test_line_pwl_hold_keeps_fast_low_phases():
    segments = [("fast", 0.0, 5 * NS), ("hold", 5 * NS, 40 * NS), ("fast", 40 * NS, 45 * NS)]
    phases = phases_of(switch.line_pwl(segments, VDD))
    highs = [w for _, w, h in phases if h]
    lows = [w for _, w, h in phases if not h]
    assert max(highs) > 30 * NS
    assert min(highs) == pytest.approx(switch.HIGH_LINE, abs=1e-12)
    assert min(lows) == pytest.approx(switch.T_LINE - switch.HIGH_LINE, abs=1e-12)


def test_line_pwl_gap_rests_low():
    points = switch.line_pwl([("fast", 0.0, 5 * NS), ("fast", 20 * NS, 25 * NS)], VDD)
    t, v = pwl_arrays(points)
    assert numpy.all(v[(t > 5 * NS) & (t < 20 * NS)] == 0.0)
    assert numpy.any(t > 20 * NS)


def test_line_pwl_rejects_empty_overlapping_and_unknown():
    with pytest.raises(ValueError):
        switch.line_pwl([("fast", 5 * NS, 5.5 * NS)], VDD)
    with pytest.raises(ValueError):
        switch.line_pwl([("fast", 0.0, 10 * NS), ("hold", 5 * NS, 20 * NS)], VDD)
    with pytest.raises(ValueError):
        switch.line_pwl([("slow", 0.0, 10 * NS)], VDD)


def test_step_pwl_toggles_from_initial():
    points = switch.step_pwl(0, [10 * NS, 20 * NS], VDD)
    assert points[0] == (0.0, 0.0)
    assert points[2][1] == VDD and points[4][1] == 0.0
    assert points[2][0] == pytest.approx(10 * NS + switch.EDGE_LOGIC / 2)
    high = switch.step_pwl(1, [10 * NS], VDD)
    assert high[0][1] == VDD and high[-1][1] == 0.0


def test_step_pwl_rejects_order():
    with pytest.raises(ValueError):
        switch.step_pwl(0, [20 * NS, 10 * NS], VDD)


def test_on_supply_follows_the_ramp():
    points = switch.on_supply([(0.0, VDD), (400 * NS, VDD)], 200 * NS)
    t, v = pwl_arrays(points)
    assert numpy.interp(50 * NS, t, v) == pytest.approx(VDD / 4)
    assert numpy.interp(300 * NS, t, v) == pytest.approx(VDD)
    low = switch.on_supply([(0.0, 0.0), (400 * NS, 0.0)], 200 * NS)
    assert all(value == 0.0 for _, value in low)


def test_pwl_text_units():
    assert switch.pwl_text([(0.0, 0.0), (1.5e-9, 1.8)]) == "pwl(0.0000n 0.0000 1.5000n 1.8000)"


def test_fb_pwl_rests_then_starts():
    for rest in (0, 1):
        case = {"rest": rest, "fb_start": 140 * NS, "stop": 300 * NS}
        t, v = pwl_arrays(switch.fb_pwl(case, VDD))
        assert numpy.interp(100 * NS, t, v) == rest * VDD
        assert numpy.interp(150 * NS, t, v) == (1 - rest) * VDD
        assert numpy.interp(170 * NS, t, v) == rest * VDD


def test_analyse_reads_phases_and_switchovers():
    t, wave = waves(*good_out())
    lows, records = switch.analyse(CASE, t, wave, VDD)
    assert lows["sel_fb to line"] == pytest.approx(0.6 * NS, abs=2e-12)
    assert lows["rst_n to fb"] == pytest.approx(0.6 * NS, abs=2e-12)
    assert lows["power-up"] == pytest.approx(20 * NS, abs=2e-12)
    assert [r["to"] for r in records] == ["line", "fb"]
    to_line, to_fb = records
    assert to_line["arrive"] == pytest.approx(switch.line_rise(355), abs=2e-12)
    assert to_fb["arrive"] == pytest.approx(520.5 * NS, abs=2e-12)
    assert to_line["fb_edges"] == 2
    assert to_fb["fb_edges"] == 2
    # gap from the last line fall to the first fallback rise
    last_fall = switch.line_rise(360) + 0.6 * NS
    assert to_fb["gap"] == pytest.approx(520.5 * NS - last_fall, abs=2e-12)
    assert to_line["gap"] == pytest.approx(switch.line_rise(355) - 420.5 * NS, abs=2e-12)


def test_analyse_gap_counts_from_the_request():
    out, on_fb = good_out()
    # line gone 3 ns before the request, as with a stopped line
    out = [p for p in out if not 447 * NS < p[0] < 500 * NS]
    t, wave = waves(out, on_fb)
    _, records = switch.analyse(CASE, t, wave, VDD)
    assert records[1]["gap"] == pytest.approx(520.5 * NS - 449.85 * NS, abs=2e-12)


def test_analyse_short_high_and_short_low():
    t, wave = waves(*good_out(short_high=0.40 * NS))
    high, _ = switch.analyse(CASE, t, wave, VDD)
    t, wave = waves(*good_out(short_low=0.45 * NS))
    low, _ = switch.analyse(CASE, t, wave, VDD)
    assert high["sel_fb to line"] == pytest.approx(0.40 * NS, abs=2e-12)
    assert low["sel_fb to line"] == pytest.approx(0.45 * NS, abs=2e-12)


def test_analyse_counts_runts_on_the_ramp():
    out, on_fb = good_out()
    # 0.3 ns at 110 ns, above half the final supply
    t, wave = waves(out, on_fb, extra=[(110 * NS, 0.3 * NS, VDD)])
    lows, _ = switch.analyse(CASE, t, wave, VDD)
    assert lows["power-up"] == pytest.approx(0.3 * NS, abs=2e-12)
    # 0.4 ns at 150 ns to 0.8 V, under vdd/2 but over half the rising supply (0.675 V)
    t, wave = waves(out, on_fb, extra=[(150 * NS, 0.4 * NS, 0.8)])
    lows, _ = switch.analyse(CASE, t, wave, VDD)
    assert lows["power-up"] == pytest.approx(0.4 * NS, abs=20e-12)
    # a bump that stays under both thresholds is no pulse
    t, wave = waves(out, on_fb, extra=[(150 * NS, 0.4 * NS, 0.5)])
    lows, _ = switch.analyse(CASE, t, wave, VDD)
    assert lows["power-up"] == pytest.approx(20 * NS, abs=2e-12)


def test_analyse_fails_when_switch_stays_on_fallback():
    out = fb_pulses(230 * NS, STOP)
    t, wave = waves(out, [(230 * NS, 359 * NS)])
    with pytest.raises(ValueError):
        switch.analyse(CASE, t, wave, VDD)


def test_analyse_fails_on_wrong_on_fb():
    out, _ = good_out()
    t, wave = waves(out, [(230 * NS, 359 * NS)])
    with pytest.raises(ValueError):
        switch.analyse(CASE, t, wave, VDD)


def test_analyse_fails_on_held_line_at_the_output():
    out, on_fb = good_out()
    out = [p for p in out if not 453 * NS < p[0] < 500 * NS] + [(455 * NS, 40 * NS)]
    t, wave = waves(sorted(out), on_fb)
    with pytest.raises(ValueError):
        switch.analyse(CASE, t, wave, VDD)


def test_analyse_fails_on_garbled_wave():
    t, wave = waves(*good_out())
    wave["out"][100] = numpy.nan
    with pytest.raises(ValueError):
        switch.analyse(CASE, t, wave, VDD)


def test_analyse_fails_on_a_cut_short_run():
    t, wave = waves(*good_out())
    keep = t < 520 * NS
    with pytest.raises(ValueError):
        switch.analyse(CASE, t[keep], {k: v[keep] for k, v in wave.items()}, VDD)


def test_run_case_fails_on_an_aborted_transient(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\nfor a; do d=$a; done\n"
                      "touch \"$(dirname $d)/t.txt\"\n"
                      "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-06'\n"
                      "echo 'tran simulation(s) aborted'\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    monkeypatch.setattr(switch, "deck", lambda *args: "* stub\n")
    with pytest.raises(RuntimeError):
        switch.run_case({"name": "t"}, VDD, "h", "n", tmp_path)


def test_analyse_fails_on_flat_output():
    t, wave = waves([], [])
    with pytest.raises(ValueError):
        switch.analyse(CASE, t, wave, VDD)


def test_merge_lows_keeps_the_shorter_either_way():
    a, b = {"x": 0.61e-9, "y": 0.70e-9}, {"x": 0.58e-9, "y": 0.75e-9}
    assert switch.merge_lows(dict(a), b) == {"x": 0.58e-9, "y": 0.70e-9}
    assert switch.merge_lows(dict(b), a) == {"x": 0.58e-9, "y": 0.70e-9}


def kinds_at(found, kind):
    return sorted({switch.line_tenth(e[1]) for c in found for e in c["events"]
                   if switch.event_kind(e) == kind})


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_cases_cover_the_review_cases(vdd):
    found = switch.cases(vdd)
    assert kinds_at(found, "rst_n to fb") == list(range(10))
    assert len(kinds_at(found, "sel_fb to fb")) >= 4
    assert kinds_at(found, "slip to fb") and kinds_at(found, "slip to line")
    entries = sorted({switch.line_tenth(t) for c in found for t in c["entries"]})
    assert entries == list(range(10))
    stopped = [e for c in found for e in c["events"] if switch.event_kind(e) == "line stopped"]
    assert [e[0] for e in stopped] == ["lost", "lost", "line", "rst_n"]
    for c in found:
        assert c["events"][0][:3] == ("rst_n", c["events"][0][1], "fb")
        assert c["events"][0][1] > switch.T_RAMP
        assert c["fb_start"] < switch.T_RAMP
        switch.line_pwl(c["line"], vdd)


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_switchovers_run_on_the_fast_line(vdd):
    for c in switch.cases(vdd):
        fast = [(a, b) for kind, a, b in c["line"] if kind == "fast"]
        for event in c["events"]:
            pin, at, want = event[:3]
            if want == "fb" and switch.event_kind(event) not in ("power-up", "line stopped"):
                assert any(a < at - switch.T_LINE and at + 3 * switch.T_LINE < b
                           for a, b in fast), (c["name"], event)
        for entry in c["entries"]:
            assert any(a <= entry - switch.FAST_LEAD + 1e-12 and entry + 4 * switch.T_LINE < b
                       for a, b in fast)


def test_stopped_line_rests_low_around_its_events():
    run_b = switch.cases(1.8)[1]
    t, v = pwl_arrays(switch.line_pwl(run_b["line"], VDD))
    lost, release, back, reset = [e[1] for e in run_b["events"]
                                  if switch.event_kind(e) == "line stopped"]
    assert numpy.all(v[(t > lost - 2 * NS) & (t < back)] == 0.0)
    assert numpy.all(v[(t > reset - 2 * NS) & (t < run_b["stop"])] == 0.0)


def test_deck_ramps_supply_and_saves_few_vectors(tmp_path):
    case = switch.cases(1.8)[0]
    text = switch.deck(case, 1.8, "h.spice", "n.spice", tmp_path / "o.txt")
    assert ".include h.spice" in text and ".include n.spice" in text
    assert f"vsup vdd_src 0 pwl(0.0000n 0.0000 {switch.T_RAMP * 1e9:.4f}n 1.8000" in text
    assert ".save v(out) v(on_fb) v(clk_line) v(clk_fb) v(vdd)" in text
    assert "\nvdd vdd 0" not in text


def test_check_netlist_rejects_missing_leaf(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(".subckt kaomul_obuf in out vdd vss\n.ends\n")
    with pytest.raises(SystemExit):
        switch.check_netlist(path)


def test_line_lead_to_the_next_rise():
    assert switch.line_lead(switch.line_rise(7) - 98e-12) == pytest.approx(98e-12)
    assert switch.line_lead(switch.line_rise(7)) == pytest.approx(0.0, abs=1e-15)
    assert switch.line_lead(switch.line_rise(7) + 0.25 * switch.T_LINE) == pytest.approx(
        0.75 * switch.T_LINE)


def slip_record(shortest, lead, pin="slip", to="fb"):
    return {"pin": pin, "to": to, "shortest": shortest, "lead": lead}


def test_slip_sweep_picks_the_shortest_either_order():
    a, b = slip_record(0.61e-9, 100e-12), slip_record(0.54e-9, 120e-12)
    other = slip_record(0.30e-9, 50e-12, pin="rst_n")
    back = slip_record(0.20e-9, 10e-12, to="line")
    assert switch.slip_sweep([a, b, other, back]) == (0.54e-9, 120e-12)
    assert switch.slip_sweep([b, a, back, other]) == (0.54e-9, 120e-12)


def test_slip_sweep_fails_without_slip_phases():
    with pytest.raises(ValueError):
        switch.slip_sweep([slip_record(None, 100e-12), slip_record(0.6e-9, 0, pin="lost")])


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_slip_steps_cover_the_line_period(vdd):
    found = switch.cases(vdd)
    slips = [e[1] for c in found for e in c["events"] if e[0] == "slip" and e[2] == "fb"]
    leads = sorted(round(switch.line_lead(t) * 1e12) for t in slips)
    assert set(range(0, 301, 10)) <= set(leads)
    tenths = {switch.line_tenth(t) for t in slips}
    assert tenths == set(range(10))


def test_analyse_records_the_phase_running_at_the_event():
    t, wave = waves(*good_out())
    _, records = switch.analyse(CASE, t, wave, VDD)
    # the reset at 449.85 ns lands in a line high phase that began at 449.75 ns
    assert records[1]["shortest"] == pytest.approx(0.6 * NS, abs=2e-12)
    assert records[1]["lead"] == pytest.approx(switch.line_lead(449.85 * NS))
