import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop_cases
from model.kaomul_model import interpolate
from model.params import Params

NS = 1e-9
PS = 1e-12
T = 5 * NS
VDD = 1.8
EDGE = 20 * PS


def square(pulses, t):
    """Waveform of high pulses (start, width) with 20 ps edges, low elsewhere."""
    points = [(0.0, 0.0)]
    for start, width in pulses:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD),
                   (start + width - EDGE / 2, VDD), (start + width + EDGE / 2, 0.0)]
    points.append((t[-1] + 1.0, 0.0))
    return numpy.interp(t, [p[0] for p in points], [p[1] for p in points])


def grid(stop):
    return numpy.linspace(0.0, stop, int(stop / (2 * PS)) + 1)


# reference gap

def test_trough_after_lands_a_quarter_period_before_an_edge():
    assert loop_cases.trough_after(75) == pytest.approx(78.75)
    assert loop_cases.trough_after(78.75) == pytest.approx(78.75)
    assert loop_cases.trough_after(79) == pytest.approx(83.75)


@pytest.mark.parametrize("periods", [1, 10])
def test_reference_gap_placed_during_the_run(tmp_path, periods):
    """The run pauses, the event commands hold the sine at its trough from the next trough
    for the gap, and exactly the edges inside it go missing."""
    case = loop_cases.Case("g", gap_periods=periods)
    event = "\n".join(loop_cases.event_commands(case, 1, VDD))
    stop = 20 + 5 * periods + 30
    deck = f"""reference gap
{loop_cases.reference_sources(200)}
rload ref_src 0 1k
.control
stop when time > 12n
tran 10p {stop}n 0 10p
let ev = 18.75n
{event}
delete all
resume
wrdata ref.txt v(ref_src)
quit 0
.endc
.end
"""
    (tmp_path / "ref.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "ref.cir"], cwd=tmp_path, check=True,
                   capture_output=True)
    data = numpy.loadtxt(tmp_path / "ref.txt")
    t, v = data[:, 0], data[:, 1]
    gap = (18.75 * NS, (18.75 + 5 * periods) * NS)
    held = (t > gap[0] + 0.05 * NS) & (t < gap[1] - 0.05 * NS)
    assert numpy.allclose(v[held], 0.5, atol=2e-3)
    rises = t[1:][(v[:-1] < 0.9) & (v[1:] >= 0.9)]
    rises = rises[rises < (stop - 1) * NS]
    expect = [k * T for k in range(1, stop // 5)
              if not gap[0] < k * T < gap[1] and k * T < (stop - 1) * NS]
    assert len(rises) == len(expect)
    assert numpy.allclose(rises, expect, atol=20 * PS)


def test_reference_without_gap_is_the_plain_sine():
    text = loop_cases.reference_sources(200)
    assert "vref ref_a 0 sin(0.9 0.4 200meg 0 0 0)" in text
    assert f"{loop_cases.FAR_NS:.4f}n 0 270" in text


# controls

def pwl_after_event(commands, name, ev):
    """Corner points (s, V) of an altered source with the event at ev seconds."""
    values = {}
    for line in commands:
        if line.startswith("let "):
            var, expr = line[4:].split(" = ")
            sign = -1 if " - " in expr else 1
            values[var] = ev + sign * float(expr.split()[-1].rstrip("n")) * NS
    line = next(x for x in commands if x.startswith(f"alter @v{name}[pwl]"))
    words = line.split("[ ")[1].rstrip(" ]").split()
    times = [values[w[2:]] if w.startswith("$&") else float(w.rstrip("n")) * (NS if w.endswith("n") else 1)
             for w in words[0::2]]
    return list(zip(times, [float(w) for w in words[1::2]]))


def level_at(points, t):
    return numpy.interp(t, [p[0] for p in points], [p[1] for p in points])


def test_reset_moves_every_output_to_its_reset_value():
    case = loop_cases.SETS["reset"][0]
    commands = loop_cases.event_commands(case, 1, VDD)
    ev = 70 * NS
    assert level_at(pwl_after_event(commands, "band0", ev), ev - 1 * NS) == VDD
    assert level_at(pwl_after_event(commands, "band0", ev), ev + 1 * NS) == 0
    assert not any("band1" in line or "band2" in line for line in commands)
    rst = pwl_after_event(commands, "rst", ev)
    assert [level_at(rst, ev + d * NS) for d in (-1, 1, 19, 21)] == [VDD, 0, 0, VDD]
    arm = pwl_after_event(commands, "arm", ev)
    arm_at = loop_cases.ARM_NS
    assert [level_at(arm, x * NS) for x in (arm_at - 1, arm_at + 1, 69, 71)] == [0, VDD, VDD, 0]
    sel = pwl_after_event(commands, "sel", ev)
    assert [level_at(sel, ev + d * NS) for d in (-1, 1)] == [0, VDD]


def test_band_write_moves_band_and_preset_before_the_request():
    case = loop_cases.SETS["reset"][1]
    commands = loop_cases.event_commands(case, 2, VDD)
    ev = 70 * NS
    # band 2 to 7 raises bits 0 and 2, bit 1 stays
    for bit in (0, 2):
        points = pwl_after_event(commands, f"band{bit}", ev)
        assert [level_at(points, ev + d * NS) for d in (-1, 1)] == [0, VDD]
    assert not any("band1" in line for line in commands)
    assert level_at(pwl_after_event(commands, "preset", ev), ev + 1 * NS) == VDD
    late = loop_cases.RESTART_NS
    sel = pwl_after_event(commands, "sel", ev)
    assert [level_at(sel, ev + d * NS) for d in (late - 1, late + 1)] == [0, VDD]
    arm = pwl_after_event(commands, "arm", ev)
    assert [level_at(arm, ev + d * NS) for d in (late - 1, late + 1)] == [VDD, 0]


def test_moving_outputs_start_as_flat_pwl():
    text = loop_cases.controls(loop_cases.SETS["reset"][1], 2, VDD)
    assert "vband0 band0_src 0 pwl(0 0 10000n 0)" in text
    assert "vband1 band1_src 0 1.8" in text
    assert "vsel sel_src 0 pwl(0 0 10000n 0)" in text


def test_edge_cases_hold_the_controls_locked():
    case = loop_cases.SETS["edge"][0]
    text = loop_cases.controls(case, 0, VDD)
    assert "vsel sel_src 0 0" in text and "vrst rst_src 0 1.8" in text
    assert "vpreset preset_src 0 0" in text
    assert not any(line.startswith("alter @vsel") for line in
                   loop_cases.event_commands(case, 0, VDD))


def test_unknown_event_fails():
    with pytest.raises(ValueError):
        loop_cases.event_steps(loop_cases.Case("x", event="nokit"), 1)


def test_longest_run_follows_the_ring():
    assert loop_cases.longest_ns(25.0) >= 60 + loop_cases.RING_PERIODS_MAX * 40
    assert loop_cases.longest_ns(12.5) >= 60 + loop_cases.RING_PERIODS_MAX * 80
    with pytest.raises(ValueError):
        loop_cases.longest_ns(0.0)


def test_deck_is_the_loop_deck_without_monitor(tmp_path):
    case = loop_cases.SETS["edge"][1]
    text = loop_cases.deck(case, "tt", VDD, 1, 0.89, 25.0, "h.spice", "n.spice",
                           tmp_path / "o.txt")
    assert "kaomul_top.spice" in text and "xtop ref_in clk_out" in text
    assert "d_cosim" not in text and "adc_bridge" not in text
    for load in ("cload clk_out 0 100f", "xwd ref_clk", "xlc clk_ring", "xmon clk_div8",
                 "rref ref_src ref_in 50", "cpad ref_in 0 1p"):
        assert load in text
    assert ".ic v(vctl)=0.8900 v(on_fb)=1.8" in text
    assert "set num_threads=1" in text and "method=trap klu" in text
    assert f"tran 5p {loop_cases.longest_ns(25.0):.1f}n 0 50p" in text
    assert 'echo "event_ns = $&ev"' in text
    assert text.index("stop when v(on_fb) < 0.9") < text.index("alter @vgap")
    assert text.index("alter @vgap") < text.index("stop when v(on_fb) > 0.9")


def test_event_from_log():
    assert loop_cases.event_from_log("x\nevent_ns = 8.875E-08\n") == pytest.approx(88.75 * NS)
    for text in ("nothing", "event_ns = 1\nevent_ns = 2\n", "event_ns = -3e-8\n"):
        with pytest.raises(ValueError):
            loop_cases.event_from_log(text)


# measurements

def test_vctl_step_reads_sign_and_size():
    t = grid(60 * NS)
    tap0 = numpy.arange(1, 12) * T
    # a DN time-out 21 ns in, then back near level
    vctl = 0.9 - 0.025 * (t > 21 * NS)
    v0, v1, step = loop_cases.vctl_step(t, vctl, tap0, 18 * NS, 23 * NS, T)
    assert (v0, v1) == pytest.approx((0.9, 0.875))
    assert step == pytest.approx(-0.025)
    _, _, up = loop_cases.vctl_step(t, 0.9 + 0.010 * (t > 21 * NS), tap0, 18 * NS, 23 * NS, T)
    assert up == pytest.approx(0.010)


def test_vctl_step_needs_edges_on_both_sides():
    t = grid(60 * NS)
    vctl = numpy.full_like(t, 0.9)
    with pytest.raises(ValueError):
        loop_cases.vctl_step(t, vctl, numpy.arange(5, 12) * T, 18 * NS, 23 * NS, T)
    with pytest.raises(ValueError):
        loop_cases.vctl_step(t, vctl, numpy.arange(1, 4) * T, 18 * NS, 23 * NS, T)


def line_then_fallback(sliver=None, short_low=None, fb_at=100 * NS, stop=140 * NS,
                       on_fb_at=85 * NS):
    """Line clock at 0.625 ns phases to 50 ns, a cut phase at the end, then the fallback."""
    pulses = [(k * 1.25 * NS, 0.625 * NS) for k in range(1, 40)]
    if sliver is not None:
        pulses.append((40 * 1.25 * NS, sliver))
    if short_low is not None:
        last = pulses[-1]
        pulses.append((last[0] + last[1] + short_low, 0.625 * NS))
    if fb_at is not None:
        pulses.append((fb_at, 20 * NS))
    t = grid(stop)
    on_fb = square([(on_fb_at, stop)], t) if on_fb_at is not None else numpy.zeros_like(t)
    return t, square(pulses, t), on_fb


def phases(t, out, on_fb, event=45 * NS):
    return loop_cases.event_phases(t, out, on_fb, VDD / 2, event, 5 * NS)


def test_event_phases_find_a_sliver_high():
    high, low, arrival = phases(*line_then_fallback(sliver=0.30 * NS))
    assert high == pytest.approx(0.30 * NS, abs=5 * PS)
    assert low == pytest.approx(0.625 * NS, abs=5 * PS)
    assert arrival == pytest.approx(100 * NS, abs=5 * PS)


def test_event_phases_find_a_short_low():
    high, low, _ = phases(*line_then_fallback(short_low=0.35 * NS))
    assert low == pytest.approx(0.35 * NS, abs=5 * PS)
    assert high == pytest.approx(0.625 * NS, abs=5 * PS)


def test_event_phases_ignore_phases_before_the_event():
    t, out, on_fb = line_then_fallback()
    out = numpy.maximum(out, square([(10.9 * NS, 0.1 * NS)], t))
    high, _, _ = phases(t, out, on_fb)
    assert high == pytest.approx(0.625 * NS, abs=5 * PS)


def test_event_phases_stop_at_the_fallback():
    t, out, on_fb = line_then_fallback(fb_at=80 * NS, on_fb_at=70 * NS)
    out = numpy.maximum(out, square([(110 * NS, 0.2 * NS)], t))
    high, _, arrival = phases(t, out, on_fb)
    assert arrival == pytest.approx(80 * NS, abs=5 * PS)
    assert high == pytest.approx(0.625 * NS, abs=5 * PS)


def test_event_phases_take_the_fallback_after_on_fb_only():
    # a long high before on_fb rises is no arrival
    t, out, on_fb = line_then_fallback(fb_at=100 * NS, on_fb_at=90 * NS)
    out = numpy.maximum(out, square([(60 * NS, 6 * NS)], t))
    _, _, arrival = phases(t, out, on_fb)
    assert arrival == pytest.approx(100 * NS, abs=5 * PS)


def test_event_phases_arrival_at_the_end_of_the_run():
    t, out, on_fb = line_then_fallback(fb_at=100 * NS, stop=106 * NS)
    _, _, arrival = phases(t, out, on_fb)
    assert arrival == pytest.approx(100 * NS, abs=5 * PS)
    t, out, on_fb = line_then_fallback(fb_at=100 * NS, stop=103 * NS)
    assert phases(t, out, on_fb)[2] is None


def test_event_phases_without_fallback():
    t, out, on_fb = line_then_fallback(sliver=0.2 * NS, fb_at=None, on_fb_at=None)
    out = numpy.maximum(out, square([(120 * NS, 1 * NS)], t))
    high, low, arrival = phases(t, out, on_fb)
    assert arrival is None
    assert high == pytest.approx(0.2 * NS, abs=5 * PS)
    assert low == pytest.approx(0.625 * NS, abs=5 * PS)


def test_event_phases_fail_on_flat_or_garbled_output():
    t = grid(140 * NS)
    flat = numpy.zeros_like(t)
    with pytest.raises(ValueError):
        phases(t, flat, flat)
    t, out, on_fb = line_then_fallback()
    out[1000] = numpy.nan
    with pytest.raises(ValueError):
        phases(t, out, on_fb)


def test_on_line_needs_on_fb_low_and_output_running():
    t, out, _ = line_then_fallback()
    low = numpy.zeros_like(t)
    assert loop_cases.on_line_at(t, low, out, VDD / 2, 45 * NS, T)
    assert not loop_cases.on_line_at(t, low + VDD, out, VDD / 2, 45 * NS, T)
    assert not loop_cases.on_line_at(t, low, numpy.zeros_like(t), VDD / 2, 45 * NS, T)


def test_errors_before_reads_the_last_cycles():
    tap0 = numpy.arange(1, 30) * T
    tap8 = tap0[:20] + T + 30 * PS
    tap8[-6:] += 10 * PS
    assert loop_cases.errors_before(tap0, tap8, 23 * T, T) == pytest.approx(40 * PS)
    with pytest.raises(ValueError):
        loop_cases.errors_before(tap0, tap8, 4 * T, T)


# model

@pytest.fixture
def params():
    return Params.load(ROOT / "tests/cases/params_tt.json")


def test_model_step_of_a_missing_edge_is_one_timed_out_dn_pulse(params):
    band = 1
    vctl0 = 0.9
    delay = interpolate(params.vctl, params.delay_ns[band], vctl0)
    dn = interpolate(params.vctl, params.dn_v_per_ns[band], vctl0)
    step = loop_cases.model_vctl_step(params, band, vctl0, 1)
    # DN alone for one stage and the time-out delay
    assert step == pytest.approx(-dn * (delay / 8 + params.timeout_dn_ns), rel=0.1)


def test_model_step_of_a_pause_is_one_time_out_too(params):
    one = loop_cases.model_vctl_step(params, 1, 0.9, 1)
    ten = loop_cases.model_vctl_step(params, 1, 0.9, 10)
    assert ten == pytest.approx(one, rel=0.1)


# whole analysis on synthetic waves

EVENT = 88.75 * NS


def synthetic_run(case, on_fb_at_event=False, slip=True):
    stop = 180 * NS
    t = grid(stop)
    at = EVENT
    gap_end = at + case.gap_periods * T
    tap0 = [k * T + 0.3 * NS for k in range(1, 34)
            if not at < k * T + 0.3 * NS < gap_end]
    tap8 = [x + T + 20 * PS for x in tap0]
    # the line runs two output cycles past the event
    line = [(k * 1.25 * NS + 0.1 * NS, 0.625 * NS) for k in range(1, int(at / 1.25 / NS) + 3)]
    out = line + [(150 * NS, 20 * NS)]
    wave = {
        "v(xtop.tap_p0)": square([(x, 2.5 * NS) for x in tap0], t),
        "v(xtop.tap_p8)": square([(x, 2.5 * NS) for x in tap8], t),
        "v(vctl)": 0.9 - 0.03 * (t > at + 3 * NS),
        "v(clk_out)": square(out, t),
        "v(on_fb)": square([(130 * NS, 80 * NS)] if not on_fb_at_event
                           else [(1 * NS, 219 * NS)], t),
        "v(slip)": square([(at + 3 * NS, 100 * NS)] if slip else [], t),
    }
    return t, wave


def test_analyse_reads_a_missing_edge():
    case = loop_cases.SETS["edge"][0]
    t, wave = synthetic_run(case)
    figures = loop_cases.analyse(case, t, wave, VDD, EVENT)
    assert figures["vctl_step_mv"] == pytest.approx(-30.0, abs=0.1)
    assert figures["fallback"] == 1 and figures["slip"] == 1
    assert figures["min_high_ns"] == pytest.approx(0.625, abs=0.01)
    assert figures["min_phase_ns"] == pytest.approx(0.625, abs=0.01)
    assert figures["error_before_ps"] == pytest.approx(20.0, abs=1.0)
    assert figures["fallback_after_ns"] == pytest.approx(150 - 88.75, abs=0.01)
    assert figures["event_ns"] == pytest.approx(88.75)


def test_analyse_reset_has_no_vctl_step():
    case = loop_cases.SETS["reset"][0]
    t, wave = synthetic_run(case, slip=False)
    figures = loop_cases.analyse(case, t, wave, VDD, EVENT)
    assert "vctl_step_mv" not in figures
    assert figures["slip"] == 0


def test_analyse_fails_off_the_line_clock_or_without_a_vector():
    case = loop_cases.SETS["edge"][0]
    t, wave = synthetic_run(case, on_fb_at_event=True)
    with pytest.raises(ValueError):
        loop_cases.analyse(case, t, wave, VDD, EVENT)
    t, wave = synthetic_run(case)
    del wave["v(slip)"]
    with pytest.raises(ValueError):
        loop_cases.analyse(case, t, wave, VDD, EVENT)
