import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"

VDD = 1.8
NS = 1e-9
PS = 1e-12
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# deck surgery

def first_word(line):
    words = line.split()
    return words[0].lower() if words else ""


def drop_cards(text, drop):
    """Remove each card whose first word satisfies drop, with its + lines."""
    out, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                out.append(line)
            continue
        dropping = drop(first_word(line))
        if not dropping:
            out.append(line)
    return "\n".join(out) + "\n"


def drop_subckts(text, names):
    out, skip = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and words[1] in names:
            skip = True
        if not skip:
            out.append(line)
        if skip and words[:1] == [".ends"]:
            skip = False
    return "\n".join(out) + "\n"


def models_and_cells(word):
    return word in (".lib", ".include")


def control(text):
    return text[text.index(".control"):text.index(".endc")]


def known_deck(name, drop, sources, subckts=()):
    """The committed deck with its device under test and stimulus replaced by known sources."""
    text = (BENCH / name).read_text()
    body = drop_cards(drop_subckts(text, subckts), drop)
    title, rest = body.split("\n", 1)
    deck = f"{title}\n.param vdd={VDD}\n{sources.strip()}\n{rest}"
    # measurement and print code untouched
    assert control(text) in deck
    return deck


def run(tmp_path, deck):
    """Run ngspice in batch, return the name = value lines in order and the whole log."""
    path = tmp_path / "deck.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    (tmp_path / "deck.log").write_text(log)
    figures = []
    for line in done.stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures.append((m.group(1), m.group(2).strip()))
    return figures, log


def values(figures):
    """Figures as floats, each name once."""
    out = {}
    for name, raw in figures:
        assert name not in out, f"{name} printed twice"
        assert NUMBER.match(raw), f"{name} = {raw} is not a number"
        out[name] = float(raw)
    return out


def number(x):
    return x if isinstance(x, str) else f"{x:.9g}"


def pwl(points):
    return "pwl(" + " ".join(f"{number(t)} {number(v)}" for t, v in points) + ")"


# ring.spice

RING_R = 1800.0
RING_RSUP = 2.0


def ring_vdd(t):
    """Supply node on the 1 us ramp through rsup, loaded by RING_R."""
    return VDD * min(t / 1e-6, 1.0) * RING_R / (RING_R + RING_RSUP)


def ring_deck(clock, load=f"rld vdd 0 {RING_R:g}"):
    drop = lambda w: models_and_cells(w) or w.startswith("x")
    return known_deck("ring.spice", drop, f"{clock}\n{load}")


def ring_pulse(period, duty, delay):
    # 100 ps edges, high time measured at the half level
    return f"pulse(0 {VDD} {delay} 100p 100p {duty * period - 100e-12} {period})"


def test_ring_known_clock(tmp_path):
    figs, log = run(tmp_path, ring_deck(f"vclk clk_ring 0 {ring_pulse(40 * NS, 0.4, 1.21e-6)}"))
    f = values(figs)
    assert set(f) == {"f_ring_mhz", "duty_pct", "start_ns", "power_uw"}, log
    assert f["f_ring_mhz"] == pytest.approx(25.0, abs=0.01)
    assert f["duty_pct"] == pytest.approx(40.0, abs=0.05)
    # first rise crosses 90% of the settled supply
    start = 1.21e-6 + 100 * PS * 0.9 * ring_vdd(2e-6) / VDD
    assert f["start_ns"] == pytest.approx(start / NS, abs=0.002)
    vnode = ring_vdd(2e-6)
    assert f["power_uw"] == pytest.approx(vnode ** 2 / RING_R * 1e6, rel=1e-3)


def test_ring_start_after_early_high(tmp_path):
    # High while vdd passes 0.5 V, low at 600 ns, one full-swing rise at 800 ns during
    # the ramp, then 30 MHz at 65% from 1.21 us. Start is the 800 ns rise.
    early = pwl([(0, VDD), (600e-9, VDD), (600.1e-9, 0), (800e-9, 0), (800.1e-9, VDD),
                 (900e-9, VDD), (900.1e-9, 0)])
    clock = (f"vclk clk_ring m {ring_pulse(1 / 30e6, 0.65, 1.21e-6)}\n"
             f"vearly m 0 {early}")
    f = values(run(tmp_path, ring_deck(clock))[0])
    assert f["f_ring_mhz"] == pytest.approx(30.0, abs=0.01)
    assert f["duty_pct"] == pytest.approx(65.0, abs=0.05)
    start = 800e-9 + 100 * PS * 0.9 * ring_vdd(800e-9) / VDD
    assert f["start_ns"] == pytest.approx(start / NS, abs=0.002)


def test_ring_stopped_clock_fails(tmp_path):
    figs, log = run(tmp_path, ring_deck("vclk clk_ring 0 0"))
    assert figs == []
    assert "a measurement failed" in log


def test_ring_clock_stops_in_window_fails(tmp_path):
    # six cycles from 1.21 us, then held low, inside the ten measured
    clock = ring_pulse(40 * NS, 0.4, 1.21e-6)
    stop = pwl([(0, 0), (1.43e-6, 0), (1.4301e-6, -VDD)])
    figs, log = run(tmp_path, ring_deck(f"vclk clk_ring m {clock}\nvstop m 0 {stop}"))
    assert figs == []
    assert "a measurement failed" in log


def test_ring_supply_sinking_fails(tmp_path):
    # the load returns current into the supply, so input power is negative
    load = f"rld vdd hi 100\nvhi hi 0 3"
    clock = f"vclk clk_ring 0 {ring_pulse(40 * NS, 0.4, 1.21e-6)}"
    figs, log = run(tmp_path, ring_deck(clock, load))
    assert figs == []
    assert "a measurement failed" in log


# rx.spice

RX_CONDITIONS = [(0.4, 200e6), (0.2, 200e6), (0.4, 100e6), (0.2, 100e6), (0.9, 200e6), (0.9, 100e6)]
RX_TAGS = ["0p8vpp_200mhz", "0p4vpp_200mhz", "0p8vpp_100mhz", "0p4vpp_100mhz",
           "1p8vpp_200mhz", "1p8vpp_100mhz"]
RX_NAMES = ["delay_ns", "duty_pct", "skew_ps", "power_uw"]
RX_R = 3600.0


def rx_deck(ref_p, ref_n, ref_in=None, load=f"rld vdd 0 {RX_R:g}", more=""):
    """ref_in, ref_p, ref_n as pulse sources in terms of the deck's fin and amp."""
    if ref_in is None:
        ref_in = f"pulse(0 {{vsup}} {{0.1/fin}} 50p 50p {{0.5/fin-50p}} {{1/fin}})"
    drop = lambda w: (models_and_cells(w) or w.startswith("x")
                      or w in ("vsrc", "rsrc", "cpad", "cldp", "cldn"))
    sources = f"vin ref_in 0 {ref_in}\nvp ref_p 0 {ref_p}\nvn ref_n 0 {ref_n}\n{load}\n{more}"
    return known_deck("rx.spice", drop, sources)


def rx_pair(delay, duty, s_rise, s_fall, period="1/fin", glitch=False):
    """ref_p delayed from ref_in, ref_n falling s_rise after ref_p rises
    and rising s_fall after ref_p falls. A glitch is one extra 300 ps high
    pulse on ref_p at 40 ns, in a low phase of every condition."""
    p = f"pulse(0 {{vsup}} {{0.1/fin+{delay}}} 50p 50p {{{duty}/fin-50p}} {{{period}}})"
    n = (f"pulse({{vsup}} 0 {{0.1/fin+{delay}+{s_rise}}} 50p 50p "
         f"{{{duty}/fin-50p+{s_fall}-{s_rise}}} {{{period}}})")
    return p, n, glitch


def rx_run(tmp_path, pair, **kw):
    p, n, glitch = pair
    if not glitch:
        return run(tmp_path, rx_deck(p, n, **kw))
    more = f"vg gp 0 pwl(0 0 40n 0 40.02n {VDD} 40.3n {VDD} 40.32n 0)"
    deck = rx_deck("0", n, more=more, **kw)
    assert "vp ref_p 0 0\n" in deck
    return run(tmp_path, deck.replace("vp ref_p 0 0\n", f"vp ref_p gp {p}\n"))


def rx_figures(figs):
    """(missed, timing) for each condition in the deck's order, and the worst skew."""
    names = [n for n, _ in figs]
    want = []
    for tag in RX_TAGS:
        want += [f"missed_{tag}"] + RX_NAMES
    assert names == want + ["skew_max_ps"], names
    got = []
    for k in range(len(RX_TAGS)):
        part = figs[5 * k:5 * k + 5]
        got.append((values(part[:1])[f"missed_{RX_TAGS[k]}"], values(part[1:])))
    return got, values(figs[-1:])["skew_max_ps"]


# delay 300 ps at 0.9 V amplitude, 500 ps at 0.4 V, 580 ps at 0.2 V
RX_DELAY = "(0.3n+(0.9-amp)*0.4n)"


@pytest.mark.parametrize("s_rise,s_fall,skew", [(20e-12, 50e-12, 50.0), (-70e-12, 30e-12, 70.0)],
                         ids=["fall_side_worst", "rise_side_worst"])
def test_rx_known_pair(tmp_path, s_rise, s_fall, skew):
    figs, log = rx_run(tmp_path, rx_pair(RX_DELAY, 0.55, s_rise, s_fall))
    got, worst = rx_figures(figs)
    for (amp, fin), (missed, f) in zip(RX_CONDITIONS, got):
        assert missed == 0
        assert f["delay_ns"] == pytest.approx(0.3 + (0.9 - amp) * 0.4, abs=1e-4)
        assert f["duty_pct"] == pytest.approx(55.0, abs=0.01)
        assert f["skew_ps"] == pytest.approx(skew, abs=0.1)
        assert f["power_uw"] == pytest.approx(VDD ** 2 / RX_R * 1e6, rel=1e-4)
    assert worst == pytest.approx(skew, abs=0.1)


# skew by condition, the largest in the second condition or in the last
@pytest.mark.parametrize("s_rise,skews", [
    ("(fin*1e-19+(0.9-amp)*40p)", [40.0, 48.0, 30.0, 38.0, 20.0, 10.0]),
    ("(4e-3/fin+amp*20p)", [28.0, 24.0, 48.0, 44.0, 38.0, 58.0]),
], ids=["worst_second", "worst_last"])
def test_rx_worst_skew_over_conditions(tmp_path, s_rise, skews):
    figs, log = rx_run(tmp_path, rx_pair(RX_DELAY, 0.5, s_rise, s_rise))
    got, worst = rx_figures(figs)
    assert [f["skew_ps"] for _, f in got] == pytest.approx(skews, abs=0.1)
    assert worst == pytest.approx(max(skews), abs=0.1)


def test_rx_short_delay_low_duty(tmp_path):
    # 40% duty and 100 ps delay, ref_p falls before ref_in does
    figs, log = rx_run(tmp_path, rx_pair("100p", 0.4, 10e-12, 10e-12))
    got, _ = rx_figures(figs)
    for missed, f in got:
        assert missed == 0
        assert f["delay_ns"] == pytest.approx(0.1, abs=1e-4)
        assert f["duty_pct"] == pytest.approx(40.0, abs=0.01)


def test_rx_extra_edge_counted(tmp_path):
    # one 300 ps glitch on ref_p at 40 ns, inside every count window, before the timed cycle
    figs, log = rx_run(tmp_path, rx_pair(RX_DELAY, 0.55, 20e-12, 20e-12, glitch=True))
    got, worst = rx_figures(figs)
    assert [missed for missed, _ in got] == [2] * 6, log
    assert worst == pytest.approx(20.0, abs=0.1)


def test_rx_half_rate_fails(tmp_path):
    # 5 rises and 4 falls on ref_p, 5 falls and 4 rises on ref_n, in 9 input cycles
    figs, log = run(tmp_path, rx_deck(*rx_pair(RX_DELAY, 1.0, 0, 0, period="2/fin")[:2]))
    assert figs == [(f"missed_{tag}", "18") for tag in RX_TAGS], log
    assert log.count("error measure failed") == 6
    assert "no skew_max_ps" in log


def test_rx_one_condition_half_rate_no_worst(tmp_path):
    # half rate at 100 MHz only: those three conditions miss edges and give no timing
    pair = rx_pair(RX_DELAY, "(fin<150e6 ? 1.0 : 0.5)", 0, 0, period="(fin<150e6 ? 2 : 1)/fin")
    figs, log = run(tmp_path, rx_deck(*pair[:2]))
    names = [n for n, _ in figs]
    assert "skew_max_ps" not in names, log
    missed = {n: float(v) for n, v in figs if n.startswith("missed_")}
    assert missed == {"missed_0p8vpp_200mhz": 0, "missed_0p4vpp_200mhz": 0,
                      "missed_0p8vpp_100mhz": 18, "missed_0p4vpp_100mhz": 18,
                      "missed_1p8vpp_200mhz": 0, "missed_1p8vpp_100mhz": 18}, log
    assert log.count("error measure failed") == 3
    assert "skew measured in 3 of 6 conditions" in log


def test_rx_stuck_outputs_miss_all(tmp_path):
    # ref_p never rises: all 36 edges missed. ref_n stuck with ref_p running: 18.
    figs, log = run(tmp_path, rx_deck("0", "{vsup}"))
    assert [(n, float(v)) for n, v in figs] == [(f"missed_{tag}", 36) for tag in RX_TAGS], log
    p, _, _ = rx_pair(RX_DELAY, 0.55, 0, 0)
    figs, log = run(tmp_path, rx_deck(p, "{vsup}"))
    assert [(n, float(v)) for n, v in figs] == [(f"missed_{tag}", 18) for tag in RX_TAGS], log
    assert log.count("error measure failed") == 6


def test_rx_stopped_input_fails(tmp_path):
    figs, log = run(tmp_path, rx_deck(*rx_pair(RX_DELAY, 0.55, 0, 0)[:2], ref_in="0"))
    assert figs == []
    assert log.count("error input did not run") == 6
    assert log.count("error measure failed") == 6


def test_rx_supply_sinking_fails(tmp_path):
    load = "rld vdd hi 3600\nvhi hi 0 3"
    figs, log = run(tmp_path, rx_deck(*rx_pair(RX_DELAY, 0.55, 0, 0)[:2], load=load))
    assert [n for n, _ in figs] == [f"missed_{tag}" for tag in RX_TAGS], log
    assert log.count("error measure failed") == 6


# rx_stop.spice

def stop_deck(inp, p, n):
    """Clean input, ref_p and ref_n as PWLs of (time, level) with 80 ps edges.

    A level may be a deck expression in case. The noise source is zero."""
    drop = lambda w: (models_and_cells(w) or w.startswith("x")
                      or w in ("vsig", "vnz", "rsrc", "cpad", "cldp", "cldn"))

    def edges(points):
        corners, level = [(0, points[0][1])], points[0][1]
        for t, v in points[1:]:
            corners += [(t - 40e-12, level), (t + 40e-12, v)]
            level = v
        return pwl(corners)

    sources = (f"vnz nz 0 0\nvsig src nz {edges(inp)}\n"
               f"vp ref_p 0 {edges(p)}\nvn ref_n 0 {edges(n)}")
    return known_deck("rx_stop.spice", drop, sources)


def running(first, last, period=5e-9, high=VDD, low=0):
    """200 MHz square, rising at first, last edge before last."""
    out, t, up = [], first, True
    while t < last:
        out.append((t, high if up else low))
        t += period / 2
        up = not up
    return out


def burst(start, pulses, high, low):
    """Pulses of 2 ns every 4 ns, levels as deck expressions in case."""
    out = []
    for k in range(pulses):
        out += [(start + 4e-9 * k, high), (start + 4e-9 * k + 2e-9, low)]
    return out


# The input toggles from 2 ns, last down at 49.5 ns. In case 0 it rises again at 52 ns
# and stops high, in case 1 it stops low, in case 2 it steps to the mid level at 52 ns,
# which crosses nothing. ref_p follows 1 ns later, ref_n is its complement 20 ps later.
STOP_IN = [(0, 0)] + running(2e-9, 50e-9) + [(52e-9, "{case==0 ? 1.8 : case==2 ? 0.9 : 0}")]
STOP_P = [(0, 0)] + running(3e-9, 51e-9) + [(53e-9, "{case==0 ? 1.8 : 0}")]
STOP_N = [(0, VDD)] + running(3.02e-9, 51.02e-9, high=0.0, low=VDD) + [(53.02e-9, "{case==0 ? 0 : 1.8}")]


# final levels after the stop: ref_p high only in case 0, ref_n the other way
P_LAST = "{case==0 ? 1.8 : 0}"
N_LAST = "{case==0 ? 0 : 1.8}"


def test_rx_stop_counts_edges_per_case(tmp_path):
    # one pulse on ref_p at 100 ns in case 1, three at 300 ns in case 2
    p = (STOP_P + burst(100e-9, 1, "{case==2 ? 0 : 1.8}", P_LAST)
         + burst(300e-9, 3, "{case==1 ? 0 : 1.8}", P_LAST))
    figs, log = run(tmp_path, stop_deck(STOP_IN, p, STOP_N))
    f = values(figs)
    assert set(f) == {"edges_high", "edges_low", "edges_mid",
                      "last_edge_high_ns", "last_edge_low_ns", "last_edge_mid_ns"}, log
    assert (f["edges_high"], f["edges_low"], f["edges_mid"]) == (0, 2, 6)
    # ref_n answers the rise at 52 ns at 53.02 ns, the bursts end at 102 and 310 ns
    assert f["last_edge_high_ns"] == pytest.approx(1.02, abs=2e-4)
    assert f["last_edge_low_ns"] == pytest.approx(102 - 49.5, abs=2e-4)
    assert f["last_edge_mid_ns"] == pytest.approx(310 - 49.5, abs=2e-4)


def test_rx_stop_counts_in_other_order(tmp_path):
    # two pulses on ref_n at 200 ns in case 0, and in case 2 one on ref_n at 100 ns
    # and one on ref_p at 150 ns
    n = (STOP_N + burst(100e-9, 1, "{case==1 ? 1.8 : 0}", N_LAST)
         + burst(200e-9, 2, "1.8", N_LAST))
    p = STOP_P + burst(150e-9, 1, "{case==1 ? 0 : 1.8}", P_LAST)
    figs, log = run(tmp_path, stop_deck(STOP_IN, p, n))
    f = values(figs)
    assert (f["edges_high"], f["edges_low"], f["edges_mid"]) == (4, 0, 4), log
    assert f["last_edge_high_ns"] == pytest.approx(206 - 52, abs=2e-4)
    # ref_n's answer at 50.52 ns, 20 ps after ref_p's
    assert f["last_edge_low_ns"] == pytest.approx(50.52 - 49.5, abs=2e-4)
    assert f["last_edge_mid_ns"] == pytest.approx(152 - 49.5, abs=2e-4)


def test_rx_stop_answer_in_flight_not_counted(tmp_path):
    # ref_p 3 ns behind the input, longer than its half period, so the answer to the fall at
    # 49.5 ns comes after the rise at 52 ns in case 0. One pulse on ref_p at 100 ns in case 2.
    p = ([(0, 0)] + running(5e-9, 53e-9) + [(55e-9, P_LAST)]
         + burst(100e-9, 1, "{case==1 ? 0 : 1.8}", P_LAST))
    n = [(0, VDD)] + running(5.02e-9, 53.02e-9, high=0.0, low=VDD) + [(55.02e-9, N_LAST)]
    figs, log = run(tmp_path, stop_deck(STOP_IN, p, n))
    f = values(figs)
    assert (f["edges_high"], f["edges_low"], f["edges_mid"]) == (0, 0, 2), log
    assert f["last_edge_high_ns"] == pytest.approx(55.02 - 52, abs=2e-4)
    assert f["last_edge_low_ns"] == pytest.approx(52.52 - 49.5, abs=2e-4)
    assert f["last_edge_mid_ns"] == pytest.approx(102 - 49.5, abs=2e-4)


def test_rx_stop_missing_answer_in_flight_fails(tmp_path):
    # as above, but ref_p never answers the rise at 52 ns in case 0
    p = [(0, 0)] + running(5e-9, 53e-9) + [(55e-9, 0)]
    n = [(0, VDD)] + running(5.02e-9, 53.02e-9, high=0.0, low=VDD) + [(55.02e-9, N_LAST)]
    figs, log = run(tmp_path, stop_deck(STOP_IN, p, n))
    assert "edges_high" not in values(figs), log
    assert "did not answer the last input edge 0 on ref_p and 1 on ref_n" in log


def test_rx_stop_not_running_fails(tmp_path):
    figs, log = run(tmp_path, stop_deck(STOP_IN, [(0, 0)], [(0, VDD)]))
    assert figs == []
    assert log.count("did not run before the stop 0 edges") == 3


def test_rx_stop_still_input_fails(tmp_path):
    figs, log = run(tmp_path, stop_deck([(0, 0)], STOP_P, STOP_N))
    assert figs == []
    assert log.count("did not run before the stop 0 edges") == 3


def test_rx_stop_short_run_fails(tmp_path):
    # two cycles between 20 ns and the stop, four edges on ref_p
    p = [(0, 0)] + running(31e-9, 41e-9)
    n = [(0, VDD)] + running(31.02e-9, 41.02e-9, high=0.0, low=VDD)
    figs, log = run(tmp_path, stop_deck(STOP_IN, p, n))
    assert figs == []
    assert log.count("did not run before the stop 4 edges") == 3


def test_rx_stop_no_answer_fails(tmp_path):
    # outputs stop 5 ns before the input's last crossing, after ten edges from 20 ns
    p = [(0, 0)] + running(3e-9, 45e-9)
    n = [(0, VDD)] + running(3.02e-9, 45.02e-9, high=0.0, low=VDD)
    figs, log = run(tmp_path, stop_deck(STOP_IN, p, n))
    assert figs == []
    assert log.count("did not answer the last input edge") == 3


# combiner.spice

COMB_R = 1800.0
PRESC_R = 3600.0


def line_clock(highs, phase=0.1, cycles=14, rate=4):
    """clk_line rising every tref/rate from 2 ns + phase, high for highs[k] of a period in turn.

    Times are deck expressions in tref, so the 100 MHz run is the same pattern twice as slow."""
    pts, edge = [(0, 0)], 0.01
    for k in range(cycles * rate):
        rise = (k + phase) / rate
        fall = rise + highs[k % len(highs)] / rate
        for t, v in ((rise - edge / 2 / rate, 0), (rise + edge / 2 / rate, VDD),
                     (fall - edge / 2 / rate, VDD), (fall + edge / 2 / rate, 0)):
            pts.append((f"{{2n+{t:.6f}*tref}}", v))
    return pwl(pts)


def div8(period="{2*tref}"):
    return f"pulse(0 {VDD} {{2n+0.3*tref}} 20p 20p {{tref-20p}} {period})"


def comb_deck(clk, div):
    # the switch's gated clock and its wire go with the cells
    drop = lambda w: models_and_cells(w) or w.startswith("x") or w in ("cwg", "cwgb")
    sources = (f"vclk clk_line 0 {clk}\nvdiv clk_div8 0 {div}\n"
               f"rdut vdd 0 {COMB_R:g}\nrpre vddp 0 {PRESC_R:g}")
    return known_deck("combiner.spice", drop, sources)


def comb_expect(tag, hmin, hmax):
    scale = {200: 1250.0, 100: 2500.0}[tag]
    return {f"clk_high_min_ps_{tag}": hmin * scale, f"clk_high_max_ps_{tag}": hmax * scale,
            f"clk_low_min_ps_{tag}": (1 - hmax) * scale,
            f"clk_low_max_ps_{tag}": (1 - hmin) * scale,
            f"clk_period_ps_{tag}": scale, f"div8_period_ps_{tag}": 8 * scale,
            f"comb_power_mw_{tag}": VDD ** 2 / COMB_R * 1e3,
            f"presc_power_mw_{tag}": VDD ** 2 / PRESC_R * 1e3}


# high times in line periods, shortest before and after the longest
COMB_ORDERS = {"short_first": [0.50, 0.40, 0.62, 0.52], "long_first": [0.52, 0.62, 0.40, 0.50]}


@pytest.mark.parametrize("order,phase", [("short_first", 0.1), ("long_first", 0.8)],
                         ids=["short_first_opens_low", "long_first_opens_high"])
def test_combiner_known_clock(tmp_path, order, phase):
    figs, log = run(tmp_path, comb_deck(line_clock(COMB_ORDERS[order], phase), div8()))
    got = values(figs)
    want = {**comb_expect(200, 0.40, 0.62), **comb_expect(100, 0.40, 0.62)}
    assert set(got) == set(want), log
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=0.05, rel=1e-4), name


def test_combiner_half_rate_fails(tmp_path):
    # line at twice the reference, twenty rises in the window
    figs, log = run(tmp_path, comb_deck(line_clock([0.5], rate=2), div8()))
    assert figs == []
    assert "edges missing at 200 MHz" in log and "edges missing at 100 MHz" in log


def test_combiner_stopped_prescaler_fails(tmp_path):
    figs, log = run(tmp_path, comb_deck(line_clock([0.5]), "0"))
    assert figs == []
    assert "edges missing at 200 MHz" in log and "edges missing at 100 MHz" in log


# comb2t.spice

def comb2t_deck(div, flag, line="0"):
    """clk_div8, false_2t and clk_line as sources, clk_line still unless given."""
    drop = lambda w: models_and_cells(w) or w.startswith("x")
    sources = f"vdiv clk_div8 0 {div}\nvflag false_2t 0 {flag}\nvline clk_line 0 {line}"
    return known_deck("comb2t.spice", drop, sources)


# clk_line at 800 MHz, four rises a reference cycle
LINE_800 = f"pulse(0 {VDD} 2.1n 20p 20p 605p 1.25n)"


def flag_in(run_tsk):
    """false_2t rising at 100 ns in the run with stage delay run_tsk."""
    return pwl([(0, 0), (100e-9, 0), (100.02e-9, f"{{abs(tsk-{run_tsk})<1p ? 1.8 : 0}}")])


def test_comb2t_counts_and_flags(tmp_path):
    # prescaled period 16 stage delays, 10 ns at 1T and 20 ns at 2T
    div = f"pulse(0 {VDD} 2.5n 20p 20p {{8*tsk-20p}} {{16*tsk}})"
    figs, log = run(tmp_path, comb2t_deck(div, flag_in("1.25n")))
    assert values(figs) == {"count_1t": 16, "false_1t": 0, "count_2t": 8, "false_2t": 1}, log


def test_comb2t_counts_and_flags_swapped(tmp_path):
    div = f"pulse(0 {VDD} 2.5n 20p 20p {{8*(1.875n-tsk)-20p}} {{16*(1.875n-tsk)}})"
    figs, log = run(tmp_path, comb2t_deck(div, flag_in("0.625n")))
    assert values(figs) == {"count_1t": 8, "false_1t": 1, "count_2t": 16, "false_2t": 0}, log


def test_comb2t_window_ends(tmp_path):
    # rises at 11.9 and 172.1 ns fall outside the window, 12.1 and 171.9 ns inside
    pts = [(0, 0)]
    for t in (11.9e-9, 12.1e-9, 171.9e-9, 172.1e-9):
        pts += [(t - 10e-12, 0), (t + 10e-12, VDD), (t + 40e-12, VDD), (t + 60e-12, 0)]
    figs, log = run(tmp_path, comb2t_deck(pwl(pts), "0"))
    assert values(figs) == {"count_1t": 2, "false_1t": 0, "count_2t": 2, "false_2t": 0}, log


def test_comb2t_stopped_prescaler_fails(tmp_path):
    figs, log = run(tmp_path, comb2t_deck("0", "0", LINE_800))
    assert not [n for n, _ in figs if n.startswith("count")], log
    assert log.count("clk_div8 stopped") == 2
    # the flag is still read
    assert values(figs) == {"false_1t": 0, "false_2t": 0}, log


def test_comb2t_still_line_counts_zero(tmp_path):
    # a lock to two periods can cancel clk_line, and the monitor then reads 0
    figs, log = run(tmp_path, comb2t_deck("0", flag_in("1.25n")))
    assert values(figs) == {"count_1t": 0, "false_1t": 0, "count_2t": 0, "false_2t": 1}, log


def test_comb2t_divider_running_with_line(tmp_path):
    # the line runs in both runs and the divider follows it
    div = f"pulse(0 {VDD} 2.5n 20p 20p {{8*tsk-20p}} {{16*tsk}})"
    figs, log = run(tmp_path, comb2t_deck(div, "0", LINE_800))
    assert values(figs) == {"count_1t": 16, "false_1t": 0, "count_2t": 8, "false_2t": 0}, log


# pdcp.spice

# The deck runs one detector 17 times, setting the band bit sources vb0 to vb2, the held
# level vset and the edge removal vmiss between runs. The known cell reads those nodes
# and plays that run's waveforms, so each figure must come from its own run.
# Pump pulses are tens of volts through 10 Mohm so the vctl drift leaks back too little to see.
PD_R = 10e6
PD_SK = 200e-12
BANDS = range(8)
ENDS = {"lo": VDD / 3, "hi": 2 * VDD / 3}
PD_PAIR = 2e-9


def grid(t):
    return round(t / 5e-12) * 5e-12


def high_pulses(pulses):
    """Logic pulses as (start, width) on the 5 ps grid, with 5 ps edges, as a PWL."""
    pts = [(0, 0)]
    for start, width in pulses:
        a, b = grid(start), grid(start + width)
        pts += [(a, 0), (a + 5e-12, VDD), (b, VDD), (b + 5e-12, 0)]
    return pwl(pts)


def charge_pulses(pulses):
    """Pump charge as (start, coulombs), each a 200 ps current pulse through PD_R."""
    pts = [(0, 0)]
    for start, q in pulses:
        a, v = grid(start), q / 200e-12 * PD_R
        pts += [(a, 0), (a + 20e-12, v), (a + 200e-12, v), (a + 220e-12, 0)]
    return pwl(pts)


def run_select(band=None, end=None):
    """B-source factor that is 1 in one run: a band run, or the pump run when band is None."""
    if band is None:
        return "(v(miss) > 0.5)"
    bits = " + ".join(f"{1 << k}*(v(sb{k}) < {VDD / 2})" for k in range(3))
    return (f"(v(miss) < 0.5)*(abs({bits} - {band}) < 0.5)"
            f"*(abs(v(set) - {ENDS[end]:.9g}) < 0.05)")


def pd_known(runs, pump):
    """runs maps (band, end) to dict(up, dn, slip, charge); pump holds the pump run's waves.

    Waves are pulse lists for high_pulses, or (start, q) lists for charge_pulses."""
    cards, terms = [], {"up": [], "dn": [], "dn_sw": [], "slip": [], "q": []}
    n = 0
    for (band, end), waves in list(runs.items()) + [((None, None), pump)]:
        sel = run_select(band, end)
        for node, shape in waves.items():
            key = "q" if node == "charge" else node
            src = charge_pulses(shape) if node == "charge" else high_pulses(shape)
            cards.append(f"vw{n} w{n} 0 {src}")
            terms[key].append(f"v(w{n})*{sel}")
            n += 1
    body = lambda key: " + ".join(terms[key]) or "0"
    return "\n".join(cards + [
        ".subckt known vctl set sb0 sb1 sb2 miss " + " ".join(f"w{k}" for k in range(n)),
        f"bup up 0 v={body('up')}",
        f"bdn dn 0 v={body('dn')}",
        f"bdnsw dn_sw 0 v={body('dn_sw')}",
        f"bq q set v={body('q')}",
        f"rq q vctl {PD_R:g}",
        ".ends",
        "xdut vctl set sb0 sb1 sb2 miss " + " ".join(f"w{k}" for k in range(n)) + " known",
        f"bslip slip 0 v={body('slip')}",
    ])


# preset run: vctl follows a ramp from vdd/3 at 1 ns to 0.98 vdd at 21 ns, crossing 0.95 vdd
# 19.07 ns after the preset edge
PRESET_TOP = 0.98 * VDD
PRESET_RISE_NS = 20.0 * (0.95 - 1 / 3) / (0.98 - 1 / 3)


def pd_preset(preset_high=True):
    level = VDD if preset_high else 0.0
    return "\n".join([
        f"vprek preset 0 pwl(0 0 1n 0 1.08n {level})",
        f"vtgt tgt 0 pwl(0 {VDD / 3:.6f} 1n {VDD / 3:.6f} 21n {PRESET_TOP:.6f})",
        "bpv vctl 0 i=(v(pon) > 0.5)*(v(vctl) - v(tgt))/100",
    ])


def pd_deck(runs, pump, preset_high=True):
    drop = lambda w: models_and_cells(w) or w.startswith("x") or w.startswith("b")
    subckts = ("drvgate", "drvlvl", "lineload")
    sources = pd_known(runs, pump) + "\n" + pd_preset(preset_high)
    return known_deck("pdcp.spice", drop, sources, subckts)


FC = 1e-15


def band_runs(slip=None):
    """Distinct overlaps and charge for each band and window end."""
    runs = {}
    for e, end in enumerate(ENDS):
        for b in BANDS:
            k = 8 * e + b
            runs[(b, end)] = {"up": [(PD_PAIR, 300e-12 + 10e-12 * k)],
                              "dn": [(PD_PAIR + 20e-12, 400e-12 - 5e-12 * k)],
                              "charge": [(PD_PAIR + 1e-9, (0.1 * k - 0.7) * FC)],
                              "slip": (slip or {}).get((b, end), [])}
    return runs


def pump_run(q0=2.0 * FC, iup=10e-6, idn=8e-6, slip=((20e-9, 10.5e-9),)):
    """Pairs at 2, 7 and 12 ns with zero skew, sk late and sk early, then the missing edges."""
    return {"up": [(PD_PAIR, 450e-12)], "dn": [(PD_PAIR, 430e-12)],
            "dn_sw": [(PD_PAIR, 410e-12), (17e-9, 640e-12)],
            "charge": [(3e-9, q0), (8e-9, q0 + iup * PD_SK), (13e-9, q0 - idn * PD_SK),
                       (18e-9, -27 * FC), (23e-9, 1.5 * FC)],
            "slip": list(slip)}


def test_pdcp_known_pump(tmp_path):
    figs, log = run(tmp_path, pd_deck(band_runs(), pump_run()))
    f = values(figs)
    want = {}
    for e, end in enumerate(ENDS):
        for b in BANDS:
            k = 8 * e + b
            want[f"overlap_up_ps_b{b}_{end}"] = 300 + 10 * k
            want[f"overlap_dn_ps_b{b}_{end}"] = 400 - 5 * k
            want[f"qnet_fc_b{b}_{end}"] = 0.1 * k - 0.7
    want.update({
        "overlap_up_ps_mid": 450, "overlap_dn_ps_mid": 430, "qnet_fc_mid": 2.0,
        "icp_up_ua_mid": 10.0, "icp_dn_ua_mid": 8.0,
        # -q over the mean pump current
        "static_error_ps_mid": -2e-15 / 9e-6 / PS,
        "slip_before": 0, "slip_set": 1, "slip_after_clear": 0, "slip_zero_skew": 0,
        "slip_at_200ps_skew": 0, "capped_dn_ps": 640, "capped_q_fc": -27.0, "partner_q_fc": 1.5,
        "preset_level_v": PRESET_TOP, "preset_level_frac": 0.98, "preset_drift_mv": 0.0,
        "preset_rise_ns": PRESET_RISE_NS,
    })
    assert set(f) == set(want), log
    for name, value in want.items():
        tolerance = 0.05 if name == "preset_rise_ns" else 1e-3
        assert f[name] == pytest.approx(value, rel=2e-3, abs=tolerance), name


def test_pdcp_preset_that_falls_is_an_error(tmp_path):
    figs, log = run(tmp_path, pd_deck(band_runs(), pump_run(), preset_high=False))
    assert "error preset did not stay high in the preset run" in log
    assert "preset_rise_ns" not in values(figs)


@pytest.mark.parametrize("band_slip,pump_slip,flags", [
    ({}, [(19e-9, 1e-9)], (0, 0, 0, 0, 0)),
    ({}, [(15.8e-9, 15.15e-9)], (1, 1, 1, 0, 0)),
    ({(5, "hi"): [(2.5e-9, 1e-9)]}, [(20e-9, 10.5e-9)], (0, 1, 0, 1, 0)),
    ({(0, "lo"): [(2.5e-9, 1e-9)]}, [(27e-9, 5e-9)], (0, 1, 1, 1, 0)),
    ({}, [(4e-9, 1e-9), (20e-9, 10.5e-9)], (0, 1, 0, 1, 0)),
    ({}, [(9e-9, 1e-9), (20e-9, 10.5e-9)], (0, 1, 0, 0, 1)),
], ids=["set_cleared_too_early", "set_before_and_kept", "band_run_slips",
        "first_run_slips_clear_missed", "zero_skew_pair_slips", "skewed_pair_slips"])
def test_pdcp_slip_flags(tmp_path, band_slip, pump_slip, flags):
    figs, log = run(tmp_path, pd_deck(band_runs(band_slip), pump_run(slip=pump_slip)))
    f = values(figs)
    names = ("slip_before", "slip_set", "slip_after_clear", "slip_zero_skew", "slip_at_200ps_skew")
    assert tuple(f[n] for n in names) == flags, log


def test_pdcp_unarmed_band_fails(tmp_path):
    # band 3 at the high end shows UP but no DN pulse, band 6 at the low end neither
    runs = band_runs()
    runs[(3, "hi")]["dn"] = []
    runs[(6, "lo")].update(up=[], dn=[])
    figs, log = run(tmp_path, pd_deck(runs, pump_run()))
    f = values(figs)
    for tag in ("b3_hi", "b6_lo"):
        assert not [n for n in f if n.endswith(tag)], log
    assert "no pump pair at band 3 hi" in log and "no pump pair at band 6 lo" in log
    assert f["qnet_fc_b3_lo"] == pytest.approx(-0.4, abs=1e-3)


def test_pdcp_reversed_pump_sign(tmp_path):
    # more charge for the early feedback edge, the pump's sign is wrong
    f = values(run(tmp_path, pd_deck(band_runs(), pump_run(iup=-10e-6, idn=-8e-6)))[0])
    assert f["icp_up_ua_mid"] == pytest.approx(-10.0, rel=2e-3)
    assert f["icp_dn_ua_mid"] == pytest.approx(-8.0, rel=2e-3)
    assert f["static_error_ps_mid"] == pytest.approx(2e-15 / 9e-6 / PS, rel=2e-3)


def test_pdcp_dead_pump_fails(tmp_path):
    # 1 fC a cycle at every skew, 5 pA of pump response
    figs, log = run(tmp_path, pd_deck(band_runs(), pump_run(q0=FC, iup=5e-12, idn=5e-12)))
    printed = dict(figs)
    assert "static_error_ps_mid" not in printed, log
    assert "under the floor" in log
    # the rest is still measured
    assert values(figs)["qnet_fc_mid"] == pytest.approx(1.0, rel=2e-3)
