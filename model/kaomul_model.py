"""Sampled loop model of kaomul, one step per reference cycle."""

import heapq
import math
from bisect import bisect_right
from dataclasses import dataclass, field

from model.params import Params

# A coincidence of p0 and p2 shorter than this sets no flag. The gate and the flag's flop
# need a few gate delays of overlap, and shorter slivers come only from rounding here.
FALSE_2T_MIN_NS = 0.03

# A clk_line pulse shorter than this dies in the pulse gates and the XOR tree. Such slivers
# come from a line a few ps off two periods, and the model drops them, as the gates do.
SLIVER_NS = 0.04

# Times within this are one event
SAME_NS = 1e-6

# Detector events
REF, FIRST, FB, END = range(4)


@dataclass
class Controls:
    """The logic's outputs, as the loop sees them during one step."""
    band: int = 0
    preset: int = 0
    arm: int = 0
    slip_clr: int = 0
    false_clr: int = 0
    sel_fb: int = 1
    ref_lost: int = 0
    rst_n: int = 1


@dataclass
class Cycle:
    """The loop's outputs at the end of one step, and the edges inside it."""
    win_hi: int
    win_lo: int
    acc_hi: int
    acc_lo: int
    slip: int
    false_2t: int
    on_fb: int
    vctl: float
    band: int
    delay_ns: float
    errors_ns: list = field(default_factory=list)
    line_edges: list = field(default_factory=list)
    presc_edges: list = field(default_factory=list)


def interpolate(grid, values, x):
    """Linear interpolation, held at the ends of the grid."""
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    i = bisect_right(grid, x) - 1
    share = (x - grid[i]) / (grid[i + 1] - grid[i])
    return values[i] + share * (values[i + 1] - values[i])


class Comparator:
    """Trips high above its threshold, back low at threshold less the hysteresis."""

    def __init__(self, threshold, hysteresis, above=False):
        self.threshold = threshold
        self.hysteresis = hysteresis
        self.above = above

    def sample(self, v):
        if self.above:
            self.above = v >= self.threshold - self.hysteresis
        else:
            self.above = v > self.threshold
        return self.above


class Switch:
    """kaomul_clksw as seen from on_fb: the request, the static-line detector and the two
    synchronisers.

    To the fallback clock, a running line is released on two clk_line rises (a few ns), then
    the fallback side enters on two ring falls, so on_fb rises 1 to 2 ring periods after the
    request. A static line is released once a ring fall and the following rise have seen it
    low, which adds up to one ring period. Back to the line, the fallback side leaves on two
    ring falls (on_fb falls 1 to 2 ring periods after the request drops) and the line gate
    opens two clk_line rises later. A static line keeps the fallback clock."""

    def __init__(self):
        self.fb_s1 = 1
        self.fb_en = 1
        self.line_s1 = 0
        self.line_en = 0
        self.quiet = 1
        self.line_dead = 1

    def gates(self, request):
        if request and self.line_dead:
            self.line_s1 = self.line_en = 0
        line_req = int(not request and not self.fb_en)
        fb_req = int(not self.line_en and (request or self.line_dead))
        return line_req, fb_req

    def line_rise(self, request):
        self.quiet = self.line_dead = 0
        line_req, _ = self.gates(request)
        self.line_s1, self.line_en = line_req, self.line_s1
        self.gates(request)

    def ring_fall(self, request, line_high):
        _, fb_req = self.gates(request)
        self.fb_s1, self.fb_en = fb_req, self.fb_s1
        if not line_high:
            self.quiet = 1
        self.gates(request)

    def ring_rise(self, request, line_high):
        self.line_dead = 0 if line_high else self.quiet
        self.gates(request)


class Loop:
    """The DLL around the logic, one step per reference interval. Each step closes the
    comparison that the interval's last edge makes:

        e = t(tap8) - t(ref)          tap8 and ref paired in order by the detector's flops
        o = offset - skew             the pump's offset at the taps
        w = min(|e - o|, D/8 + t_to)   time-out clocked by pd_end or pd_first, sets slip
        vctl += up(vctl) w   (e > o)   or   vctl -= dn(vctl) w   (e < o)
        v_line += (vctl - v_line) (1 - exp(-interval / bias_tau))
        D = delay(band, v_line),  tap_i = t(ref) + i D / 8
        clk_line = p0 ^ p1 ^ p2 ^ p3,  p_k = tap_2k & !tap_2k+1,  false_2t on p0 & p2

    The gains are tables at the present vctl and band and already hold C_loop. t_to is the
    pump's fitted time-out delay after pd_first (UP) or pd_end (DN), and preset holds vctl at
    the pump's fitted preset level. Times are in ns from the start of the run. An interval may
    end without a rising edge, when the reference is missing."""

    def __init__(self, params, f_ref_mhz, vctl=0.0, band=0, ring_half_ns=None, first_edge_ns=0.0):
        if not isinstance(params, Params):
            raise TypeError("Loop needs a Params")
        self.params = params.check()
        if not f_ref_mhz > 0:
            raise ValueError("reference frequency must be positive")
        self.period = 1000.0 / f_ref_mhz
        self.ring_half = ring_half_ns if ring_half_ns else 500.0 / params.f_ring_mhz
        # errors are the taps', and the detector sees them plus its skew
        self.offsets = [(value - params.detector_skew_ps) / 1000.0 for value in params.offset_ps]
        self.line_shift = 0.0

        self.t = first_edge_ns
        self.edge_now = True
        self.vctl = vctl
        self.v_line = vctl
        self.band_line = band

        self.waveform = []
        self.events = []
        self.armed = False
        self.up = self.dn = self.blank = False
        self.up_start = self.dn_start = 0.0
        self.up_edge = self.dn_edge = None
        self.errors = []

        self.slip = 0
        self.false_2t = 0
        self.taps = [0] * 8
        self.clk_line = self.raw_line = 0
        self.pending = []
        self.presc_count = 0
        self.presc = 0
        self.switch = Switch()
        self.next_ring = 1

        p = params
        self.comparators = {
            "win_hi": Comparator(p.win_hi, p.hysteresis),
            "win_lo": Comparator(p.win_lo, p.hysteresis),
            "acc_hi": Comparator(p.acc_hi, p.hysteresis),
            "acc_lo": Comparator(p.acc_lo, p.hysteresis),
        }
        self.sample_comparators()
        heapq.heappush(self.events, (self.t, REF, self.delay() / 8, self.t))

    # Tables
    def delay(self, band=None, v=None):
        band = self.band_line if band is None else band
        v = self.v_line if v is None else v
        return interpolate(self.params.vctl, self.params.delay_ns[band], v + self.line_shift)

    def gain(self, table):
        return interpolate(self.params.vctl, table[self.band_line], self.vctl + self.line_shift)

    # Start in a steady lock
    def settle(self, vctl, band, cycles=6, armed=True):
        """Put the loop at vctl and band as if the reference had run for some cycles, with the
        detector armed and the comparison that closes at the present edge already made."""
        self.vctl = self.v_line = vctl
        self.band_line = band
        self.armed = armed
        self.up = self.dn = self.blank = False
        delay = self.delay()
        self.waveform = []
        self.events = []
        high = self.period / 2
        for k in range(cycles, 0, -1):
            start = self.t - k * self.period
            self.waveform += [(start, 1, delay), (start + high, 0, delay)]
            if start + delay > self.t + high:
                heapq.heappush(self.events, (start + delay, FB, delay / 8, start))
        for tap in range(8):
            self.taps[tap] = self.tap_level(tap, self.t)
        self.clk_line = self.raw_line = self.combine()[0]
        self.pending = []
        self.sample_comparators()

    def tap_level(self, tap, t):
        level, latest = 0, -math.inf
        for start, value, delay in self.waveform:
            arrival = start + tap * delay / 8
            if latest <= arrival <= t:
                level, latest = value, arrival
        return level

    def combine(self):
        taps = self.taps
        p0 = taps[0] and not taps[1]
        p1 = taps[2] and not taps[3]
        p2 = taps[4] and not taps[5]
        p3 = taps[6] and not taps[7]
        return int(p0 ^ p1 ^ p2 ^ p3), bool(p0 and p2)

    # Detector and pump
    def pump(self, width, up):
        if up:
            self.vctl += self.gain(self.params.up_v_per_ns) * width
        else:
            self.vctl -= self.gain(self.params.dn_v_per_ns) * width
        self.vctl = min(max(self.vctl, 0.0), self.params.vdd)

    def pair(self, t_ref, t_fb):
        """Charge of one completed comparison, with the pump's offset."""
        error = t_fb - t_ref
        self.errors.append(error)
        if not self.blank:
            effective = error - self.offsets[self.band_line]
            self.pump(abs(effective), effective > 0)
        self.up = self.dn = self.blank = False

    def detect(self, t, kind, stage, edge, arm):
        if kind == REF:
            if not arm:
                return
            if not self.armed:
                # the arming flop is clocked by this edge, so the detector misses it
                self.armed = True
                return
            if self.dn:
                self.pair(t, self.dn_start)
            elif not self.up:
                self.up, self.up_start, self.up_edge = True, t, t
                end = t + stage + self.params.timeout_up_ns
                heapq.heappush(self.events, (end, FIRST, 0.0, t))
        elif kind == FB:
            if not self.armed:
                return
            if self.up:
                self.pair(self.up_start, t)
            elif not self.dn:
                self.dn, self.dn_start, self.dn_edge = True, t, edge
                end = t + stage + self.params.timeout_dn_ns
                heapq.heappush(self.events, (end, END, 0.0, edge))
        elif kind == FIRST:
            if self.up and not self.blank and self.up_edge == edge:
                self.pump(t - self.up_start, True)
                self.blank, self.slip = True, 1
        elif kind == END:
            if self.dn and not self.blank and self.dn_edge == edge:
                self.pump(t - self.dn_start, False)
                self.blank, self.slip = True, 1

    # Combiner, prescaler and switch over one interval
    def run_line(self, start, end, request):
        changes = []
        for entry, value, delay in self.waveform:
            if entry + 7 * delay / 8 < start:
                continue
            for tap in range(8):
                arrival = entry + tap * delay / 8
                if start <= arrival < end:
                    changes.append((arrival, 0, tap, value))
        while self.next_ring * self.ring_half < end:
            edge_time = self.next_ring * self.ring_half
            if edge_time >= start:
                changes.append((edge_time, 1, self.next_ring % 2, 0))
            self.next_ring += 1
        changes.sort()

        line_edges, presc_edges = [], []
        coincidence_from = start if self.combine()[1] else None
        index = 0
        while index <= len(changes):
            now = changes[index][0] if index < len(changes) else end
            self.commit(now, request, line_edges, presc_edges)
            if index == len(changes):
                break
            ring = []
            while index < len(changes) and changes[index][0] - now < SAME_NS:
                _, kind, which, value = changes[index]
                if kind == 0:
                    self.taps[which] = value
                else:
                    ring.append(which)
                index += 1

            level, coincident = self.combine()
            if coincident and coincidence_from is None:
                coincidence_from = now
            elif not coincident and coincidence_from is not None:
                if now - coincidence_from >= FALSE_2T_MIN_NS:
                    self.false_2t = 1
                coincidence_from = None
            if level != self.raw_line:
                self.raw_line = level
                if self.pending and now - self.pending[-1][0] < SLIVER_NS:
                    self.pending.pop()
                else:
                    self.pending.append((now, level))
            for rising in ring:
                if rising:
                    self.switch.ring_rise(request, self.clk_line)
                else:
                    self.switch.ring_fall(request, self.clk_line)
        if coincidence_from is not None and end - coincidence_from >= FALSE_2T_MIN_NS:
            self.false_2t = 1
        return line_edges, presc_edges

    def commit(self, now, request, line_edges, presc_edges):
        """clk_line edges whose pulse outlived the gates' inertia, SLIVER_NS after the taps."""
        while self.pending and self.pending[0][0] + SLIVER_NS < now:
            raw, level = self.pending.pop(0)
            self.clk_line = level
            line_edges.append((raw + SLIVER_NS, level))
            if level:
                self.switch.line_rise(request)
                self.presc_count = (self.presc_count + 1) % 4
                if self.presc_count == 0:
                    self.presc ^= 1
                    presc_edges.append((raw + SLIVER_NS, self.presc))

    def sample_comparators(self):
        self.levels = {name: int(c.sample(self.vctl)) for name, c in self.comparators.items()}
        self.levels["win_lo"] ^= 1
        self.levels["acc_lo"] ^= 1

    # One reference interval
    def step(self, interval_ns, controls, edge=True):
        """Advance by interval_ns from the present time, which is a reference rising edge if
        the last step ended with one. edge=False leaves the end without a rising edge."""
        if not interval_ns > 0:
            raise ValueError("interval must be positive")
        start, end = self.t, self.t + interval_ns
        on_fb = self.switch.fb_en
        request = int(controls.sel_fb or controls.ref_lost or self.slip or not controls.rst_n)

        # latch and gates
        if on_fb:
            self.band_line = controls.band
        if not controls.arm:
            self.armed = False
            self.up = self.dn = self.blank = False
        presetting = bool(controls.preset and on_fb)
        if presetting:
            self.vctl = self.params.preset_v

        # the edge entering the line now
        if self.edge_now:
            delay = self.delay()
            high = min(interval_ns, self.period) / 2
            self.waveform += [(start, 1, delay), (start + high, 0, delay)]
            heapq.heappush(self.events, (start + delay, FB, delay / 8, start))
            self.waveform = self.waveform[-24:]

        # detector events up to the end of the comparison that the next edge closes
        self.errors = []
        horizon = end
        if edge:
            stage = self.delay() / 8
            heapq.heappush(self.events, (end, REF, stage, end))
            horizon = end + stage + max(self.params.timeout_up_ns, self.params.timeout_dn_ns)
        while self.events and self.events[0][0] <= horizon + SAME_NS:
            t, kind, stage, which = heapq.heappop(self.events)
            self.detect(t, kind, stage, which, controls.arm)

        line_edges, presc_edges = self.run_line(start, end, request)

        # preset holds vctl at its level against the pump
        if presetting:
            self.vctl = self.params.preset_v
        if controls.slip_clr:
            self.slip = 0
        if controls.false_clr:
            self.false_2t = 0

        # bias pole
        tau = self.params.bias_tau_ns
        follow = 1.0 if tau <= 0 else 1.0 - math.exp(-interval_ns / tau)
        self.v_line += (self.vctl - self.v_line) * follow

        self.sample_comparators()
        self.t, self.edge_now = end, edge
        return Cycle(
            win_hi=self.levels["win_hi"], win_lo=self.levels["win_lo"],
            acc_hi=self.levels["acc_hi"], acc_lo=self.levels["acc_lo"],
            slip=self.slip, false_2t=self.false_2t, on_fb=self.switch.fb_en,
            vctl=self.vctl, band=self.band_line, delay_ns=self.delay(),
            errors_ns=list(self.errors), line_edges=line_edges, presc_edges=presc_edges)


# Two-period margin (design review, LR8)

def two_period_margins(params, f_top_mhz=200.0):
    """[(name, ns)] by which the line at the preset level is shorter than the reference
    period, where a start longer than one period would lock to two.

    Band 0 at f_top_mhz. Each band at its lowest accepted reference, where its line at
    acc_lo is one period. Each band from 1 up at the lowest reference that the band below
    accepts, the shortest period at which the search presets the band (it moves up a band
    only while the line below stays short of the period at acc_lo). The least of them last.
    """
    grid = params.vctl

    def delay(band, v):
        return interpolate(grid, params.delay_ns[band], v)

    at_preset = [delay(b, params.preset_v) for b in range(len(params.delay_ns))]
    longest = [delay(b, params.acc_lo) for b in range(len(params.delay_ns))]
    figures = [(f"two_period_margin_b0_{f_top_mhz:g}mhz_ns", 1000.0 / f_top_mhz - at_preset[0])]
    figures += [(f"two_period_margin_b{b}_ns", longest[b] - at_preset[b])
                for b in range(len(at_preset))]
    figures += [(f"two_period_margin_entry_b{b}_ns", longest[b - 1] - at_preset[b])
                for b in range(1, len(at_preset))]
    figures.append(("two_period_margin_min_ns", min(value for _, value in figures)))
    return figures
