import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import switch

VDD = 1.8
EDGE = 20e-12
NS = 1e-9


def pulses_to_pwl(pulses):
    """Corner points of high pulses given as (start, width), low elsewhere."""
    points = [(0.0, 0.0)]
    for start, width in pulses:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD),
                   (start + width - EDGE / 2, VDD), (start + width + EDGE / 2, 0.0)]
    return points


def sample(points, t):
    pt = numpy.array([p[0] for p in points])
    pv = numpy.array([p[1] for p in points])
    return numpy.interp(t, pt, pv)


def line_pulses(start, end, high=0.6 * NS):
    first = int(numpy.ceil((start - switch.LINE_T0) / switch.T_LINE))
    last = int((end - switch.LINE_T0) / switch.T_LINE)
    return [(switch.line_rise(j), high) for j in range(first, last)]


def fb_pulses(start, end):
    return [(switch.FB_T0 + k * switch.T_FB, switch.T_FB / 2)
            for k in range(40) if start <= switch.FB_T0 + k * switch.T_FB < end]


def waves(out_pulses, on_fb_pulses, stop=300 * NS):
    corners = sorted({p[0] for p in pulses_to_pwl(out_pulses)}
                     | {p[0] for p in pulses_to_pwl(on_fb_pulses)})
    t = numpy.union1d(numpy.array(corners + [stop]), numpy.linspace(0, stop, 30001))
    line = pulses_to_pwl(line_pulses(0, stop))
    fb = pulses_to_pwl(fb_pulses(0, stop))
    wave = {"out": sample(pulses_to_pwl(out_pulses), t),
            "on_fb": sample(pulses_to_pwl(on_fb_pulses), t),
            "clk_line": sample(line, t), "clk_fb": sample(fb, t)}
    return t, wave


CASE = {"name": "t", "stop": 300 * NS, "line": [(0.0, 300 * NS)],
        "events": [("rst_n", 96 * NS, "line"), ("sel_fb", 173.5 * NS, "fb")]}


def good_out(short_high=None, short_low=None):
    """Fallback to 140.5 ns, line from 143.75 to 176 ns, fallback from 240.5 ns."""
    out = fb_pulses(40 * NS, 130 * NS)
    line = line_pulses(143 * NS, 177 * NS)
    if short_high is not None:
        line[5] = (line[5][0], short_high)
    if short_low is not None:
        line[8] = (line[7][0] + line[7][1] + short_low, line[8][1])
    out += line + fb_pulses(240 * NS, 300 * NS)
    on_fb = [(60.5 * NS, 80 * NS), (220.5 * NS, 100 * NS)]
    return out, on_fb


def test_line_pwl_phases_and_stop():
    points = switch.line_pwl([(0.0, 10 * NS)], 10 * NS, VDD)
    t = numpy.array([p[0] for p in points])
    v = numpy.array([p[1] for p in points])
    rises = t[1::4] + switch.EDGE_LINE / 2
    falls = t[3::4] + switch.EDGE_LINE / 2
    assert rises[0] == pytest.approx(switch.LINE_T0)
    assert numpy.allclose(falls - rises, switch.HIGH_LINE)
    assert numpy.allclose(numpy.diff(rises), switch.T_LINE)
    assert t[-1] <= 10 * NS and v[-1] == 0.0
    assert len(rises) == 7


def test_line_pwl_gap_rests_low():
    points = switch.line_pwl([(0.0, 5 * NS), (20 * NS, 25 * NS)], 25 * NS, VDD)
    t = numpy.array([p[0] for p in points])
    v = numpy.array([p[1] for p in points])
    assert numpy.all(v[(t > 5 * NS) & (t < 20 * NS - switch.EDGE_LINE)] == 0.0)
    assert numpy.any(t > 20 * NS)


def test_line_pwl_rejects_empty_segment():
    with pytest.raises(ValueError):
        switch.line_pwl([(5 * NS, 5 * NS)], 10 * NS, VDD)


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


def test_pwl_text_units():
    assert switch.pwl_text([(0.0, 0.0), (1.5e-9, 1.8)]) == "pwl(0.0000n 0.0000 1.5000n 1.8000)"


def test_analyse_reads_min_phase_and_switchovers():
    t, wave = waves(*good_out())
    low, records = switch.analyse(CASE, t, wave, VDD)
    assert low == pytest.approx(0.6 * NS, abs=2e-12)
    assert [r["to"] for r in records] == ["line", "fb"]
    to_line, to_fb = records
    assert to_line["arrive"] == pytest.approx(switch.line_rise(114), abs=2e-12)
    assert to_fb["arrive"] == pytest.approx(240.5 * NS, abs=2e-12)
    assert to_line["fb_edges"] == 2
    assert to_fb["fb_edges"] == 2
    # gap from the last line fall to the first fallback rise
    last_fall = switch.line_rise(139) + 0.6 * NS
    assert to_fb["gap"] == pytest.approx(240.5 * NS - last_fall, abs=2e-12)


def test_analyse_short_high_and_short_low():
    t, wave = waves(*good_out(short_high=0.40 * NS))
    low_high, _ = switch.analyse(CASE, t, wave, VDD)
    t, wave = waves(*good_out(short_low=0.45 * NS))
    low_low, _ = switch.analyse(CASE, t, wave, VDD)
    assert low_high == pytest.approx(0.40 * NS, abs=2e-12)
    assert low_low == pytest.approx(0.45 * NS, abs=2e-12)


def test_analyse_fails_when_switch_stays_on_fallback():
    out = fb_pulses(40 * NS, 300 * NS)
    t, wave = waves(out, [(60.5 * NS, 240 * NS)])
    with pytest.raises(ValueError):
        switch.analyse(CASE, t, wave, VDD)


def test_analyse_fails_on_wrong_on_fb():
    out, _ = good_out()
    t, wave = waves(out, [(60.5 * NS, 240 * NS)])
    with pytest.raises(ValueError):
        switch.analyse(CASE, t, wave, VDD)


def test_analyse_fails_on_garbled_wave():
    t, wave = waves(*good_out())
    wave["out"][100] = numpy.nan
    with pytest.raises(ValueError):
        switch.analyse(CASE, t, wave, VDD)


def test_analyse_fails_on_flat_output():
    t, wave = waves([], [])
    with pytest.raises(ValueError):
        switch.analyse(CASE, t, wave, VDD)


def test_cases_cover_ten_reset_and_four_request_phases():
    found = switch.cases()
    rst = sorted({round((at - switch.LINE_T0) % switch.T_LINE / switch.T_LINE * 10) % 10
                  for c in found for pin, at, want in c["events"]
                  if pin == "rst_n" and want == "fb" and c["name"] != "stopped"})
    sel = sorted({round((at - switch.LINE_T0) % switch.T_LINE / switch.T_LINE * 10) % 10
                  for c in found for pin, at, want in c["events"] if pin == "sel_fb"})
    assert rst == list(range(10))
    assert len(sel) >= 4


def test_check_netlist_rejects_missing_leaf(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(".subckt kaomul_obuf in out vdd vss\n.ends\n")
    with pytest.raises(SystemExit):
        switch.check_netlist(path)

