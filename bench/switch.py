"""switch bench: kaomul_clksw and kaomul_obuf from power-up through every switchover."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy

import corner as corner_check
import measure
import netlist_count
import spiceinit

# Line clock at the combiner's shortest phase. 0.59 ns is the shortest clk_out phase of the
# comb bench's closed run at ss and 800 MHz with nominal devices, which has already passed
# the switch and the buffer once, so the switch's distortion is counted twice here.
T_LINE = 1.25e-9
HIGH_LINE = 0.59e-9
EDGE_LINE = 60e-12
LINE_T0 = 1e-9
R_LINE = 100

# Fallback clock from the ring, 25 MHz. The period is 32 line periods and a 32nd of a line
# period, so each round trip of four fallback periods moves its falls by a tenth of a line
# period against the line.
T_FB = 40.03125e-9
EDGE_FB = 100e-12
R_FB = 200

# Power-up. The ring starts near 1.26 V of supply. A 200 ns ramp is slow next to the
# switch's gate delays above threshold, and it still puts the first ring edges on the
# rising supply, where the synchroniser flops without reset are clocked.
T_RAMP = 200e-9
R_SUPPLY = 1
FB_START_V = 1.26

# Logic inputs
EDGE_LOGIC = 100e-12
R_LOGIC = 1000

C_SERIALIZER = 100e-15
C_ON_FB = 5e-15
C_PRESC = 2e-15

# Every output edge lands within 6 ps of a run at 20 ps steps, and long steps leave the
# held stretches almost free.
STEP_PS = 100
MAX_STEP_PS = 10000
OPTIONS = "method=trap trtol=1 reltol=2e-3 klu"
WORKERS = 2
LEAST_CELLS = 15

LOGIC_PINS = ("rst_n", "sel_fb", "lost", "slip")

# Request phase across one line period, in tenths
RST_TENTHS = list(range(10))
SEL_TENTHS = (0, 3, 5, 8)

# slip across one line period: tenths after a line rise, and 10 ps steps in the 0.3 ns before
# one, where slip meets the clock gate's latch as it closes
SLIP_TENTHS = tuple(range(1, 8))
SLIP_LEADS = tuple(k * 10e-12 for k in range(31))
SLIP_RUNS = 3

# Round trip timing against the fallback falls. At ss and -40 C the handover to the line
# takes one more line period, 5.2 ns from the line's start, and ON_LINE leaves three whole
# line phases on the output after it.
FAST_LEAD = 1e-9
ON_LINE = 8.25e-9
FAST_TAIL = 5e-9
RELEASE_AFTER = 10e-9
STOP_AFTER = 2e-9
STOPPED_LEAD = 3e-9

LEVEL_FRACTION = 0.5
LINE_PULSE_MAX = 2e-9
FB_PULSE_TOLERANCE = 0.1
LINE_CHECK_WINDOW = 10e-9
INPUT_PHASE_MAX = 0.62e-9

VECTORS = ["out", "on_fb", "clk_line", "clk_fb", "vdd"]
KINDS = ("power-up", "sel_fb to line", "rst_n to fb", "rst_n to line", "sel_fb to fb",
         "slip to fb", "slip to line", "line stopped")


def fail(message):
    print(f"switch: {message}", file=sys.stderr)
    sys.exit(1)


def line_rise(j):
    return LINE_T0 + j * T_LINE


def line_tenth(t):
    """Phase of t after the last line rise, in tenths of a line period."""
    return round((t - LINE_T0) % T_LINE / T_LINE * 10) % 10


def line_lead(t):
    """Time from t to the next line rise, zero on a rise."""
    lead = (LINE_T0 - t) % T_LINE
    return 0.0 if lead > T_LINE - 1e-15 else lead


def slip_sweep(records):
    """(shortest output phase, lead before the line rise) over the slip requests."""
    found = [(r["shortest"], r["lead"]) for r in records
             if r["pin"] == "slip" and r["to"] == "fb" and r["shortest"] is not None]
    if not found:
        raise ValueError("no slip request with an output phase")
    return min(found)


def first_slot(t):
    """First line slot whose rising edge starts at or after t."""
    return max(0, int(numpy.ceil((t + EDGE_LINE / 2 - LINE_T0) / T_LINE - 1e-9)))


def last_slot(t):
    """Last line slot whose falling edge ends at or before t."""
    return int(numpy.floor((t - EDGE_LINE / 2 - HIGH_LINE - LINE_T0) / T_LINE + 1e-9))


def line_pwl(segments, vdd):
    """PWL points of the line clock from ("fast" | "hold", start, end) segments.

    A fast segment runs the line at the combiner's shortest phase. A held segment keeps the
    line high from one line rise to a later line fall, both on the same grid, so every low
    phase is at least a fast one. Outside the segments the line rests low.
    """
    pulses = []
    for kind, start, end in segments:
        first, last = first_slot(start), last_slot(end)
        if last < first:
            raise ValueError(f"line segment {kind} {start} {end} holds no pulse")
        if kind == "fast":
            pulses += [(j, j) for j in range(first, last + 1)]
        elif kind == "hold":
            pulses.append((first, last))
        else:
            raise ValueError(f"unknown line segment {kind}")
    pulses.sort()
    points = [(0.0, 0.0)]
    previous = None
    for rise, fall in pulses:
        if previous is not None and rise <= previous:
            raise ValueError("overlapping line segments")
        t_r, t_f = line_rise(rise), line_rise(fall) + HIGH_LINE
        points += [(t_r - EDGE_LINE / 2, 0.0), (t_r + EDGE_LINE / 2, vdd),
                   (t_f - EDGE_LINE / 2, vdd), (t_f + EDGE_LINE / 2, 0.0)]
        previous = fall
    return points


def step_pwl(initial, steps, vdd):
    """PWL points of a logic input starting at initial (0 or 1), toggled at each step time."""
    level = initial
    points = [(0.0, vdd * level)]
    for t in steps:
        if t - EDGE_LOGIC / 2 <= points[-1][0]:
            raise ValueError("logic steps out of order")
        points += [(t - EDGE_LOGIC / 2, vdd * level), (t + EDGE_LOGIC / 2, vdd * (1 - level))]
        level = 1 - level
    return points


def on_supply(points, ramp):
    """PWL points of a 0 to vdd waveform driven from a supply that ramps from 0 in ramp."""
    times = sorted({t for t, _ in points} | {ramp})
    pt = numpy.array([p[0] for p in points])
    pv = numpy.array([p[1] for p in points])
    return [(t, float(numpy.interp(t, pt, pv)) * min(t / ramp, 1.0)) for t in times]


def pwl_text(points):
    body = " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)
    return f"pwl({body})"


class Run:
    """One transient from power-up, then switchovers one after another.

    The supply ramps with rst_n held low, the line absent and the ring starting at
    FB_START_V, resting at `rest` before that. rst_n is released on a ring rise, the line
    starts, sel_fb falls and the switch moves to the line. Each round trip then leaves the
    line by one input and comes back once the fallback clock is on the output. While the
    line gate is closed the line is held high, so the quiet detector stays clear as with a
    running line and the run spends no steps on it.
    """

    def __init__(self, name, vdd, rest, fb_offset=0.0):
        self.name = name
        self.rest = rest
        self.fb_start = T_RAMP * FB_START_V / vdd + fb_offset
        self.line = []
        self.events = []
        self.entries = []
        self.stop = None

        # rst_n released on the second ring rise after the ramp, sel_fb still high
        k = 0
        while self.rise(k) <= T_RAMP:
            k += 1
        release = self.rise(k + 1) + 0.5e-9
        self.events.append(("rst_n", release, "fb", "power-up"))

        # line starts, then sel_fb falls once the quiet detector has seen it
        start = self.rise(k + 2) + 5e-9
        self.line.append(("fast", start, start + 4 * T_LINE))
        m = self.next_fall(start + T_FB)
        self.events.append(("sel_fb", self.fall(m) + RELEASE_AFTER, "line"))
        self.hold_from = start + 4 * T_LINE + T_LINE
        self.anchor = m + 2

    def fall(self, k):
        """k-th fall of the ring clock."""
        return self.fb_start + (k + (0.5 if self.rest == 0 else 0.0)) * T_FB

    def rise(self, k):
        return self.fall(k) + T_FB / 2

    def next_fall(self, t):
        return int(numpy.ceil((t - self.fall(0)) / T_FB))

    def _fast(self, start, end):
        if self.hold_from is not None and start > self.hold_from:
            self.line.append(("hold", self.hold_from, start))
        self.line.append(("fast", start, end))
        self.entries.append(start + FAST_LEAD)
        self.hold_from = end

    def round_trip(self, pin, tenth=0, back=True, lead=None):
        """Leave the line by pin at a line phase in tenths, or lead seconds before a line
        rise, and return once on the fallback."""
        entry = self.fall(self.anchor)
        j = first_slot(entry + ON_LINE)
        if lead is not None:
            at = line_rise(j) - lead
        else:
            at = line_rise(j) + tenth * T_LINE / 10
        self._fast(entry - FAST_LEAD, at + FAST_TAIL)
        self.events.append((pin, at, "fb"))
        if back:
            self.events.append((pin, self.fall(self.anchor + 2) + RELEASE_AFTER, "line"))
            self.anchor += 4
        else:
            self.stop = self.fall(self.anchor + 3) + STOP_AFTER
            self.anchor = None

    def stopped(self):
        """Line stops, lost, a stopped line selected, line back, line stops, rst_n."""
        a = self.anchor
        entry = self.fall(a)
        self._fast(entry - FAST_LEAD, entry + ON_LINE)
        self.hold_from = None
        kind = "line stopped"
        self.events.append(("lost", entry + ON_LINE + STOPPED_LEAD, "fb", kind))
        self.events.append(("lost", self.fall(a + 3) + RELEASE_AFTER, "fb", kind))
        back = self.fall(a + 4) + RELEASE_AFTER
        self.events.append(("line", back, "line", kind))
        self.line.append(("fast", back, back + 4 * T_LINE))
        entry = self.fall(a + 6)
        self.line.append(("hold", back + 5 * T_LINE, entry - FAST_LEAD))
        self.line.append(("fast", entry - FAST_LEAD, entry + ON_LINE))
        self.entries.append(entry)
        self.events.append(("rst_n", entry + ON_LINE + STOPPED_LEAD, "fb", kind))
        self.stop = self.fall(a + 10) + STOP_AFTER
        self.anchor = None

    def case(self):
        if self.anchor is not None:
            entry = self.fall(self.anchor)
            self.stop = entry + ON_LINE
            self._fast(entry - FAST_LEAD, self.stop)
        elif self.hold_from is not None:
            self.line.append(("hold", self.hold_from, self.stop))
        return {"name": self.name, "stop": self.stop, "line": self.line,
                "events": self.events, "rest": self.rest, "fb_start": self.fb_start,
                "entries": self.entries}


def cases(vdd):
    """Two runs of ten reset phases, four request phases and the stopped line, and runs of
    slip across a line period."""
    evens, odds = RST_TENTHS[0::2], RST_TENTHS[1::2]
    first = Run("run_a", vdd, rest=0)
    for k in evens[:3]:
        first.round_trip("rst_n", k)
    for k in SEL_TENTHS[:2]:
        first.round_trip("sel_fb", k)
    first.round_trip("rst_n", evens[3])
    # the last reset ends the run on the fallback clock
    first.round_trip("rst_n", evens[4], back=False)
    # the second run's ring starts half a line period later, so the two runs' line
    # entries fall on different tenths of the line period
    second = Run("run_b", vdd, rest=1, fb_offset=T_LINE / 2)
    for k in odds:
        second.round_trip("rst_n", k)
    for k in SEL_TENTHS[2:]:
        second.round_trip("sel_fb", k)
    second.stopped()
    # slip runs, leads and tenths shared between rings started at different line phases
    slips = [Run(f"run_{chr(ord('c') + n)}", vdd, rest=n % 2, fb_offset=(2 * n + 1) * T_LINE / 8)
             for n in range(SLIP_RUNS)]
    steps = [("lead", x) for x in SLIP_LEADS] + [("tenth", k) for k in SLIP_TENTHS]
    for n, (kind, value) in enumerate(steps):
        run = slips[n % SLIP_RUNS]
        if kind == "lead":
            run.round_trip("slip", lead=value)
        else:
            run.round_trip("slip", tenth=value)
    return [first.case(), second.case()] + [run.case() for run in slips]


def fb_pwl(case, vdd):
    """Ring clock resting at its power-up level, then toggling from fb_start."""
    level = case["rest"]
    unit = [(0.0, float(level))]
    t = case["fb_start"]
    while t + EDGE_FB / 2 < case["stop"]:
        unit += [(t - EDGE_FB / 2, float(level)), (t + EDGE_FB / 2, float(1 - level))]
        level = 1 - level
        t += T_FB / 2
    unit.append((case["stop"], float(level)))
    return [(t, v * vdd) for t, v in unit]


def logic_pwl(case, vdd):
    """Logic inputs from their levels at reset, toggled at each event on that pin."""
    initial = {"rst_n": 0, "sel_fb": 1, "lost": 0, "slip": 0}
    steps = {pin: [] for pin in LOGIC_PINS}
    for pin, t, *_ in case["events"]:
        if pin in steps:
            steps[pin].append(t)
    return {pin: step_pwl(initial[pin], steps[pin], vdd) for pin in LOGIC_PINS}


def deck(case, vdd, header, netlist, out):
    stop = case["stop"]
    logic = logic_pwl(case, vdd)
    inputs = "\n".join(f"v{pin} {pin}_src 0 {pwl_text(on_supply(logic[pin], T_RAMP))}\n"
                       f"r{pin} {pin}_src {pin} {R_LOGIC}" for pin in LOGIC_PINS)
    supply = [(0.0, 0.0), (T_RAMP, vdd), (stop, vdd)]
    line = on_supply(line_pwl(case["line"], vdd), T_RAMP)
    fb = on_supply(fb_pwl(case, vdd), T_RAMP)
    return f"""* kaomul switch case {case['name']}
.include {header}
.include {netlist}

xsw clk_line clk_fb sel_fb lost slip rst_n clk_sw on_fb vdd vss kaomul_clksw
xob clk_sw out vdd vss kaomul_obuf
xduty out duty_lo duty_hi vdd vss kaomul_duty

* supply ramp
vsup vdd_src 0 {pwl_text(supply)}
rsup vdd_src vdd {R_SUPPLY}
vss vss 0 0

* line clock through the combiner's output resistance
vline line_src 0 {pwl_text(line)}
rline line_src clk_line {R_LINE}
* prescaler clock pin on clk_line
cpresc clk_line 0 {C_PRESC}

* fallback clock from the ring
vfb fb_src 0 {pwl_text(fb)}
rfb fb_src clk_fb {R_FB}

* logic outputs, low or at the supply
{inputs}

* serializer and band latch loads, the duty monitor above
cser out 0 {C_SERIALIZER}
confb on_fb 0 {C_ON_FB}

.save {' '.join(f'v({v})' for v in VECTORS)}
.options {OPTIONS}
.control
set num_threads=1
set rndseed=1
tran {STEP_PS}p {stop * 1e9:.3f}n 0 {MAX_STEP_PS}p
wrdata {out} {' '.join(f'v({v})' for v in VECTORS)}
quit 0
.endc
.end
"""


def state_changes(t, v, level):
    """Times where v crosses level, and whether each one rises."""
    t = numpy.asarray(t, dtype=float)
    d = numpy.asarray(v, dtype=float) - level
    if t.ndim != 1 or d.shape != t.shape or len(t) < 2:
        raise ValueError("waveform and time differ in shape")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(d))):
        raise ValueError("non-finite sample")
    if not numpy.all(numpy.diff(t) > 0):
        raise ValueError("time not strictly increasing")
    above = d >= 0
    i = numpy.nonzero(above[:-1] != above[1:])[0]
    times = t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i])
    return times, above[i + 1]


def whole_phases(times, rising):
    """(start, width, is_high) of each phase between two output crossings."""
    return [(times[k], times[k + 1] - times[k], bool(rising[k])) for k in range(len(times) - 1)]


def is_fb_pulse(phase):
    return phase[2] and abs(phase[1] - T_FB / 2) < FB_PULSE_TOLERANCE * T_FB / 2


def event_kind(event):
    return event[3] if len(event) > 3 else f"{event[0]} to {event[2]}"


def check_complete(case, t):
    if len(t) < 2 or t[-1] < case["stop"] * (1 - 1e-6):
        raise ValueError(f"{case['name']}: waveform ends at {t[-1] * 1e9:.2f} ns, "
                         f"before {case['stop'] * 1e9:.2f} ns")


def analyse(case, t, wave, vdd):
    """Check each event's outcome.

    Returns ({kind: shortest output phase}, switchover records). Every output phase counts,
    from the start of the supply ramp, and a phase belongs to the event it starts after
    (power-up before the first).
    """
    check_complete(case, t)
    level = LEVEL_FRACTION * vdd
    out_times, out_rising = state_changes(t, wave["out"], level)
    line_times, line_up = state_changes(t, wave["clk_line"], level)
    line_rises = line_times[line_up]
    fb_times, fb_up = state_changes(t, wave["clk_fb"], level)
    fb_falls = fb_times[~fb_up]
    if len(out_times) < 4:
        raise ValueError(f"{case['name']}: output barely toggles")
    phases = whole_phases(out_times, out_rising)
    events = case["events"]
    # a held line reaching the output, after power-up
    long_high = [p for p in phases if p[0] > events[1][1] and p[2]
                 and p[1] > (1 + FB_PULSE_TOLERANCE) * T_FB / 2]
    if long_high:
        raise ValueError(f"{case['name']}: output high for {long_high[0][1] * 1e9:.1f} ns "
                         f"from {long_high[0][0] * 1e9:.1f} ns")

    starts = numpy.array([p[0] for p in phases])
    lows = {}
    first_at = events[0][1]
    before = [w for s, w, _ in phases if s < first_at]
    # Once the supply passes half its final value, half the rising supply is a threshold too.
    live = (wave["vdd"] >= level) & (t < events[1][1])
    if numpy.any(live):
        ramp_times, ramp_rising = state_changes(t[live], wave["out"][live],
                                                LEVEL_FRACTION * wave["vdd"][live])
        before += [w for _, w, _ in whole_phases(ramp_times, ramp_rising)]
    if before:
        lows["power-up"] = min(before)

    records = []
    state = "fb"
    for n, event in enumerate(events):
        pin, at, want = event[:3]
        end = events[n + 1][1] if n + 1 < len(events) else t[-1]
        inside = [phases[k][1] for k in numpy.nonzero((starts >= at) & (starts < end))[0]]
        if inside:
            kind = event_kind(event)
            lows[kind] = min(lows.get(kind, inside[0]), min(inside))
        # the phase running at the event counts for it too
        around = [w for s, w, _ in phases if s < end and s + w > at]
        shortest = min(around) if around else None
        on_fb = numpy.interp(end - 0.2e-9, t, wave["on_fb"]) > level
        if on_fb != (want == "fb"):
            raise ValueError(f"{case['name']}: on_fb wrong before {end * 1e9:.1f} ns "
                             f"after {pin} at {at * 1e9:.2f} ns")
        if want == "line":
            first = [p for p in phases if p[0] > at and p[2] and p[1] < LINE_PULSE_MAX]
            since = max(end - LINE_CHECK_WINDOW, first[0][0] if first else end)
            window = [p for p in phases if p[0] >= since and p[0] + p[1] <= end]
            if len(window) < 3 or any(abs(w - T_LINE / 2) > 0.2 * T_LINE for _, w, _ in window):
                raise ValueError(f"{case['name']}: no line clock before {end * 1e9:.1f} ns")
        else:
            first = [p for p in phases if p[0] > at and is_fb_pulse(p)]
            if not first or first[0][0] > end + T_FB:
                raise ValueError(f"{case['name']}: no fallback pulse after {pin} at "
                                 f"{at * 1e9:.2f} ns")
        if want != state:
            if not first:
                raise ValueError(f"{case['name']}: {want} never reached after {at * 1e9:.2f} ns")
            arrive = first[0][0]
            # longest stretch at one level from the request to the arrival
            gap = max([min(s + w, arrive) - max(s, at) for s, w, _ in phases
                       if s < arrive and s + w > at] + [0.0])
            old = [s for s, w, h in phases if s > at and s < arrive and h]
            fb_edges = int(numpy.sum((fb_falls > at) & (fb_falls <= arrive)))
            if want == "fb":
                # line rises from the request to the last line pulse let through
                last = old[-1] if old else at
                line_edges = int(numpy.sum((line_rises > at - EDGE_LINE) & (line_rises <= last)))
                tenth = line_tenth(at)
            else:
                # line rises from the fallback's last synchroniser edge to the first line pulse
                since = fb_falls[fb_falls <= arrive]
                since = max(since[-1], at) if since.size else at
                line_edges = int(numpy.sum((line_rises > since) & (line_rises <= arrive)))
                tenth = line_tenth(since)
            records.append({
                "case": case["name"], "pin": pin, "at": at, "to": want, "arrive": arrive,
                "gap": gap, "old_pulses": len(old), "line_edges": line_edges,
                "fb_edges": fb_edges, "tenth": tenth, "kind": event_kind(event),
                "shortest": shortest, "lead": line_lead(at),
            })
        state = want
    return lows, records


def merge_lows(lows, found):
    """Keep the shorter phase of each kind."""
    for kind, low in found.items():
        lows[kind] = min(low, lows.get(kind, low))
    return lows


def input_phase(t, wave, vdd):
    high, low = measure.pulse_widths(t, wave["clk_line"], LEVEL_FRACTION * vdd)
    return min(high.min(), low.min())


def check_netlist(netlist):
    subckts = netlist_count.read_subckts([Path(netlist).read_text()])
    for leaf in ("kaomul_clksw", "kaomul_obuf", "kaomul_duty"):
        if leaf not in subckts:
            fail(f"{leaf} is not in the netlist")
    cells = sum(1 for words in subckts["kaomul_clksw"]
                if words[0][0].lower() == "x"
                and netlist_count.instance_target(words).startswith("sky130_fd_sc_hd__"))
    if cells < LEAST_CELLS:
        fail(f"kaomul_clksw holds {cells} kit cells")
    # The kit symbol's junction formulas hold spaces, so match the model name anywhere.
    fets = sum(1 for words in subckts["kaomul_obuf"]
               if words[0][0].lower() == "x"
               and any(netlist_count.MOSFET_MODEL.match(w) for w in words[1:]))
    if fets < 4:
        fail(f"kaomul_obuf holds {fets} transistors")
    ideal = netlist_count.ideal_elements(subckts)
    if ideal:
        fail("ideal elements in the IP: " + " ".join(ideal))


def run_case(case, vdd, header, netlist, work):
    """Run one case and return (wrdata path, wall s, cpu s)."""
    started = time.monotonic()
    out = work / f"{case['name']}.txt"
    path = work / f"{case['name']}.spice"
    path.write_text(deck(case, vdd, header, netlist, out))
    log = work / f"{case['name']}.log"
    spiceinit.write(work)
    with open(log, "w") as stream:
        run = subprocess.Popen(["ngspice", "-b", str(path)], cwd=work,
                               stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(run.pid, 0)
        run.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    # An aborted transient still writes what it reached and quits with 0.
    errors = [line for line in text.splitlines() if line.lower().startswith("error")
              or "aborted" in line or "Timestep too small" in line]
    if run.returncode != 0 or errors or not out.exists():
        raise RuntimeError(f"ngspice failed on {case['name']}, see {log}")
    return out, time.monotonic() - started, usage.ru_utime + usage.ru_stime


def main():
    started = time.monotonic()
    try:
        _, vdd = corner_check.corner_from_env()
    except ValueError as error:
        fail(str(error))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_netlist(netlist)

    todo = cases(vdd)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [(c, pool.submit(run_case, c, vdd, header, netlist, work)) for c in todo]
        outs = []
        for c, job in jobs:
            try:
                outs.append((c, *job.result()))
            except RuntimeError as exc:
                fail(str(exc))

    lows, records, cpu = {}, [], 0.0
    for c, out, wall, seconds in outs:
        cpu += seconds
        try:
            t, wave = measure.read_wrdata(out, VECTORS)
            phase_in = input_phase(t, wave, vdd)
            if phase_in > INPUT_PHASE_MAX:
                raise ValueError(f"{c['name']}: line input phase {phase_in * 1e9:.3f} ns")
            found_lows, found = analyse(c, t, wave, vdd)
        except ValueError as exc:
            fail(str(exc))
        merge_lows(lows, found_lows)
        records += found
        print(f"{c['name']}: shortest output phase {min(found_lows.values()) * 1e9:.4f} ns, "
              f"shortest line input phase {phase_in * 1e9:.4f} ns, {len(t)} steps, "
              f"{wall:.0f} s wall, {seconds:.0f} s cpu")

    for r in records:
        shortest = "none" if r["shortest"] is None else f"{r['shortest'] * 1e9:.4f} ns"
        print(f"{r['case']} {r['pin']} at {r['at'] * 1e9:.3f} ns to {r['to']}, line phase "
              f"{r['tenth']}/10, {r['lead'] * 1e12:.0f} ps before a line rise: first pulse at "
              f"{r['arrive'] * 1e9:.3f} ns, {r['fb_edges']} clk_fb falls, {r['line_edges']} "
              f"clk_line rises, {r['old_pulses']} old pulses, longest phase "
              f"{r['gap'] * 1e9:.3f} ns, shortest {shortest}")
    missing = [kind for kind in KINDS if kind not in lows]
    if missing:
        fail("nothing measured for " + ", ".join(missing))
    print(f"runs {len(outs)}, switchovers {len(records)}, "
          f"wall {time.monotonic() - started:.0f} s")
    print(f"cpu_s = {cpu:.0f}")
    try:
        slip_low, slip_lead = slip_sweep(records)
    except ValueError as exc:
        fail(str(exc))
    print(f"slip_min_pulse_ns = {slip_low * 1e9:.4f}")
    print(f"slip_worst_lead_ps = {slip_lead * 1e12:.0f}")
    for kind in KINDS:
        low = lows[kind]
        gaps = [r["gap"] for r in records if r["kind"] == kind]
        print(f"{kind}:")
        print(f"min_pulse_ns = {low * 1e9:.4f}")
        if gaps:
            print(f"max_gap_ns = {max(gaps) * 1e9:.3f}")


if __name__ == "__main__":
    main()
