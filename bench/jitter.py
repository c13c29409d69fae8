"""jitter bench: random jitter at 800 MHz, an estimate from device noise and simulated
sensitivities, not a noisy transient.

ngspice's devices are silent in a transient and it has no periodic noise analysis, so the
figure is built from two kinds of run at the 200 MHz lock point in band 0:
- Sensitivities. The extracted line with the bias generator and the combiner with its load,
  driven as the line bench drives it and vctl held at the lock point behind its source
  resistance and loop capacitor, runs once clean and once with small charge kicks, one a
  reference cycle at a different phase, 200 time steps a cycle. A kick is a short bench
  current pulse into one node. The impulse sensitivity Gamma(tau) of a node is the shift of
  the edge it affects (tap_p8 for line nodes, the clk_line edge for combiner nodes) per unit
  charge, against the clean run. The stages are alike, so S4's nodes stand for all eight
  and for D0. The kinds are the starved node x of each half, the tap (the p half's tap
  buffer output, where the keepers also sit), and the combiner's pulse gate output and
  first XOR level. Each line kind has 20 cycles of its own in the one kicked run, and the
  combiner's kinds ride in them, as S4's kicks move only taps 4 to 8.
- Sources. .noise (no KLU) at the cycle's bias points: for each node, the devices that drive
  it with every other terminal held at the voltage the last lock run shows as the node
  crosses vdd/2, the node itself held by a source whose current noise is read. The density is fitted
  as S(f) = S_w (1 + f_c / f) at four frequencies. The bias generator gives vbn and vbp noise
  with the line's starving gates as load, the pump its UP and DN current noise with both
  sources on, and the receiver its first stage's output noise at its self-biased point.

All densities are one-sided, A^2/Hz, V^2/Hz or s^2/Hz over 0 to infinity (or 0 to f_ref/2
for a sequence sampled once a reference cycle). With white current of one-sided density S_w
an edge moves by sigma^2 = integral of Gamma(tau)^2 S_w(tau) / 2 dtau, the same each edge and
uncorrelated between edges, a density of 2 sigma^2 / f_ref. Flicker, K_f / f with
K_f = S_w f_c, moves the edges together: (integral of Gamma(tau) sqrt(K_f(tau)) dtau)^2 / f.
S(tau) is that of the bias point nearest in the cycle.

The loop is first order and sampled at the reference: e[n+1] = (1 - alpha) e[n] + ..., with
alpha from the loop model's band-0 fit at the corner (model/fit.py's runs, bench/model.py's
alpha) at the lock vctl. With L(z) = alpha / (z - 1 + alpha) and H = 1 - L, tap k (taps 0 to
7 form the 800 MHz edges) takes stage m's noise (m = 1 to 8) through [m <= k] - (k/8) L, so
tap 8 takes the line through the high-pass H. The receiver and D0 reach every tap nearly
straight, through 1 - (k/8) L (1 - z), and the combiner straight. The line mirrors' noise on
vbn and vbp changes every stage's current, a delay change common to the line: stage m takes
its share as the edge passes, m T/8 after tap 0, so tap k holds a sum over its stages less
(k/8) L of tap 8's, with the images of the reference folded in (bias_density). The pump's
charge noise with both sources on for the detector's reset overlap (its mirrors in the bias
generator included) steps vctl once a cycle and reaches tap k through (k/8) L / alpha. The
output's spectrum is integrated from 10 kHz to 50 MHz at each of the eight edges, and
rj_rms_ps is the rms over them.

Not covered: the splitters and the clk_line inverter of the combiner (the final XOR level is
taken alike the first), the receiver's stages after its first, the detector's flops, the
pump's leakage between pulses, and the reference's own jitter.

| figure | meaning |
|---|---|
| rj_rms_ps | random jitter, 10 kHz to 50 MHz, rms over the eight 800 MHz edges |
| rj_line_ps, rj_bias_ps, rj_pump_ps, rj_rx_ps, rj_comb_ps | each source's share, the same way |
| rj_SOURCE_white_ps, rj_SOURCE_flicker_ps | its white and flicker parts |
| lock_vctl_v, alpha | lock point and the fitted loop gain there |
| kick_fc_KIND, kick_share_KIND | kick charge and its share of the node's swing charge |
| isf_peak_ps_per_fc_KIND | largest edge shift per fC |
| sw_KIND_a2hz, fc_KIND_hz | fitted white density and flicker corner of each source |
| cpu_RUN_s | CPU time of each ngspice run |
"""

import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from types import SimpleNamespace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# The package model/ must come before this script's folder, which holds bench/model.py.
sys.path[:] = ([str(ROOT)] + [p for p in sys.path if Path(p or ".").resolve() not in (HERE, ROOT)]
               + [str(HERE)])

import numpy  # noqa: E402

import corner as corner_check  # noqa: E402
import measure  # noqa: E402
import netlist_count  # noqa: E402
import spiceinit  # noqa: E402
from model import fit  # noqa: E402

import line  # noqa: E402

LEAVES = ("kaomul_vcdl", "kaomul_bias", "kaomul_comb", "kaomul_pdcp", "kaomul_rx")

REF_MHZ = 200
BAND = 0
STAGES = 8
STEPS_A_CYCLE = 200
EDGES_OUT = 8                # 800 MHz edges a reference cycle, from tap_p0 to tap_p7
BAND_HZ = (10e3, 50e6)

# kicked stage, and the node kinds: the node, its edge in the cycle that forms the tap_p
# rising edge, and the kinds of the combiner kicked in the same cycles
STAGE = 4
LINE_KINDS = {
    "xp": (f"xs[{STAGE}]_xhp_x", "fall"),
    "xn": (f"xs[{STAGE}]_xhn_x", "rise"),
    "tap": (f"tap_p[{STAGE}]", "rise"),
}
# Pulse gate 0 forms the edges of taps 0 and 1 and XOR x01 those of taps 0 to 3, the line's
# S4 kicks only taps 4 and on, so each combiner kind rides in line kinds' cycles. pn[0] is the
# pulse gate output that switches x01 on both of its edges.
COMB_KINDS = {"pgate": ("pn[0]", ("xp",)), "xor": ("x01", ("xn", "tap"))}
KICKS = 20                   # a line kind, and a combiner kind for each line kind it rides with
SPARSE = 6                   # of them away from the node's own edges
KICK_SHARE = 0.02            # of the node's swing charge
KICK_NS = 0.02               # pulse width, flat top
KICK_EDGE_NS = 0.005

# schedule
SETTLE_NS = 20.0
LOCK_RUNS = 4
LOCK_TOLERANCE = line.LOCK_TOLERANCE

# .noise
NOISE_FREQS = (1e4, 1e5, 1e7, 1e8)
NOISE_SPAN = (1e3, 1e10)
NOISE_POINTS = 10            # a decade
IMAGES = 40                  # reference images folded into 0 to f_ref/2

# receiver input, 0.8 Vpp at 200 MHz through 50 ohm and the pad, as the rx_stop bench
RX_SWING_V = 0.4

# probe ports added to the line and combiner in this bench's copy of the netlist
LINE_PROBES = [LINE_KINDS["xp"][0], LINE_KINDS["xn"][0]]
COMB_PROBES = ["tp[0]", "tn[0]", "tp[1]", "tn[1]", "p[0]", "pn[0]", "p[1]", "pn[1]", "x01"]


class BenchError(RuntimeError):
    pass


def net(name):
    """A top-level net name for a probed node."""
    return "pr_" + re.sub(r"[^A-Za-z0-9]", "_", name)


# arithmetic: loop, spectra, integration

def zpoint(f_hz, f_ref):
    return numpy.exp(2j * math.pi * numpy.asarray(f_hz, float) / f_ref)


def lowpass(f_hz, alpha, f_ref):
    """L(z) = alpha / (z - 1 + alpha) of e[n+1] = (1 - alpha) e[n] + ..., 1 at DC."""
    if not 0 < alpha < 2:
        raise ValueError(f"loop gain {alpha} is outside 0 to 2")
    if not f_ref > 0:
        raise ValueError("reference frequency must be positive")
    z = zpoint(f_hz, f_ref)
    return alpha / (z - 1 + alpha)


def highpass(f_hz, alpha, f_ref):
    """H = 1 - L = (z - 1) / (z - 1 + alpha), 0 at DC."""
    return 1 - lowpass(f_hz, alpha, f_ref)


def tap_transfers(f_hz, alpha, f_ref, k):
    """|transfer|^2 to tap k of each source, {name: array or list of arrays}.

    stage: one per stage m = 1..8, [m <= k] - (k/8) L. common: receiver and D0,
    1 - (k/8) L (1 - z). bias: (k/8) H. pump: (k/8) L / alpha, per unit of the pump's delay
    change per cycle. comb: 1.
    """
    if not 0 <= k <= STAGES:
        raise ValueError(f"tap {k} is not 0 to {STAGES}")
    low = lowpass(f_hz, alpha, f_ref)
    z = zpoint(f_hz, f_ref)
    share = k / STAGES
    return {
        "stage": [numpy.abs((1.0 if m <= k else 0.0) - share * low) ** 2
                  for m in range(1, STAGES + 1)],
        "common": numpy.abs(1 - share * low * (1 - z)) ** 2,
        "bias": numpy.abs(share * (1 - low)) ** 2,
        "pump": numpy.abs(share * low / alpha) ** 2,
        "comb": numpy.ones_like(numpy.asarray(f_hz, float)),
    }


def band_grid(band=BAND_HZ, points=600):
    lo, hi = band
    if not 0 < lo < hi:
        raise ValueError(f"band {band} is empty")
    return numpy.logspace(math.log10(lo), math.log10(hi), points)


def integrate(f_hz, density):
    """Integral of a one-sided density over the grid, trapezoidal in log f (exact for 1/f)."""
    f = numpy.asarray(f_hz, float)
    s = numpy.asarray(density, float)
    if f.ndim != 1 or s.shape != f.shape or len(f) < 2:
        raise ValueError("frequency grid and density must be 1-D and alike")
    if not numpy.all(numpy.diff(f) > 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not numpy.all(numpy.isfinite(s)) or numpy.any(s < 0):
        raise ValueError("density must be finite and not negative")
    g = s * f
    return float(numpy.sum((g[1:] + g[:-1]) / 2 * numpy.diff(numpy.log(f))))


def white_edge_density(sigma2, f_ref):
    """One-sided density over 0 to f_ref/2 of an edge jitter sigma^2, white between edges."""
    if not sigma2 >= 0 or not f_ref > 0:
        raise ValueError("variance must not be negative and f_ref positive")
    return 2.0 * sigma2 / f_ref


def fit_white_flicker(freqs, density):
    """(S_w, f_c) of S(f) = S_w (1 + f_c / f), least squares on S f = S_w f + S_w f_c with
    relative weights. Fewer than two frequencies, or a density not positive, fails."""
    f = numpy.asarray(freqs, float)
    s = numpy.asarray(density, float)
    if f.ndim != 1 or s.shape != f.shape or len(f) < 2:
        raise ValueError("need a density at two frequencies or more")
    if not numpy.all(numpy.isfinite(s)) or numpy.any(s <= 0) or numpy.any(f <= 0):
        raise ValueError(f"density {s} is not positive and finite")
    y = s * f
    w = 1.0 / y
    a = numpy.column_stack([f * w, w])
    (sw, k), *_ = numpy.linalg.lstsq(a, y * w, rcond=None)
    if not sw > 0:
        raise ValueError(f"white density {sw} is not positive")
    return float(sw), float(max(k, 0.0) / sw)


def bias_density(f_hz, alpha, f_ref, k, freqs, density, flicker_kf, images=IMAGES):
    """(white, flicker) one-sided density on 0 to f_ref/2 of tap k's timing from a common
    delay change of the whole line of one-sided density `density` on `freqs`, s^2/Hz.

    Stage m takes an eighth of it as its edge passes, m T/8 after tap 0, so tap k holds
    G_k(x) = (1/8) sum over m = 1..k of exp(-j 2 pi x m T/8) of each component x, and the
    loop takes (k/8) L of what tap 8 holds. Every image x = f + n f_ref, |n| <= images, lands
    on f. The flicker part is flicker_kf / f through the same transfer at f.
    """
    f = numpy.asarray(f_hz, float)
    fq = numpy.asarray(freqs, float)
    s = numpy.asarray(density, float)
    if numpy.any(s <= 0) or not numpy.all(numpy.diff(fq) > 0) or not 0 <= k <= STAGES:
        raise ValueError("density must be positive on rising frequencies, and k a tap")
    period = 1.0 / f_ref
    low = lowpass(f, alpha, f_ref)

    def gain(x):
        m = numpy.arange(1, STAGES + 1)
        ph = numpy.exp(-2j * math.pi * numpy.outer(x, m) * period / STAGES) / STAGES
        return ph[:, :k].sum(axis=1), ph.sum(axis=1)

    def at(x):
        x = numpy.clip(numpy.abs(x), fq[0], fq[-1])
        return numpy.exp(numpy.interp(numpy.log(x), numpy.log(fq), numpy.log(s)))

    total = numpy.zeros_like(f)
    for n in range(-images, images + 1):
        x = f + n * f_ref
        gk, g8 = gain(x)
        total = total + numpy.abs(gk - k / STAGES * low * g8) ** 2 * at(x)
    gk, g8 = gain(f)
    flick = numpy.minimum(numpy.abs(gk - k / STAGES * low * g8) ** 2 * flicker_kf / f, total)
    return total - flick, flick


def sampled_white(freqs, density, f_ref):
    """One-sided density on 0 to f_ref/2 of what lies above f_ref/2, sampled once a cycle,
    taken as white: (2 / f_ref) times its integral."""
    fq = numpy.asarray(freqs, float)
    s = numpy.asarray(density, float)
    above = fq >= f_ref / 2
    if above.sum() < 2:
        raise ValueError("the density does not reach above f_ref/2")
    return 2.0 / f_ref * integrate(fq[above], s[above])


# ISF

def isf_integrals(phase, gamma, sw, kf):
    """(white variance per edge s^2, flicker coefficient s/sqrt(Hz)) of one node.

    phase: kick phases in s over one cycle, ascending; gamma: edge shift per charge, s/C;
    sw and kf: white density A^2/Hz and flicker K_f A^2 at each phase. Trapezoidal over the
    phases, the ends closed at zero, as the sensitivity is nil away from the edges.
    """
    tau = numpy.asarray(phase, float)
    g = numpy.asarray(gamma, float)
    sw = numpy.broadcast_to(numpy.asarray(sw, float), tau.shape)
    kf = numpy.broadcast_to(numpy.asarray(kf, float), tau.shape)
    if tau.ndim != 1 or g.shape != tau.shape or len(tau) < 3:
        raise ValueError("need a sensitivity at three phases or more")
    if not numpy.all(numpy.diff(tau) > 0):
        raise ValueError("phases must rise")
    if not (numpy.all(numpy.isfinite(g)) and numpy.all(sw >= 0) and numpy.all(kf >= 0)):
        raise ValueError("sensitivity or density not finite, or a density negative")

    def trapz(y):
        return float(numpy.sum((y[1:] + y[:-1]) / 2 * numpy.diff(tau)))

    return trapz(g * g * sw / 2), trapz(g * numpy.sqrt(kf))


def edge_shifts(clean, kicked, window):
    """Shift of each kicked edge against the clean run's, s: edges paired by count, both
    lists alike in length. A missing or extra edge fails."""
    a = numpy.asarray(clean, float)
    b = numpy.asarray(kicked, float)
    if a.shape != b.shape or a.ndim != 1:
        raise ValueError(f"{len(b)} kicked edges against {len(a)} clean ones")
    d = b - a
    if numpy.any(numpy.abs(d) > window):
        raise ValueError(f"an edge moved {numpy.max(numpy.abs(d)) * 1e12:.2f} ps, "
                         f"more than {window * 1e12:.1f} ps")
    return d


def sensitivity(shifts, charges):
    """Gamma = shift / charge, s/C, charges not zero."""
    q = numpy.asarray(charges, float)
    if numpy.any(q == 0) or not numpy.all(numpy.isfinite(q)):
        raise ValueError("every kick needs a charge")
    return numpy.asarray(shifts, float) / q


# output spectrum

@dataclass
class Source:
    """One node kind's noise per edge: white variance s^2 and flicker coefficient, with
    the transfer it takes ("stage", "common", "comb")."""
    name: str
    group: str
    path: str
    white: float
    flicker: float
    edges: tuple = ()        # comb sources: the output edges they reach


def tap_spectrum(f, alpha, f_ref, k, line_sources, bias, pump, rx, comb_sources):
    """{group: (white density, flicker density)} of tap k's timing, s^2/Hz on grid f.

    line_sources: Sources of one stage (path "stage"), every stage alike, and of D0 (path
    "common"). bias: function of k giving tap k's (white, flicker) densities, loop included
    (bias_density). pump: (white density of the delay change a cycle, K_f of it). rx:
    (white density, flicker density arrays) at the receiver's edge. comb_sources: Sources
    with the edges they reach.
    """
    t = tap_transfers(f, alpha, f_ref, k)
    out = {}
    white = numpy.zeros_like(f)
    flick = numpy.zeros_like(f)
    for s in line_sources:
        if s.path == "stage":
            gain = sum(t["stage"])
        elif s.path == "common":
            gain = t["common"]
        else:
            raise ValueError(f"line source {s.name} takes no known path {s.path!r}")
        white = white + gain * white_edge_density(s.white, f_ref)
        flick = flick + gain * s.flicker ** 2 / f
    out["line"] = (white, flick)
    out["bias"] = bias(k)
    p_white, p_kf = pump
    out["pump"] = (t["pump"] * p_white, t["pump"] * p_kf / f)
    r_white, r_flick = rx
    out["rx"] = (t["common"] * r_white, t["common"] * r_flick)
    cw = numpy.zeros_like(f)
    cf = numpy.zeros_like(f)
    for s in comb_sources:
        if k in s.edges:
            cw = cw + white_edge_density(s.white, f_ref)
            cf = cf + s.flicker ** 2 / f
    out["comb"] = (cw, cf)
    return out


def jitter_figures(f, alpha, f_ref, line_sources, bias, pump, rx, comb_sources):
    """{name: rms in s} over the eight output edges, and the per-edge totals."""
    groups = ("line", "bias", "pump", "rx", "comb")
    var = {(g, part): 0.0 for g in groups for part in ("white", "flicker")}
    per_edge = []
    for k in range(EDGES_OUT):
        spec = tap_spectrum(f, alpha, f_ref, k, line_sources, bias, pump, rx, comb_sources)
        total = 0.0
        for g in groups:
            for part, dens in zip(("white", "flicker"), spec[g]):
                v = integrate(f, dens)
                var[(g, part)] += v / EDGES_OUT
                total += v
        per_edge.append(math.sqrt(total))
    out = {"rj_rms": math.sqrt(sum(var.values()))}
    for g in groups:
        out[f"rj_{g}"] = math.sqrt(var[(g, "white")] + var[(g, "flicker")])
        out[f"rj_{g}_white"] = math.sqrt(var[(g, "white")])
        out[f"rj_{g}_flicker"] = math.sqrt(var[(g, "flicker")])
    return out, per_edge


# netlist copy with probe ports

def logical(text):
    """[(first physical line index, last index, joined text)] of the SPICE lines."""
    rows = text.split("\n")
    out = []
    for i, raw in enumerate(rows):
        if raw.startswith("+") and out:
            first, _, joined = out[-1]
            out[-1] = (first, i, joined + " " + raw[1:].strip())
        else:
            out.append((i, i, raw.strip()))
    return rows, out


def add_ports(text, cell, ports):
    """text with ports appended to cell's .subckt line."""
    rows, lines = logical(text)
    found = [(a, b) for a, b, s in lines if re.match(rf"\.subckt\s+{re.escape(cell)}\s", s, re.I)]
    if len(found) != 1:
        raise BenchError(f"{len(found)} definitions of {cell} in the netlist")
    _, last = found[0]
    rows[last] = rows[last] + " " + " ".join(ports)
    return "\n".join(rows)


def subckt_body(text, cell):
    """Logical lines inside cell's definition, split in words."""
    subckts = netlist_count.read_subckts([text])
    if cell.lower() not in subckts:
        raise BenchError(f"{cell} is not in the netlist")
    return subckts[cell.lower()]


def subckt_ports(text, cell):
    _, lines = logical(text)
    for _, _, s in lines:
        words = s.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise BenchError(f"no .subckt line for {cell}")


def probed_netlist(text, line_probes=LINE_PROBES):
    """The netlist with the probed nodes of the line and the combiner led out as ports."""
    body = {w[0] for w in subckt_body(text, "kaomul_vcdl")}
    nodes = {n for w in subckt_body(text, "kaomul_vcdl") for n in w[1:5]}
    for node in line_probes:
        if node not in nodes:
            raise BenchError(f"{node} is not a node of the extracted line")
    if not body:
        raise BenchError("the line holds no devices")
    text = add_ports(text, "kaomul_vcdl", line_probes)
    comb_nodes = {n for w in subckt_body(text, "kaomul_comb") for n in w[1:]}
    for node in COMB_PROBES:
        if node not in comb_nodes:
            raise BenchError(f"{node} is not a node of kaomul_comb")
    return add_ports(text, "kaomul_comb", COMB_PROBES)


def probe_deck(text, line_probes=LINE_PROBES):
    """A line bench deck with the probes wired to top-level nets."""
    lp = " ".join(net(n) for n in line_probes)
    cp = " ".join(net(n) for n in COMB_PROBES)
    text, n1 = re.subn(r" vdd vss kaomul_vcdl$", f" vdd vss {lp} kaomul_vcdl", text, flags=re.M)
    text, n2 = re.subn(r" vdd vss kaomul_comb$", f" vdd vss {cp} kaomul_comb", text, flags=re.M)
    if n1 != 1 or n2 != 1:
        raise BenchError("the line bench deck's line or combiner instance has changed")
    return text


def top_names(deck_text, instance, cell, netlist_text):
    """{node inside cell: top-level net} through the instance's ports in the deck."""
    _, lines = logical(deck_text)
    for _, _, s in lines:
        words = s.split()
        if words and words[0] == instance:
            nets = words[1:-1]
            ports = subckt_ports(netlist_text, cell)
            if len(nets) != len(ports) or words[-1] != cell:
                raise BenchError(f"{instance} has {len(nets)} nets for {len(ports)} ports")
            return dict(zip(ports, nets))
    raise BenchError(f"no {instance} in the deck")


# runs

@dataclass
class Runner:
    work: Path
    cpu: dict = field(default_factory=dict)

    def run(self, name, text):
        path = self.work / f"{name}.spice"
        log = self.work / f"{name}.log"
        path.write_text(text)
        spiceinit.write(self.work)
        with open(log, "w") as stream:
            proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.work,
                                    stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(proc.pid, 0)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        out = log.read_text()
        if (os.waitstatus_to_exitcode(status) != 0
                or re.search(r"^\s*error|\bfatal\b|aborted|timestep too small|singular matrix",
                             out, re.I | re.M)):
            raise BenchError(f"{name}: ngspice failed, see {log}")
        return out


def drive_edges(count, period_ns):
    """Rising drive edges at the reference's period and 50% duty, the first held high for
    line.FIRST_HIGH periods as the line bench's lock runs start. The run ends 1.5 periods
    after the last, so its edge reaches tap 8."""
    edges, t = [], line.T_START_NS
    for j in range(count):
        high = line.FIRST_HIGH * period_ns if j == 0 else period_ns / 2
        end = t + (1.5 if j == count - 1 else 1.0) * period_ns
        edges.append(line.Edge(BAND, str(REF_MHZ), 0.0, t, high, end, False))
        t += high + period_ns / 2
    return edges


def set_vctl(edges, vctl):
    return [line.Edge(e.band, e.point, vctl, e.edge, e.high, e.end, e.measured) for e in edges]


def step_limit(text, step_ps):
    text, n = re.subn(r"^tran \S+ (\S+) 0 \S+$", rf"tran {step_ps:g}p \1 0 {step_ps:g}p", text,
                      flags=re.M)
    if n != 1:
        raise BenchError("the line bench deck's tran line has changed")
    return text


PROBE_WAVES = tuple(f"v({net(n)})" for n in LINE_PROBES + COMB_PROBES)
RUN_WAVES = (tuple(f"v(tap_p{k})" for k in range(STAGES + 1))
             + ("v(tap_n0)", f"v(tap_n{STAGE - 1})", f"v(tap_n{STAGE})", f"v(tap_n{STAGES})",
                "v(pd_ref)", "v(pd_fb)", "v(vctl)", "v(vbn)", "v(vbp)", "v(clk_line)")
             + PROBE_WAVES)


def line_run_deck(edges, vdd, header, netlist, out, step_ps, extra="", line_probes=LINE_PROBES,
                  waves=RUN_WAVES):
    text = line.deck(edges, vdd, header, netlist, "", waves=waves, out=out)
    text = step_limit(probe_deck(text, line_probes), step_ps)
    if extra:
        text = text.replace("\n.control\n", f"\n{extra}\n.control\n", 1)
    return text


# lock point

def band0_points(params):
    """[(vctl V, line delay s)] of the fitted band-0 table."""
    return [(v, d * 1e-9) for v, d in zip(params.vctl, params.delay_ns[BAND])]


def find_lock(runner, params, vdd, header, netlist):
    """Lock vctl at 200 MHz in band 0, as the line bench finds its lock points: short runs at
    the reference's period, vctl moved by the bracket of the delays so far around the period
    less the detector skew. Returns (vctl, figures, t, waves, edges) of the last run."""
    period = 1e-6 / REF_MHZ
    table = band0_points(params)
    target0 = period - params.detector_skew_ps * 1e-12
    vctl = line.bracket_vctl(table, [], target0)
    runs = []
    for attempt in range(LOCK_RUNS):
        edges = line.lock_schedule([(REF_MHZ, BAND, vctl)])
        name = f"lock{attempt + 1}"
        runner.run(name, line_run_deck(edges, vdd, header, netlist, f"{name}.txt",
                                       line.MAX_STEP_PS))
        t, waves = read(runner.work / f"{name}.txt")
        figures = line.lock_figures(lock_times(t, waves, len(edges), vdd), edges)[str(REF_MHZ)]
        length, target = sum(figures["delays"]), period - figures["skew"]
        figures["line_error"] = length / target - 1
        runs.append((vctl, length))
        print(f"{name}: vctl {vctl:.4f} V, line {length * 1e9:.4f} ns for {target * 1e9:.4f} ns",
              file=sys.stderr)
        if abs(figures["line_error"]) < LOCK_TOLERANCE:
            return vctl, figures, t, waves, edges
        vctl = line.bracket_vctl(table, runs, target)
    raise BenchError(f"no lock within {LOCK_TOLERANCE:.1%} in {LOCK_RUNS} runs")


def read(path):
    try:
        return measure.read_wrdata(str(path), RUN_WAVES)
    except ValueError as error:
        raise BenchError(str(error)) from None


def lock_times(t, waves, count, vdd):
    renamed = dict(waves)
    return line.tap_times(t, renamed, count, vdd)


# kick schedule

@dataclass
class Kind:
    name: str
    net: str                 # top-level net the kick goes into
    wave: str                # its waveform in RUN_WAVES
    cycles: list             # drive edge index of each kick
    phases: list = None      # kick time after its drive edge, s
    charge: float = 0.0      # C
    cap: float = 0.0         # node capacitance from its bias points, F
    window: list = None      # [(start, end)] of its edges after the drive edge, s
    cycle: tuple = None      # the cycle its phases span, s after the drive edge
    transits: list = None    # [(crossing after the drive edge s, "rise" or "fall")]


def transits(t, v, vdd, start, stop, edge=None):
    """[(crossing s, window start s, window end s)] of v's crossings of vdd/2 in
    [start, stop], each window from where v leaves 5% of the swing to where it reaches 95%."""
    out = []
    for kind in (("rise", "fall") if edge is None else (edge,)):
        for c in measure.crossings(t, v, vdd / 2, kind):
            if not start <= c < stop:
                continue
            before, after = t < c, t > c
            if kind == "rise":
                lo = t[before & (v <= 0.05 * vdd)]
                hi = t[after & (v >= 0.95 * vdd)]
            else:
                lo = t[before & (v >= 0.95 * vdd)]
                hi = t[after & (v <= 0.05 * vdd)]
            a = lo[-1] if lo.size else c - 0.2e-9
            b = hi[0] if hi.size else c + 0.2e-9
            out.append((c, a, b))
    return sorted(out)


def phase_grid(windows, cycle, total=KICKS, sparse=SPARSE, margin=50e-12):
    """Kick phases over one cycle [cycle[0], cycle[1]): total - sparse spread evenly across
    the windows (shares by count), the rest evenly over the cycle outside them. A window runs
    from a transition's width ahead of where the node leaves its rail, as a starved node
    keeps its sensitivity from the input's edge on, to half its width after the far rail."""
    start, stop = cycle
    dense = total - sparse
    if not windows or not stop > start or dense < len(windows):
        raise ValueError("no window, an empty cycle or too few kicks")
    spans = [(max(start, a - (b - a) - margin), min(stop, b + (b - a) / 2 + margin))
             for _, a, b in windows]
    phases = []
    each = [dense // len(spans) + (1 if i < dense % len(spans) else 0) for i in range(len(spans))]
    for (a, b), n in zip(spans, each):
        phases += list(numpy.linspace(a, b, n + 2)[1:-1])
    rest = sparse
    grid = numpy.linspace(start, stop, 4 * rest + 1)[:-1]
    outside = [p for p in grid if not any(a <= p <= b for a, b in spans)]
    if len(outside) < rest:
        raise ValueError("the windows leave too little of the cycle")
    pick = numpy.linspace(0, len(outside) - 1, rest).round().astype(int)
    phases += [outside[i] for i in pick]
    phases = sorted(phases)
    if len(phases) != total or numpy.any(numpy.diff(phases) <= 0):
        raise ValueError("kick phases are not distinct")
    return phases


def kick_pwl(times_s, amps):
    """Current PWL of flat-topped pulses centred on times_s, amplitudes amps (A)."""
    pts = [(0.0, 0.0)]
    e, w = KICK_EDGE_NS * 1e-9, KICK_NS * 1e-9
    for tc, a in sorted(zip(times_s, amps)):
        t0 = tc - w / 2 - e
        if t0 <= pts[-1][0]:
            raise ValueError("kicks overlap")
        pts += [(t0, 0.0), (t0 + e, a), (t0 + e + w, a), (t0 + 2 * e + w, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in pts) + ")"


def pulse_charge(amp):
    return amp * (KICK_NS + KICK_EDGE_NS) * 1e-9


def kick_sources(kinds, edges, scale):
    """Kick current sources; scale 0 gives the clean run with the same breakpoints."""
    rows = []
    for k in kinds:
        times = [edges[j].edge * 1e-9 + p for j, p in zip(k.cycles, k.phases)]
        amp = scale * k.charge / ((KICK_NS + KICK_EDGE_NS) * 1e-9)
        rows.append(f"Ik_{k.name} vss {k.net} {kick_pwl(times, [amp] * len(times))}")
    return "* charge kicks\n" + "\n".join(rows)


def isf_schedule(period_ns):
    """(edges, {line kind: cycles}, {comb kind: cycles}) of the clean and kicked runs."""
    settle = math.ceil(SETTLE_NS / period_ns)
    cycles = {}
    j = settle
    for name in LINE_KINDS:
        cycles[name] = list(range(j, j + KICKS))
        j += KICKS
    comb = {name: [j for h in hosts for j in cycles[h]] for name, (_, hosts) in COMB_KINDS.items()}
    return drive_edges(j + 2, period_ns), cycles, comb


def tap_rises(t, waves, vdd, count):
    out = {}
    for k in range(STAGES + 1):
        r = measure.crossings(t, waves[f"v(tap_p{k})"], vdd / 2, "rise")
        if len(r) != count:
            raise BenchError(f"{len(r)} rising edges at tap_p{k} for {count} drive edges")
        out[k] = r
    return out


def clk_owner(clk, rises, period):
    """For each clk_line crossing, (drive edge, tap) of the tap_p rise that formed it: the
    latest rise of taps 0 to 7 before it, no more than an eighth of a period earlier."""
    owners = []
    for c in clk:
        best = None
        for k in range(EDGES_OUT):
            r = rises[k]
            i = numpy.searchsorted(r, c) - 1
            if i >= 0 and (best is None or r[i] > best[0]):
                best = (r[i], i, k)
        if best is None or c - best[0] > period / STAGES:
            owners.append(None)
        else:
            owners.append((best[1], best[2]))
    return owners


def read_isf(clean, kicked, line_kinds, comb_kinds, vdd, count, period):
    """({kind: (phases, gamma at tap8)}, {kind: {edge: (phases, gamma)}}, profile).

    clean, kicked: (t, waves). Line kinds read the tap_p8 rise of the kicked cycle, combiner
    kinds every clk_line edge the cycle's taps form. profile: {kind: shift at taps 5 to 8 at
    the kick of largest shift}.
    """
    rc = tap_rises(*clean, vdd, count)
    rk = tap_rises(*kicked, vdd, count)
    window = period / 4
    shifts = {k: edge_shifts(rc[k], rk[k], window) for k in range(STAGES + 1)}
    line_isf, profile = {}, {}
    for k in line_kinds:
        d = numpy.array([shifts[STAGES][j] for j in k.cycles])
        line_isf[k.name] = (numpy.array(k.phases), sensitivity(d, [k.charge] * len(d)))
        at = int(numpy.argmax(numpy.abs(d)))
        profile[k.name] = [shifts[m][k.cycles[at]] for m in range(STAGE + 1, STAGES + 1)]
    half = vdd / 2
    def clk(run):
        t, w = run
        return numpy.sort(numpy.concatenate([measure.crossings(t, w["v(clk_line)"], half, e)
                                             for e in ("rise", "fall")]))

    cc, ck = clk(clean), clk(kicked)
    dc = edge_shifts(cc, ck, window)
    owners = clk_owner(cc, rc, period)
    comb_isf = {}
    for k in comb_kinds:
        per_edge = {}
        for e in range(EDGES_OUT):
            idx = {}
            for i, o in enumerate(owners):
                if o is not None and o[1] == e:
                    idx[o[0]] = i
            if not all(j in idx for j in k.cycles):
                raise BenchError(f"{k.name}: clk_line has no edge from tap {e} in a kicked cycle")
            d = numpy.array([dc[idx[j]] for j in k.cycles])
            per_edge[e] = (numpy.array(k.phases), sensitivity(d, [k.charge] * len(d)))
        comb_isf[k.name] = per_edge
    return line_isf, comb_isf, profile


# bias-point decks

def sname(node):
    return "n_" + re.sub(r"[^A-Za-z0-9]", "_", node)


MOS = re.compile(r"^sky130_fd_pr__[np]fet", re.I)


def driving_devices(body, group):
    """Transistors of a cell body with drain or source on the group's nodes and the other of
    the two on the group or a supply: the devices that drive the node through its series
    nodes."""
    rails = {"vdd", "vss"}
    out = []
    for w in body:
        if len(w) < 6 or not w[0].lower().startswith("x") or not MOS.match(w[5]):
            continue
        d, s = w[1], w[3]
        if (d in group or s in group) and {d, s} <= set(group) | rails:
            out.append(w)
    if not out:
        raise BenchError(f"no device drives {sorted(group)}")
    return out


def read_noise(path):
    """(freqs, density) from an onoise_spectrum wrdata, density squared (per Hz)."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] < 2 or len(data) < 4:
        raise BenchError(f"{path}: no noise spectrum")
    f, s = data[:, 0], data[:, 1] ** 2
    if not (numpy.all(numpy.diff(f) > 0) and numpy.all(numpy.isfinite(s)) and numpy.all(s > 0)):
        raise BenchError(f"{path}: noise spectrum not positive and finite")
    return f, s


def at_freqs(freqs, density, points=NOISE_FREQS):
    return numpy.exp(numpy.interp(numpy.log(points), numpy.log(freqs), numpy.log(density)))


def echoed(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} values of {name} in the log")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


@dataclass
class Point:
    """One bias point: phase after the drive edge (s), fitted density, DC current (A), slew."""
    phase: float
    sw: float
    fc: float
    idc: float
    slew: float
    edge: str

    @property
    def kf(self):
        return self.sw * self.fc


def node_volts(t, waves, names, when):
    """{node: volts at time when} for the nodes named {node: wave}."""
    return {n: float(numpy.interp(when, t, waves[w])) for n, w in names.items()}


def slew_at(t, v, when):
    g = numpy.gradient(v, t)
    return float(numpy.interp(when, t, g))


def points_deck(header, netlist, circuits, sens):
    """One deck holding every cell bias point, each with its own node prefix, and one
    noise analysis a point. circuits: [(name, devices or instance, held, held_v, volts,
    free, is_instance)]. sens: [(point index, node, step V)] re-run at a stepped voltage."""
    rows = ["cell bias points", f".include {header}", f".include {netlist}", ""]
    for i, (name, dev, held, held_v, volts, free, is_inst) in enumerate(circuits):
        p = f"p{i}_"
        rows.append(f"* {name}")
        rows.append(f"Vhold{i} {p}{sname(held)} 0 dc {held_v:.6f} ac 1")
        words = [dev] if is_inst else dev
        nodes = sorted({n for w in words for n in (w[1:-1] if is_inst else w[1:5])}
                       - {held} - set(free))
        for n in nodes:
            if n == "vss":
                rows.append(f"Vs{i}_{sname(n)} {p}{sname(n)} 0 0")
            elif n in volts:
                rows.append(f"Vs{i}_{sname(n)} {p}{sname(n)} 0 dc {volts[n]:.6f}")
            else:
                raise BenchError(f"{name}: no voltage for {n}")
        for w in words:
            ports = w[1:-1] if is_inst else w[1:5]
            tail = [w[-1]] if is_inst else w[5:]
            rows.append(" ".join([f"{w[0]}_{i}"] + [p + sname(n) for n in ports] + tail))
        rows.append(f"Hsense{i} sense{i} 0 Vhold{i} 1")
    ctl = [".control", "set num_threads=1", "op"]
    for i in range(len(circuits)):
        ctl += [f"let idc{i} = i(vhold{i})", f'echo "idc{i} = $&idc{i}"']
    for j, (i, node, step) in enumerate(sens):
        v = circuits[i][4][node]
        src = f"vs{i}_{sname(node)}"
        ctl += [f"alter {src} dc = {v + step:.6f}", "op", f"let ds{j} = i(vhold{i})",
                f'echo "dstep{j} = $&ds{j}"', f"alter {src} dc = {v:.6f}"]
    for i, (name, *_rest) in enumerate(circuits):
        ctl += [f"noise v(sense{i}) vhold{i} dec {NOISE_POINTS} "
                f"{NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}",
                "setplot previous", f"wrdata {name}_noise.txt onoise_spectrum"]
    ctl += [".endc", ".end", ""]
    return "\n".join(rows) + "\n" + "\n".join(ctl)


# the receiver's first stage

RX_WAVES = ("v(xdut.o1)", "v(xdut.s)", "v(ref_p)")


def rx_decks(vdd, header, netlist):
    """(transient deck, noise deck) of kaomul_rx as the rx_stop bench drives and loads it:
    a 0.8 Vpp sine at 200 MHz through 50 ohm and the pad for the first stage's slew at the
    Schmitt stage's trip, and the first stage's output noise at its self-biased point."""
    period = 1e3 / REF_MHZ
    circuit = f""".include {header}
.include {netlist}
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
rsrc src ref_in 50
cpad ref_in 0 1p
xdut ref_in ref_p ref_n vdd 0 kaomul_rx
cwp ref_p 0 10f
cwn ref_n 0 10f
xlp ref_p 0 0 vdl vdl lp sky130_fd_sc_hd__inv_1
xln ref_n 0 0 vdl vdl ln sky130_fd_sc_hd__inv_1
cldp lp 0 5f
cldn ln 0 5f
"""
    tran = f"""receiver first stage slew
{circuit}
vsig src 0 dc {vdd / 2} sin({vdd / 2} {RX_SWING_V} {REF_MHZ}meg)
.option method=trap klu
.control
set num_threads=1
tran {period / STEPS_A_CYCLE * 1e3:.3f}p {8 * period}n 0 {period / STEPS_A_CYCLE * 1e3:.3f}p
wrdata rx_tran.txt {' '.join(RX_WAVES)}
.endc
.end
"""
    noise = f"""receiver first stage noise
{circuit}
vsig src 0 dc {vdd / 2} ac 1
.control
set num_threads=1
op
noise v(xdut.o1) vsig dec {NOISE_POINTS} {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}
setplot previous
wrdata rx_noise.txt onoise_spectrum
.endc
.end
"""
    return tran, noise


def rx_slew(t, waves, vdd, period):
    """Mean |slope| of the first stage's output where the Schmitt stage switches, V/s, over
    the last four cycles."""
    s = waves["v(xdut.s)"]
    cross = numpy.concatenate([measure.crossings(t, s, vdd / 2, e) for e in ("rise", "fall")])
    cross = cross[cross > t[-1] - 4 * period]
    if len(cross) < 6:
        raise BenchError(f"the Schmitt stage switched {len(cross)} times in the last four cycles")
    g = numpy.gradient(waves["v(xdut.o1)"], t)
    return float(numpy.mean(numpy.abs(numpy.interp(cross, t, g))))


# the bias generator and the pump

# kaomul_bias with the line's starving gates and the logic's window inputs as its load
BIAS_LOADED = """xbias vctl vbn vbp icp_n icp_p win_hi win_lo acc_hi acc_lo vdd vss kaomul_bias
* starving gates of the line on vbn and vbp, 20 each as in kaomul_vcdl
xmp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=21 nf=1 mult=20 m=20
xmn vss vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=11 nf=1 mult=20 m=20
cwh win_hi vss 2f
cwl win_lo vss 2f
cah acc_hi vss 2f
cal acc_lo vss 2f
"""


def bias_deck(vdd, header, netlist, vctl):
    """kaomul_bias at the lock vctl with the line's starving gates and the pump's mirror
    inputs, the noise of vbn, vbp and their sum (for their cross term)."""
    return f"""bias generator noise at the lock point
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctl vctl 0 dc {vctl:.6f} ac 1
xdn icp_n icp_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
xdp icp_p icp_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
{BIAS_LOADED}esum sum 0 vbn vbp 1
* esum is vbn - vbp, for the cross term
.control
set num_threads=1
op
noise v(vbn) vctl dec {NOISE_POINTS} {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}
setplot previous
wrdata bias_vbn_noise.txt onoise_spectrum
noise v(vbp) vctl dec {NOISE_POINTS} {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}
setplot previous
wrdata bias_vbp_noise.txt onoise_spectrum
noise v(sum) vctl dec {NOISE_POINTS} {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}
setplot previous
wrdata bias_diff_noise.txt onoise_spectrum
.endc
.end
"""


def held_pump(netlist_text):
    """kaomul_pdcp as kaomul_pdcp_held, its switch drivers taken out and the switch nets led
    out, so a deck can hold both sources on at DC."""
    body = subckt_body(netlist_text, "kaomul_pdcp")
    ports = subckt_ports(netlist_text, "kaomul_pdcp")
    kept = [w for w in body if w[0].lower() not in ("xupdrv", "xdndrv")]
    if len(kept) != len(body) - 2:
        raise BenchError("kaomul_pdcp's switch drivers xupdrv and xdndrv are not in its body")
    params = [w for w in kept if w[0].lower() == ".param"]
    devices = [w for w in kept if w[0].lower() != ".param"]
    rows = [".subckt kaomul_pdcp_held " + " ".join(ports + ["up_sw_b", "dn_sw"])]
    rows += [" ".join(w) for w in params + devices]
    rows.append(".ends")
    return "\n".join(rows) + "\n"


def pump_deck(vdd, header, netlist, held_cells, vctl):
    """Both pump sources on at DC with vctl held at the lock point, band 0, with the bias
    generator: the DC current with each on alone and both, and the current noise into vctl."""
    logic = {"pd_ref": 0, "pd_fb": 0, "pd_end": 0, "pd_first": 0, "arm": 0, "preset": 0,
             "on_fb": vdd, "slip_clr": vdd, "b0": 0, "b1": 0, "b2": 0}
    src = "\n".join(f"V{n} {n} 0 {v}" for n, v in logic.items())
    return f"""pump current noise with both sources on
.include {header}
.include {netlist}
.include {held_cells}
Vdd vdd 0 {vdd}
Vss vss 0 0
{src}
Vup up_sw_b 0 dc 0
Vdn dn_sw 0 dc {vdd}
Vhold vctl 0 dc {vctl:.6f} ac 1
xdut pd_ref pd_fb pd_end pd_first arm preset on_fb slip_clr b0 b1 b2 vctl icp_n icp_p slip vdd vss
+ up_sw_b dn_sw kaomul_pdcp_held
{BIAS_LOADED}Hsense sense 0 Vhold 1
.nodeset v(xdut.armq)=0 v(xdut.up)=0 v(xdut.dn)=0 v(xdut.tup)=0 v(xdut.tdn)=0 v(slip)=0
.control
set num_threads=1
op
let iboth = i(vhold)
echo "iboth = $&iboth"
alter vup dc = {vdd}
op
let idn = i(vhold)
echo "idn = $&idn"
alter vup dc = 0
alter vdn dc = 0
op
let iup = i(vhold)
echo "iup = $&iup"
alter vdn dc = {vdd}
noise v(sense) vhold dec {NOISE_POINTS} {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""


def pump_on_time(path, vdd):
    """Mean width of the UP and DN pulses of the fit's zero-skew pair in band 0, s."""
    try:
        t, waves = measure.read_wrdata(str(path), fit.PUMP_WAVES)
    except ValueError as error:
        raise BenchError(str(error)) from None
    start = fit.PUMP_FIRST_PAIR_NS * 1e-9
    end = start + fit.PUMP_SPACE_NS * 1e-9
    widths = []
    for name in ("v(xdut.up)", "v(xdut.dn)"):
        r = measure.crossings(t, waves[name], vdd / 2, "rise")
        f = measure.crossings(t, waves[name], vdd / 2, "fall")
        r, f = r[(r > start) & (r < end)], f[(f > start) & (f < end)]
        if len(r) != 1 or len(f) != 1 or not f[0] > r[0]:
            raise BenchError(f"no single {name} pulse in the fit's zero-skew pair")
        widths.append(f[0] - r[0])
    return float(numpy.mean(widths))


# the loop

def loop_fit(header, netlist, fitdir, corner, vdd):
    """The model fit's runs for band 0 alone, as model/fit.py's fit_band makes them: window
    trips, the line timed through the whole line at the band's points, and the pump in the
    band. A namespace with the band's tables that bench/model.py's alpha reads, the detector
    skew, and the fit's CPU seconds by run."""
    runner, header, netlist, grid = fit._start(header, netlist, fitdir, vdd)
    trips = fit.trips_from_log(runner.run("trip", fit.trip_deck(vdd, header, netlist)))
    plan = tuple((share, ((BAND, True),), settle) for share, settle in fit.BAND_PLAN)
    found, _, skew = fit.line_measure(runner, corner, vdd, header, netlist, plan, ())
    shares = sorted(sh for b, sh, whole in found if whole)
    row = numpy.exp(fit.pchip(fit.grid_volts(vdd, shares),
                              numpy.log([found[(BAND, sh, True)] for sh in shares]), grid))
    runs = [fit.PumpRun(r.name, r.level, tuple(fit.Pair(BAND, q.start_ns, q.skew_ns)
                                               for q in r.pairs), r.stop_ns)
            for r in fit.pump_runs(vdd, bands=(0,))]
    up, dn, _ = fit.band_pump_fit(fit.pump_measure(runner, vdd, header, netlist, runs), grid,
                                  trips["win_hi"], BAND)
    params = SimpleNamespace(vctl=grid, delay_ns={BAND: [float(x) for x in row]},
                             up_v_per_ns={BAND: up}, dn_v_per_ns={BAND: dn},
                             detector_skew_ps=skew)
    return params, runner.runs


def model_bench():
    """bench/model.py as a module, for its alpha and delay_slope."""
    spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the bench

def nearest(points, phase, period):
    """The bias point nearest in the cycle to phase."""
    def gap(p):
        d = abs(p.phase - phase) % period
        return min(d, period - d)
    return min(points, key=gap)


def node_integrals(phases, gamma, points, period):
    sw = [nearest(points, p, period).sw for p in phases]
    kf = [nearest(points, p, period).kf for p in phases]
    return isf_integrals(phases, gamma, sw, kf)


def main():
    started = time.monotonic()
    corner, vdd = corner_check.corner_from_env()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    arg = sys.argv[1:]
    scale = 2.0 if "double" in arg else 1.0
    text = Path(netlist).read_text()
    netlist_count.check_ip(netlist_count.read_subckts([text]), LEAVES)
    probed = work / "probed.spice"
    probed_text = probed_netlist(text)
    probed.write_text(probed_text)
    period_ns = 1e3 / REF_MHZ
    period = period_ns * 1e-9
    f_ref = REF_MHZ * 1e6
    runner = Runner(work)
    mb = model_bench()

    # loop fit and lock point
    fitdir = work / "fit"
    fitdir.mkdir(exist_ok=True)
    params, fit_cpu = loop_fit(header, netlist, fitdir, corner, vdd)
    for name, cpu in fit_cpu.items():
        runner.cpu[f"fit_{name}"] = cpu
    vlock, figs, t_l, w_l, e_l = find_lock(runner, params, vdd, header, str(probed))
    alpha = mb.alpha(params, BAND, vlock)
    slope = mb.delay_slope(params, BAND, vlock) * 1e-9      # s/V, fall of the line delay
    gain_up = float(numpy.interp(vlock, params.vctl, params.up_v_per_ns[BAND])) * 1e9

    # bias points from the lock run's last timed edge
    jm = max(i for i, e in enumerate(e_l) if e.measured)
    drive = e_l[jm].edge * 1e-9
    rl = tap_rises(t_l, w_l, vdd, len(e_l))
    deck0 = line_run_deck(e_l, vdd, header, str(probed), "x.txt", line.MAX_STEP_PS)
    names, comb_names = {}, {}
    for inst, cell, into in (("Xline", "kaomul_vcdl", names), ("Xcomb", "kaomul_comb", comb_names)):
        for inner, top in top_names(deck0, inst, cell, probed_text).items():
            if f"v({top})" in RUN_WAVES:
                into[inner] = f"v({top})"
    line_body = subckt_body(probed_text, "kaomul_vcdl")
    comb_body = {w[0]: w for w in subckt_body(probed_text, "kaomul_comb")}
    kinds, circuits, owners = [], [], []
    sens = []
    for name, (node, edge) in LINE_KINDS.items():
        wave = names.get(node)
        if wave is None:
            raise BenchError(f"{node} has no waveform")
        centre = rl[STAGE][jm]
        tr = transits(t_l, w_l[wave], vdd, centre - period / 2, centre + period / 2, edge)
        if len(tr) != 1:
            raise BenchError(f"{name}: {len(tr)} {edge} edges of {node} in the cycle")
        c = tr[0][0]
        group = {node} | ({node[:-1] + "a", node[:-1] + "b"} if node.endswith("_x") else set())
        devices = driving_devices(line_body, group)
        volts = node_volts(t_l, w_l, names, c)
        volts["vdd"] = vdd
        k = Kind(name, net(node) if node in LINE_PROBES else wave[2:-1], wave, [])
        k.window = [(w0 - drive, w1 - drive) for _, w0, w1 in tr]
        k.cycle = (c - drive - period / 2, c - drive + period / 2)
        k.transits = [(c - drive, edge)]
        kinds.append(k)
        idx = len(circuits)
        circuits.append((f"pt_{name}", devices, node, volts[node], volts,
                         tuple(sorted(group - {node})), False))
        owners.append((name, c - drive, edge, slew_at(t_l, w_l[wave], c)))
        if name == "xp":
            sens.append((idx, "vbn", 1e-3))
        if name == "xn":
            sens.append((idx, "vbp", -1e-3))
    comb_cells = {"pgate": ("xg0", ("p[0]",)), "xor": ("xx1", ())}
    for name, (node, _) in COMB_KINDS.items():
        wave = comb_names.get(node)
        if wave is None:
            raise BenchError(f"{node} has no waveform")
        start = rl[0][jm] - period / 4
        tr = transits(t_l, w_l[wave], vdd, start, start + period)
        if not tr:
            raise BenchError(f"{name}: {node} does not switch in the cycle")
        k = Kind(name, wave[2:-1], wave, [])
        k.window = [(w0 - drive, w1 - drive) for _, w0, w1 in tr]
        k.cycle = (start - drive, start - drive + period)
        k.transits = []
        kinds.append(k)
        inst_name, free = comb_cells[name]
        inst = comb_body.get(inst_name)
        if inst is None or node not in inst:
            raise BenchError(f"kaomul_comb has no {inst_name} on {node}")
        for c, _, _ in tr:
            vv = node_volts(t_l, w_l, comb_names, c)
            vv["vdd"] = vdd
            edge = "rise" if slew_at(t_l, w_l[wave], c) > 0 else "fall"
            k.transits.append((c - drive, edge))
            circuits.append((f"pt_{name}_{len(k.transits)}", inst, node, vv[node], vv, free, True))
            owners.append((name, c - drive, edge, slew_at(t_l, w_l[wave], c)))
    for k in kinds:
        k.phases = None

    runner.run("points", points_deck(header, netlist, circuits, sens))
    log = (work / "points.log").read_text()
    points = {k.name: [] for k in kinds}
    for i, (cname, *_rest) in enumerate(circuits):
        kname, phase, edge, slew = owners[i]
        f, s = read_noise(work / f"{cname}_noise.txt")
        sw, fc = fit_white_flicker(NOISE_FREQS, at_freqs(f, s))
        points[kname].append(Point(phase, sw, fc, echoed(log, f"idc{i}"), slew, edge))
    dstep = [echoed(log, f"dstep{j}") for j in range(len(sens))]
    gm = {}
    for j, (i, node, step) in enumerate(sens):
        gm[node] = (dstep[j] - echoed(log, f"idc{i}")) / step     # A/V into the node

    # kick charge: a share of C vdd, C from the drivers' current over the node's slew
    for k in kinds:
        cs = [abs(p.idc / p.slew) for p in points[k.name] if p.slew]
        if not cs or not all(c > 0 for c in cs):
            raise BenchError(f"{k.name}: no capacitance from its bias points")
        k.cap = float(numpy.mean(cs))
        k.charge = KICK_SHARE * k.cap * vdd * scale

    # clean and kicked runs, side by side
    edges, cycles, comb_cycles = isf_schedule(period_ns)
    edges = set_vctl(edges, vlock)
    for k in kinds:
        k.cycles = cycles.get(k.name) or comb_cycles[k.name]
        k.phases = phase_grid([(None, a, b) for a, b in k.window], k.cycle, len(k.cycles))
    decks = {name: line_run_deck(edges, vdd, header, str(probed), f"{name}.txt",
                                 period_ns / STEPS_A_CYCLE * 1e3, kick_sources(kinds, edges, s))
             for name, s in (("clean", 0.0), ("kicked", 1.0))}

    # small decks alongside
    rx_tran, rx_noise = rx_decks(vdd, header, netlist)
    held = work / "pump_held.spice"
    held.write_text(held_pump(text))
    small = {"rx_tran": rx_tran, "rx_noise": rx_noise,
             "bias": bias_deck(vdd, header, netlist, vlock),
             "pump": pump_deck(vdd, header, netlist, held, vlock)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(runner.run, n, d) for n, d in decks.items()]
        jobs += [pool.submit(runner.run, n, d) for n, d in small.items()]
        for j in jobs:
            j.result()
    clean = read(work / "clean.txt")
    kicked = read(work / "kicked.txt")
    line_kinds = [k for k in kinds if k.name in LINE_KINDS]
    comb_kinds = [k for k in kinds if k.name in COMB_KINDS]
    line_isf, comb_isf, profile = read_isf(clean, kicked, line_kinds, comb_kinds, vdd,
                                           len(edges), period)

    # sources
    sources, comb_sources, result = [], [], {"kinds": {}}
    for k in line_kinds:
        ph, g = line_isf[k.name]
        white, flick = node_integrals(ph, g, points[k.name], period)
        sources.append(Source(k.name, "line", "stage", white, flick))
        sources.append(Source(f"d0_{k.name}", "line", "common", white, flick))
        result["kinds"][k.name] = {"phase": list(ph), "gamma": list(g), "white": white,
                                   "flicker": flick, "charge": k.charge, "cap": k.cap,
                                   "profile": profile[k.name]}
    # Alike gates: the kicked gate stands for every gate of its level, and edge e of a level
    # reaches the output edges in its share.
    levels = {"pgate": ((0, 2, 4, 6), (1, 3, 5, 7)), "xor": ((0, 4), (1, 5), (2, 6), (3, 7))}
    for k in comb_kinds:
        record = {"charge": k.charge, "cap": k.cap, "edges": {}}
        for share in levels[k.name]:
            e = share[0]
            ph, g = comb_isf[k.name][e]
            white, flick = node_integrals(ph, g, points[k.name], period)
            record["edges"][e] = {"phase": list(ph), "gamma": list(g), "white": white,
                                  "flicker": flick}
            for r in range(2 if k.name == "xor" else 1):
                comb_sources.append(Source(f"{k.name}{r}_e{e}", "comb", "comb", white, flick,
                                           share))
        result["kinds"][k.name] = record
    print(f"note: the final XOR level is taken alike the first, and the splitters and the "
          "clk_line inverter are not kicked", file=sys.stderr)

    # bias generator: delay change of the whole line per volt on vbn and vbp
    c0 = {k.name: float(numpy.sum((line_isf[k.name][1][1:] + line_isf[k.name][1][:-1]) / 2
                                  * numpy.diff(line_isf[k.name][0]))) for k in line_kinds}
    w_n = STAGES * gm["vbn"] * c0["xp"]
    w_p = STAGES * gm["vbp"] * c0["xn"]
    fb, sn = read_noise(work / "bias_vbn_noise.txt")
    _, sp = read_noise(work / "bias_vbp_noise.txt")
    _, sd = read_noise(work / "bias_diff_noise.txt")
    cross = (sn + sp - sd) / 2
    s_bias = w_n ** 2 * sn + w_p ** 2 * sp + 2 * w_n * w_p * cross
    s_bias = numpy.maximum(s_bias, 1e-60)
    f = band_grid()
    b_sw, b_fc = fit_white_flicker(NOISE_FREQS, at_freqs(fb, s_bias))
    bias_taps = [bias_density(f, alpha, f_ref, k, fb, s_bias, b_sw * b_fc)
                 for k in range(EDGES_OUT)]

    def bias(k):
        return bias_taps[k]

    # pump: charge a cycle onto vctl, both sources on for the detector's reset overlap
    t_on = pump_on_time(fitdir / "pump_b0.txt", vdd)
    plog = (work / "pump.log").read_text()
    i_up = echoed(plog, "iup")
    fp, s_pump = read_noise(work / "pump_noise.txt")
    p_sw, p_fc = fit_white_flicker(NOISE_FREQS, at_freqs(fp, s_pump))
    per_volt = gain_up / abs(i_up)                      # V per C onto vctl
    k_v = slope * per_volt                              # s of line delay per C
    pump = (white_edge_density(k_v ** 2 * p_sw / 2 * t_on, f_ref), (k_v * t_on) ** 2 * p_sw * p_fc)

    # receiver
    tr_t, tr_w = measure.read_wrdata(str(work / "rx_tran.txt"), RX_WAVES)
    slew = rx_slew(tr_t, tr_w, vdd, period)
    fr, s_rx = read_noise(work / "rx_noise.txt")
    r_sw, r_fc = fit_white_flicker(NOISE_FREQS, at_freqs(fr, s_rx))
    r_total = (numpy.exp(numpy.interp(numpy.log(f), numpy.log(fr), numpy.log(s_rx)))
               + sampled_white(fr, s_rx, f_ref)) / slew ** 2
    r_flick = numpy.minimum(r_sw * r_fc / f / slew ** 2, r_total)
    rx = (r_total - r_flick, r_flick)

    figures, per_edge = jitter_figures(f, alpha, f_ref, sources, bias, pump, rx, comb_sources)

    # print
    print(f"rj_rms_ps = {figures['rj_rms'] * 1e12:.4f}")
    for g in ("line", "bias", "pump", "rx", "comb"):
        for part in ("", "_white", "_flicker"):
            print(f"rj_{g}{part}_ps = {figures[f'rj_{g}{part}'] * 1e12:.4f}")
    for k, v in enumerate(per_edge):
        print(f"rj_edge{k}_ps = {v * 1e12:.4f}")
    print(f"lock_vctl_v = {vlock:.4f}")
    print(f"lock_line_error_pct = {100 * figs['line_error']:.3f}")
    print(f"alpha = {alpha:.4f}")
    print(f"bandwidth_mhz = {mb.bandwidth_mhz(alpha, REF_MHZ):.3f}")
    print(f"delay_slope_ns_per_v = {slope * 1e9:.4f}")
    for k in kinds:
        print(f"kick_fc_{k.name} = {k.charge * 1e15:.4f}")
        print(f"kick_share_{k.name} = {k.charge / (k.cap * vdd):.4f}")
        print(f"node_cap_ff_{k.name} = {k.cap * 1e15:.3f}")
    for k in line_kinds:
        g = line_isf[k.name][1]
        print(f"isf_peak_ps_per_fc_{k.name} = {g[numpy.argmax(numpy.abs(g))] * 1e-3:.4f}")
        print(f"isf_dc_ps_per_ua_{k.name} = {c0[k.name] * 1e6:.4f}")
        d = result["kinds"][k.name]
        print(f"edge_white_fs_{k.name} = {math.sqrt(d['white']) * 1e15:.3f}")
        prof = " ".join(f"{x * 1e12:.4f}" for x in d["profile"])
        print(f"note: {k.name} kick of largest shift moves taps {STAGE + 1} to 8 by {prof} ps",
              file=sys.stderr)
    for k in comb_kinds:
        for e, d in result["kinds"][k.name]["edges"].items():
            g = numpy.array(d["gamma"])
            print(f"isf_peak_ps_per_fc_{k.name}_e{e} = {g[numpy.argmax(numpy.abs(g))] * 1e-3:.4f}")
    for kname, pts in points.items():
        for i, p in enumerate(pts):
            print(f"sw_{kname}{i}_a2hz = {p.sw:.4e}")
            print(f"fc_{kname}{i}_hz = {p.fc:.4e}")
    print(f"gm_vbn_ua_per_v = {gm['vbn'] * 1e6:.3f}")
    print(f"gm_vbp_ua_per_v = {gm['vbp'] * 1e6:.3f}")
    print(f"sw_bias_s2hz = {b_sw:.4e}")
    print(f"fc_bias_hz = {b_fc:.4e}")
    print(f"sw_pump_a2hz = {p_sw:.4e}")
    print(f"fc_pump_hz = {p_fc:.4e}")
    print(f"pump_on_ps = {t_on * 1e12:.1f}")
    print(f"pump_up_ua = {abs(i_up) * 1e6:.3f}")
    print(f"sw_rx_v2hz = {r_sw:.4e}")
    print(f"fc_rx_hz = {r_fc:.4e}")
    print(f"rx_slew_v_per_ns = {slew * 1e-9:.4f}")
    for name, cpu in runner.cpu.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"cpu_s = {sum(runner.cpu.values()):.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")

    result.update(corner=corner, vdd=vdd, vlock=vlock, alpha=alpha, period=period,
                  figures=figures, per_edge=per_edge, scale=scale,
                  points={k: [vars(p) for p in v] for k, v in points.items()},
                  spectrum=spectra(f, alpha, f_ref, sources, bias, pump, rx, comb_sources),
                  edges=[[e.edge, e.high, e.end] for e in edges],
                  kicks={k.name: {"net": k.net, "cycles": k.cycles, "phases": list(k.phases),
                                  "charge": k.charge} for k in kinds})
    with open(work / "jitter.json", "w") as out:
        json.dump(result, out, indent=1, default=float)


def spectra(f, alpha, f_ref, sources, bias, pump, rx, comb_sources):
    """Mean over the eight edges of each group's timing density, s^2/Hz, for the picture."""
    out = {"f": list(f)}
    for k in range(EDGES_OUT):
        spec = tap_spectrum(f, alpha, f_ref, k, sources, bias, pump, rx, comb_sources)
        for g, (w, fl) in spec.items():
            acc = out.setdefault(g, numpy.zeros_like(f))
            out[g] = acc + (w + fl) / EDGES_OUT
    return {g: list(v) for g, v in out.items()}


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, ValueError, KeyError, OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
