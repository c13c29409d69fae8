"""Stage delay of kaomul_vcdl with kaomul_bias per band at the two ends of the control window,
then each stage's delay at the lock points of 200 and 100 MHz.

The range takes one transient per corner. The reference reaches in_p and in_n in anti-phase
through kit inverters, as the receiver's ref_p and ref_n. vctl sits behind a source
resistance and the 1 pF loop capacitor at the window's low end, vdd/3, and steps once to its
high end, 2 vdd/3. At each end the band walks all eight codes. The start and the step are
each followed by edges at the lock period until the bias has settled. Each measured rising
edge follows edges at its own vctl with every band capacitor pumped, so its history is that
of a lock. The lock points follow in a few more transients, driven at each reference's own
period and duty, unless the argument range is given. With tuning as well the same transient
steps on down through inner vctl points, and line_edges.txt holds the tuning curve of each
band for the datasheet, outside CI.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner as corner_check  # noqa: E402
import measure  # noqa: E402
import spiceinit  # noqa: E402

STAGES = 8
KIT_CELLS = ("inv_2",)

# Gray path from 0 to 7, five bits turn on and two off
BAND_PATH = (0, 4, 6, 2, 3, 1, 5, 7)

# window ends in the order run
POINTS = ("lo", "hi")

# Inner vctl points of the tuning curve, shares of vdd, run after the window ends when asked
# for. They go to line_edges.txt alone and no printed figure reads them.
TUNING = (0.58, 0.50, 0.43, 0.38)

# schedule, ns
T_START_NS = 0.3
EDGE_NS = 0.08
GAP_NS = 0.4

# settling after the DC start and after the vctl step, at least this long and this many edges
SETTLE_START_NS = 35.0
SETTLE_STEP_NS = 12.0
START_EDGES = 4
STEP_EDGES = 3

# high time of the first edge after the start or a bit turning off, in line delays
FIRST_HIGH = 2.0
WARM_HIGH = 0.75

# A measured edge's window runs from its drive edge through D0 and the line, 5% long.
WINDOW = 1.2
MAX_STEP_PS = 50

# Line delay at each window end and band, tt, from this bench's run on the extracted line, a
# few percent up. Only the schedule uses it, and each measured edge is checked to leave tap8
# inside its window.
LINE_NS = {
    "lo": (7.9, 9.9, 11.9, 13.9, 14.3, 16.4, 19.5, 21.3),
    "hi": (3.9, 4.6, 5.3, 5.9, 5.9, 6.6, 7.8, 8.4),
}
# slow and fast corners against LINE_NS, from this bench's runs, a few percent up
PROCESS_SCALE = {"ss": 1.35, "ff": 0.9}
RETRY_SCALE = 1.5

# drive and loads
R_SRC = 100
R_LOGIC = 1000
R_CTL = 1000
C_LOOP = 1e-12
C_IN = 4e-15
C_CLK_LINE = 4e-15
C_PD_REF = 2 * 1.788e-15 + 5e-15
C_PD_FIRST = 1.645e-15 + 3e-15
C_WATCHDOG = 1.788e-15 + 2e-15
C_LOGIC = 2e-15

WAVES = ("v(tap_p0)", "v(tap_p8)", "v(vctl)")


# arithmetic

def window_points(vdd):
    """vctl at the window ends, vdd/3 and 2 vdd/3."""
    return {"lo": vdd / 3.0, "hi": 2.0 * vdd / 3.0}


def tuning_points(vdd):
    """vctl at the window ends and the inner tuning points, in the order run."""
    points = window_points(vdd)
    points.update({f"{share:.2f}": share * vdd for share in TUNING})
    return points


def stage_delay(line):
    """Stage delay from the tap0 to tap8 delay."""
    if not line > 0:
        raise ValueError(f"line delay {line} is not positive")
    return line / STAGES


def output_mhz(tau):
    """Output frequency at lock, 4 f_ref = 1/(2 tau), in MHz."""
    if not tau > 0:
        raise ValueError(f"stage delay {tau} is not positive")
    return 1e-6 / (2.0 * tau)


def band_span(tau_lo, tau_hi):
    """Output frequency span (low, high) of one band from its delays at the two window ends."""
    f_a, f_b = output_mhz(tau_lo), output_mhz(tau_hi)
    return (min(f_a, f_b), max(f_a, f_b))


def f_min(spans):
    return min(low for low, _ in spans.values())


def f_max(spans):
    return max(high for _, high in spans.values())


def overlap_pct(span_a, span_b):
    """Overlap of two spans as a share of the narrower one, negative for a gap."""
    width = min(span_a[1] - span_a[0], span_b[1] - span_b[0])
    if not width > 0:
        raise ValueError(f"band span {span_a} or {span_b} is empty")
    common = min(span_a[1], span_b[1]) - max(span_a[0], span_b[0])
    return 100.0 * common / width


def least_overlap(spans):
    bands = sorted(spans)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError(f"bands {bands} are not a run of adjacent codes")
    return min(overlap_pct(spans[k], spans[k + 1]) for k in bands[:-1])


def pair_edges(rise0, rise8, count):
    """Line delays of `count` rising edges, edge k at tap0 paired with edge k at tap8.

    Edges cannot overtake in the line, so the pairing holds as long as every edge launched
    reaches both taps. A missing or extra edge at either tap raises.
    """
    if len(rise0) != count:
        raise ValueError(f"{len(rise0)} rising tap0 edges for {count} drive edges")
    if len(rise8) != count:
        raise ValueError(f"{len(rise8)} rising tap8 edges for {count} drive edges")
    delays = [b - a for a, b in zip(rise0, rise8)]
    if not all(d > 0 for d in delays):
        raise ValueError("a tap8 edge comes before its tap0 edge")
    return delays


def mean_between(t, v, start, end):
    """Time average of v over [start, end], trapezoidal on the samples inside."""
    inside = (t >= start) & (t <= end)
    if inside.sum() < 2:
        raise ValueError(f"fewer than 2 samples in {start:.4g} to {end:.4g}")
    ts, vs = t[inside], v[inside]
    return float(((vs[1:] + vs[:-1]) * (ts[1:] - ts[:-1])).sum() / 2.0 / (ts[-1] - ts[0]))


def band_delays(found):
    """{band: {point: stage delay}} from {(band, point): line delay}, all bands at both ends."""
    wanted = {(band, point) for band in range(8) for point in POINTS}
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        extra = sorted(set(found) - wanted)
        raise ValueError(f"measured edges missing {missing}, extra {extra}")
    return {band: {point: stage_delay(found[(band, point)]) for point in POINTS} for band in range(8)}


# schedule

@dataclass
class Edge:
    """One rising drive edge, times in ns. A measured edge's window ends before the next change."""
    band: int
    point: str
    vctl: float
    edge: float
    high: float
    end: float
    measured: bool


def expected_line_ns(band, point, scale):
    if point in LINE_NS:
        return scale * LINE_NS[point][band]
    # Inner points linear in delay between the ends, longer than the line, which is faster
    # than that chord.
    share = (float(point) - 1.0 / 3.0) * 3.0
    lo, hi = LINE_NS["lo"][band], LINE_NS["hi"][band]
    return scale * (lo + share * (hi - lo))


def bits_off(old, new):
    return bool(old & ~new & 7)


def schedule(vdd, scale, vctl=None):
    """Rising drive edges in order, at each vctl point {name: V} in turn, the window ends if none.

    A band change that switches a capacitor off gets one warm-up edge first, since the
    floating plates pump to their working level on the first edge. Unmeasured edges run at
    the lock period, one line delay with half of it high, so a measured edge finds the line
    and bias as in a lock.
    """
    vctl = vctl or window_points(vdd)
    edges = []
    t = T_START_NS

    def lock_edges(band, point, ns, first_high, count):
        """At least count edges for ns, the first held high for first_high line delays."""
        nonlocal t
        line = expected_line_ns(band, point, scale)
        stop = t + ns
        high = first_high * line
        for k in range(1000):
            period = high + line / 2.0
            edges.append(Edge(band, point, vctl[point], t, high, t + period, False))
            t += period
            high = line / 2.0
            if t >= stop and k + 1 >= count:
                return
        raise ValueError(f"no end to the edges at band {band} point {point}")

    for k, point in enumerate(vctl):
        # The first edge after the DC start, or after a bit turns off, is slow enough that
        # a pulse of half a line delay can die in the line, so it is held high longer.
        band = BAND_PATH[0]
        if k == 0:
            lock_edges(band, point, SETTLE_START_NS, FIRST_HIGH, START_EDGES)
        else:
            lock_edges(band, point, SETTLE_STEP_NS, FIRST_HIGH, STEP_EDGES)
        previous = band
        for band in BAND_PATH:
            if bits_off(previous, band):
                lock_edges(band, point, 0.0, WARM_HIGH, 1)
            line = expected_line_ns(band, point, scale)
            end = t + WINDOW * line
            edges.append(Edge(band, point, vctl[point], t, line / 2.0, end, True))
            t = end + GAP_NS
            previous = band
    return edges


def drive_pwl(edges, vdd):
    """in_p and in_n source points, in_n the complement of in_p throughout."""
    p, n = [(0.0, 0.0)], [(0.0, vdd)]
    for e in edges:
        for when, high in ((e.edge, True), (e.edge + e.high, False)):
            a, b = (0.0, vdd) if high else (vdd, 0.0)
            p += [(when, a), (when + EDGE_NS, b)]
            n += [(when, b), (when + EDGE_NS, a)]
    return p, n


def step_pwl(steps, initial, ramp_ns=0.1):
    """Points of a source that holds each value until the next change."""
    points = [(0.0, initial)]
    level = initial
    for when, value in steps:
        if value != level:
            points += [(when - ramp_ns, level), (when, value)]
            level = value
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.5f}" for t, v in points) + ")"


def control_pwl(edges, value, initial):
    """A control that takes each edge's value GAP_NS / 2 before the edge."""
    return step_pwl([(e.edge - GAP_NS / 2.0, value(e)) for e in edges], initial)


# decks

def deck(edges, vdd, header, netlist, cells, waves=WAVES, out="line.txt"):
    p, n = drive_pwl(edges, vdd)
    stop = edges[-1].end + GAP_NS
    first = edges[0]
    bits = "\n".join(
        f"Vb{k} b{k}_src vss "
        f"{pwl(control_pwl(edges, lambda e: vdd if e.band >> k & 1 else 0.0, vdd if first.band >> k & 1 else 0.0))}\n"
        f"Rb{k} b{k}_src band{k} {R_LOGIC}"
        for k in range(3)
    )
    return f"""line bench, all bands
.include {header}
.include {netlist}
{cells}
.option method=trap klu

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference as the receiver's ref_p and ref_n, each through two kit inverters
Vrp rp_src vss {pwl(p)}
Vrn rn_src vss {pwl(n)}
Rrp rp_src rp_a {R_SRC}
Rrn rn_src rn_a {R_SRC}
Xrp1 rp_a vss vss vdd vdd rp_b sky130_fd_sc_hd__inv_2
Xrp2 rp_b vss vss vdd vdd in_p sky130_fd_sc_hd__inv_2
Xrn1 rn_a vss vss vdd vdd rn_b sky130_fd_sc_hd__inv_2
Xrn2 rn_b vss vss vdd vdd in_n sky130_fd_sc_hd__inv_2
Cwip in_p vss {C_IN}
Cwin in_n vss {C_IN}

* band code and latch enable from the logic
{bits}
Ven en_src vss {vdd}
Ren en_src band_en {R_LOGIC}

* control voltage on the loop capacitor
Vctl ctl_src vss {pwl(control_pwl(edges, lambda e: e.vctl, first.vctl))}
Rctl ctl_src vctl {R_CTL}
Cloop vctl vss {C_LOOP}

Xline in_p in_n tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8
+ pd_ref pd_first pd_fb pd_end band0 band1 band2 band_en vbn vbp vdd vss kaomul_vcdl
Xbias vctl vbn vbp icp_n icp_p win_hi win_lo acc_hi acc_lo vdd vss kaomul_bias

* pump mirror inputs
Xdn icp_n icp_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
Xdp icp_p icp_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5

* the combiner on all nine taps, its flag held clear, clk_line with its wire
Xcomb tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 comb_clr clk_line false_2t vdd vss kaomul_comb
Vclr clr_src vss {vdd}
Rclr clr_src comb_clr {R_LOGIC}
Cwc clk_line vss {C_CLK_LINE}

* detector, watchdog and logic pins, kit Liberty pin capacitance and wire
Cpr pd_ref vss {C_PD_REF:.4g}
Cpb pd_fb vss {C_PD_REF:.4g}
Cpf pd_first vss {C_PD_FIRST:.4g}
Cpe pd_end vss {C_PD_FIRST:.4g}
Cwd tap_n0 vss {C_WATCHDOG:.4g}
Cwh win_hi vss {C_LOGIC}
Cwl win_lo vss {C_LOGIC}
Cah acc_hi vss {C_LOGIC}
Cal acc_lo vss {C_LOGIC}

.control
set num_threads=1
tran {MAX_STEP_PS}p {stop:.3f}n 0 {MAX_STEP_PS}p
wrdata {out} {' '.join(waves)}
.endc
.end
"""


def run(text, workdir, name="line"):
    path = workdir / f"{name}.spice"
    path.write_text(text)
    spiceinit.write(workdir)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0 or re.search(r"\berror\b|failed|aborted", log, re.I):
        raise RuntimeError(f"simulation failed, see {path.with_suffix('.log')}")
    return log


def measure_edges(t, waves, edges, vdd):
    """[(edge, line delay s)] of every drive edge, checking each measured one's window."""
    level = vdd / 2.0
    rise0 = measure.crossings(t, waves["v(tap_p0)"], level, "rise")
    rise8 = measure.crossings(t, waves["v(tap_p8)"], level, "rise")
    delays = pair_edges(rise0, rise8, len(edges))
    for e, a, b in zip(edges, rise0, rise8):
        if not e.measured:
            continue
        where = f"band {e.band} point {e.point}"
        if not e.edge * 1e-9 < a < (e.edge + e.high) * 1e-9:
            raise RuntimeError(f"{where}: tap0 edge at {a:.4g} s is not inside its drive pulse")
        if not b < e.end * 1e-9:
            raise RuntimeError(f"{where}: tap8 edge at {b:.4g} s is after its window, {e.end:.3f} ns")
        vctl = mean_between(t, waves["v(vctl)"], a, b)
        if abs(vctl - e.vctl) > 2e-3:
            raise RuntimeError(f"{where}: vctl {vctl:.4f} V, not {e.vctl:.4f} V")
    return list(zip(edges, delays))


# lock points

REFS_MHZ = (200, 100)

# acceptance window's low end, as a share of vdd
ACCEPT_LO = 0.38

# per lock point: settling at least this long and this many edges, then the edges timed and
# one more
LOCK_SETTLE_NS = 40.0
LOCK_SETTLE_EDGES = 4
LOCK_EDGES = 3
# the last two timed edges' line delays agree this well, or the point has not settled
SETTLED_PS = 5.0

LOCK_WAVES = tuple(f"v(tap_p{k})" for k in range(STAGES + 1)) + (
    "v(tap_n0)", f"v(tap_n{STAGES})", "v(pd_ref)", "v(pd_fb)", "v(vctl)")


def lock_vctl(v_lo, v_hi, line_lo, line_hi, target):
    """vctl where the line delay is target, with 1/delay linear in vctl between the ends."""
    if not (line_lo > 0 and line_hi > 0 and target > 0):
        raise ValueError(f"delays {line_lo}, {line_hi} and target {target} must be positive")
    if not line_hi < line_lo:
        raise ValueError(f"the line is not faster at the high end ({line_hi} against {line_lo})")
    g_lo, g_hi = 1.0 / line_lo, 1.0 / line_hi
    return v_lo + (1.0 / target - g_lo) / (g_hi - g_lo) * (v_hi - v_lo)


def lock_point(tau, vdd, period):
    """(band, vctl) at which a line of tau locks to period, as the band search picks it.

    The search leaves a band whose vctl falls below the window, so it takes the lowest band
    that reaches the period with vctl at or above the acceptance window's low end. A period
    that band 0 reaches only above the window's high end is out of range.
    """
    ends = window_points(vdd)
    for band in sorted(tau):
        vctl = lock_vctl(ends["lo"], ends["hi"], STAGES * tau[band]["lo"],
                         STAGES * tau[band]["hi"], period)
        if vctl > ends["hi"]:
            if band == min(tau):
                raise ValueError(f"band {band} reaches {period * 1e9:.3f} ns only at {vctl:.3f} V, "
                                 "above the window")
            continue
        if vctl >= ACCEPT_LO * vdd:
            return band, vctl
    raise ValueError(f"no band reaches {period * 1e9:.3f} ns inside the acceptance window")


def lock_schedule(points):
    """Drive edges at each point's period, [(ref, band, vctl)] in order, 50% duty."""
    edges = []
    t = T_START_NS
    for k, (ref, band, vctl) in enumerate(points):
        period = 1e3 / ref
        high = FIRST_HIGH * period if k == 0 else period / 2.0
        n = max(LOCK_SETTLE_EDGES, int(LOCK_SETTLE_NS // period) + 1)
        # One more edge follows the timed ones, as at lock the next edge enters D0 while
        # the last leaves S8, and the two disturb each other through the bias lines.
        for j in range(n + LOCK_EDGES + 1):
            measured = n <= j < n + LOCK_EDGES
            end = t + (1.5 * period if j == n + LOCK_EDGES else period)
            edges.append(Edge(band, str(ref), vctl, t, high, end, measured))
            t += high + period / 2.0
            high = period / 2.0
        t = edges[-1].end + GAP_NS
    return edges


def tap_times(t, waves, count, vdd):
    """Crossing times of each of count edges: tap_p rises, tap_n falls, detector taps rise."""
    level = vdd / 2.0
    times = {}
    for name, edge in [(f"tap_p{k}", "rise") for k in range(STAGES + 1)] + [
            ("tap_n0", "fall"), (f"tap_n{STAGES}", "fall"), ("pd_ref", "rise"), ("pd_fb", "rise")]:
        found = measure.crossings(t, waves[f"v({name})"], level, edge)
        if len(found) != count:
            raise ValueError(f"{len(found)} {edge} edges on {name} for {count} drive edges")
        times[name] = found
    return times


def stage_delays(times, k):
    """Delays of S1 to S8 on edge k, from the rising tap_p crossings."""
    taps = [times[f"tap_p{i}"][k] for i in range(STAGES + 1)]
    delays = [b - a for a, b in zip(taps, taps[1:])]
    if not all(d > 0 for d in delays):
        raise ValueError(f"edge {k}: a tap rises before the one ahead of it")
    return delays


def detector_skew(times, k):
    """How much more pd_fb lags tap8 than pd_ref lags tap0, on edge k."""
    return ((times["pd_fb"][k] - times[f"tap_p{STAGES}"][k])
            - (times["pd_ref"][k] - times["tap_p0"][k]))


def locked_periods(delays, skew, period):
    """The four output periods at lock, P0 to P3, from the stage delays and detector skew.

    Locked, the line plus the skew is one period, so the stage delays are scaled to that.
    P0 to P2 each span two stages, and P3 spans S7, S8 and the skew.
    """
    if len(delays) != STAGES:
        raise ValueError(f"{len(delays)} stage delays, not {STAGES}")
    line = sum(delays)
    if not 0 < period - skew:
        raise ValueError(f"skew {skew} is not shorter than the period {period}")
    scale = (period - skew) / line
    periods = [scale * (delays[2 * j] + delays[2 * j + 1]) for j in range(3)]
    return periods + [period - sum(periods)]


def spread(periods):
    return max(periods) - min(periods)


def lock_figures(times, edges):
    """{ref: figures} from the last timed edge of each point, checking it has settled."""
    out = {}
    for ref in sorted({e.point for e in edges if e.measured}, key=float, reverse=True):
        index = [k for k, e in enumerate(edges) if e.measured and e.point == ref]
        last, before = index[-1], index[-2]
        lines = [times[f"tap_p{STAGES}"][k] - times["tap_p0"][k] for k in (before, last)]
        if abs(lines[1] - lines[0]) > SETTLED_PS * 1e-12:
            raise ValueError(f"{ref} MHz: line delay moved {1e12 * (lines[1] - lines[0]):.2f} ps "
                             "between the last two edges")
        delays = stage_delays(times, last)
        skew = detector_skew(times, last)
        periods = locked_periods(delays, skew, 1e-6 / float(ref))
        out[ref] = {
            "band": edges[last].band,
            "vctl": edges[last].vctl,
            "delays": delays,
            "skew": skew,
            "offset0": times["tap_p0"][last] - times["tap_n0"][last],
            "offset8": times[f"tap_p{STAGES}"][last] - times[f"tap_n{STAGES}"][last],
            "periods": periods,
            "spread": spread(periods),
        }
    return out


def bracket_vctl(ends, runs, target):
    """vctl where the line is target, from [(vctl, line delay)] at the window ends and from
    the lock runs so far, in order.

    The secant through the last two lock runs is taken when it falls inside the bracket of
    the nearest points on either side of the target. Otherwise 1/delay is taken linear across
    that bracket, so the tuning curve's flat top cannot throw the estimate past the window.
    """
    points = list(ends) + list(runs)
    slower = [(v, d) for v, d in points if d >= target]
    faster = [(v, d) for v, d in points if d < target]
    if not slower or not faster:
        raise ValueError(f"{target * 1e9:.3f} ns is not between the delays measured, {points}")
    v_a, d_a = min(slower, key=lambda p: p[1])
    v_b, d_b = max(faster, key=lambda p: p[1])
    if not v_a < v_b:
        raise ValueError(f"the line is not faster at higher vctl, {points}")
    if len(runs) >= 2:
        (v_1, d_1), (v_2, d_2) = runs[-2:]
        if v_1 != v_2 and d_1 != d_2:
            secant = v_2 + (target - d_2) * (v_2 - v_1) / (d_2 - d_1)
            if v_a < secant < v_b:
                return secant
    return lock_vctl(v_a, v_b, d_a, d_b, target)


# lock point runs, the last one's figures kept
LOCK_RUNS = 4
# a run whose line is within this share of the period less the skew ends the search, as
# a percent moves the spread by a fraction of a ps
LOCK_TOLERANCE = 0.01


def run_lock_points(tau, vdd, header, netlist, cells, workdir):
    """Stage delays at each reference's lock point.

    The first run times the line at vctl from the window ends' delays. Each further run
    moves vctl by the bracket of the delays measured so far around the period less the
    skew, until the line is within LOCK_TOLERANCE of it.
    """
    ends = window_points(vdd)
    points, at_ends, measured = [], {}, {}
    for ref in REFS_MHZ:
        band, vctl = lock_point(tau, vdd, 1e-6 / ref)
        points.append((ref, band, vctl))
        at_ends[ref] = [(ends[end], STAGES * tau[band][end]) for end in POINTS]
        measured[ref] = []
    figures = None
    for attempt in range(LOCK_RUNS):
        edges = lock_schedule(points)
        run(deck(edges, vdd, header, netlist, cells, waves=LOCK_WAVES, out="lock.txt"), workdir, "lock")
        t, waves = measure.read_wrdata(str(workdir / "lock.txt"), LOCK_WAVES)
        figures = lock_figures(tap_times(t, waves, len(edges), vdd), edges)
        moved, done = [], True
        for ref, band, vctl in points:
            f = figures[str(ref)]
            line, target = sum(f["delays"]), 1e-6 / ref - f["skew"]
            f["line_error"] = line / target - 1.0
            measured[ref].append((vctl, line))
            print(f"lock run {attempt + 1}: {ref} MHz band {band} vctl {vctl:.4f} V, line "
                  f"{line * 1e9:.4f} ns for {target * 1e9:.4f} ns", file=sys.stderr)
            done = done and abs(f["line_error"]) < LOCK_TOLERANCE
            moved.append((ref, band, bracket_vctl(at_ends[ref], measured[ref], target)))
        if done:
            break
        points = moved
    return figures


def print_lock(figures):
    for ref, f in figures.items():
        print(f"lock_band_{ref} = {f['band']}")
        print(f"lock_vctl_v_{ref} = {f['vctl']:.4f}")
        print(f"lock_line_error_pct_{ref} = {100 * f['line_error']:.2f}")
        for i, d in enumerate(f["delays"], 1):
            print(f"stage_s{i}_ps_{ref} = {d * 1e12:.2f}")
        print(f"skew_ps_{ref} = {f['skew'] * 1e12:.2f}")
        print(f"offset_tap0_ps_{ref} = {f['offset0'] * 1e12:.2f}")
        print(f"offset_tap8_ps_{ref} = {f['offset8'] * 1e12:.2f}")
        for j, period in enumerate(f["periods"]):
            print(f"period_p{j}_ps_{ref} = {period * 1e12:.2f}")
        print(f"period_spread_ps = {f['spread'] * 1e12:.2f}")


def main():
    corner, vdd = corner_check.corner_from_env()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    scale = PROCESS_SCALE.get(os.environ["SIGNOFF_PROCESS"], 1.0)

    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    kit = tuple(f"sky130_fd_sc_hd__{name}" for name in KIT_CELLS)
    for cell in ("kaomul_vcdl", "kaomul_bias", "kaomul_comb") + kit:
        if cell not in defined:
            raise RuntimeError(f"{cell} is not in $SIGNOFF_NETLIST")
    cells = ""

    # A line slower than LINE_NS expects leaves an edge outside its window. The run is
    # then repeated with longer windows, and the note asks for LINE_NS to be raised. The
    # third attempt serves ss at -40 C, which runs twice as slow as LINE_NS at band 7.
    points = tuning_points(vdd) if "tuning" in sys.argv[1:] else window_points(vdd)
    for attempt in (1, 2, 3):
        edges = schedule(vdd, scale, points)
        run(deck(edges, vdd, header, netlist, cells), workdir)
        t, waves = measure.read_wrdata(str(workdir / "line.txt"), WAVES)
        try:
            timed = measure_edges(t, waves, edges, vdd)
            break
        except (RuntimeError, ValueError) as error:
            if attempt == 3:
                raise
            print(f"note: {error}; run again with windows {RETRY_SCALE} times longer, "
                  "LINE_NS needs raising", file=sys.stderr)
            scale *= RETRY_SCALE
    with open(workdir / "line_edges.txt", "w") as f:
        for e, delay in timed:
            f.write(f"{e.band} {e.point} {e.vctl:.4f} {e.edge:.3f} {int(e.measured)} {delay * 1e9:.4f}\n")

    tau = band_delays({(e.band, e.point): delay for e, delay in timed
                       if e.measured and e.point in POINTS})
    spans = {}
    for band in range(8):
        print(f"tau_b{band}_lo_ns = {tau[band]['lo'] * 1e9:.4f}")
        print(f"tau_b{band}_hi_ns = {tau[band]['hi'] * 1e9:.4f}")
        spans[band] = band_span(tau[band]["lo"], tau[band]["hi"])

    print(f"f_min_mhz = {f_min(spans):.2f}")
    print(f"f_max_mhz = {f_max(spans):.2f}")
    print(f"band_overlap_pct = {least_overlap(spans):.2f}")

    if "range" not in sys.argv[1:]:
        print_lock(run_lock_points(tau, vdd, header, netlist, cells, workdir))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
