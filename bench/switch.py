"""switch bench: kaomul_clksw and kaomul_obuf through every switchover."""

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

# Line clock at the combiner's shortest phase
T_LINE = 1.25e-9
HIGH_LINE = 0.60e-9
EDGE_LINE = 60e-12
LINE_T0 = 1e-9
R_LINE = 100

# Fallback clock from the ring
T_FB = 40e-9
EDGE_FB = 100e-12
FB_T0 = 0.5e-9
R_FB = 200

# Logic inputs
EDGE_LOGIC = 100e-12
R_LOGIC = 1000

C_SERIALIZER = 100e-15
C_ON_FB = 5e-15
C_PRESC = 2e-15

STEP_PS = 20
MAX_STEP_PS = 20
WORKERS = 2
LEAST_CELLS = 15
SETTLE = 30e-9

LOGIC_PINS = ("rst_n", "sel_fb", "lost", "slip")
SLIP_LEAD = 0.1e-9

# Request phase across one line period, in tenths
RST_TENTHS = list(range(10))
SEL_TENTHS = (0, 3, 5, 8)

LEVEL_FRACTION = 0.5
LINE_PULSE_MAX = 5e-9
FB_PULSE_MIN = 10e-9
LINE_CHECK_WINDOW = 10e-9
INPUT_PHASE_MAX = 0.62e-9

VECTORS = ["out", "on_fb", "clk_line", "clk_fb"]


def fail(message):
    print(f"switch: {message}", file=sys.stderr)
    sys.exit(1)


def line_rise(j):
    return LINE_T0 + j * T_LINE


def fb_fall(k):
    return FB_T0 + T_FB / 2 + k * T_FB


def line_pwl(segments, stop, vdd):
    """PWL points of the line clock, running on the LINE_T0 grid inside each (start, end)."""
    points = [(0.0, 0.0)]
    for start, end in segments:
        if end <= start:
            raise ValueError(f"empty line segment {start} {end}")
        j = max(0, int(numpy.ceil((start - LINE_T0) / T_LINE - 1e-9)))
        while True:
            t_r = line_rise(j)
            t_f = t_r + HIGH_LINE
            if t_f + EDGE_LINE / 2 > min(end, stop):
                break
            if t_r - EDGE_LINE / 2 <= points[-1][0]:
                raise ValueError("overlapping line segments")
            points += [(t_r - EDGE_LINE / 2, 0.0), (t_r + EDGE_LINE / 2, vdd),
                       (t_f - EDGE_LINE / 2, vdd), (t_f + EDGE_LINE / 2, 0.0)]
            j += 1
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


def pwl_text(points):
    body = " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)
    return f"pwl({body})"


def full_case(tenth):
    """rst_n release, sel_fb both ways, rst_n again, all at one line phase."""
    phi = tenth * T_LINE / 10
    stop = 425e-9
    events = [
        ("rst_n", line_rise(76) + phi, "line"),
        ("sel_fb", line_rise(138) + phi, "fb"),
        ("sel_fb", line_rise(205) + phi, "line"),
        ("rst_n", line_rise(267) + phi, "fb"),
    ]
    return {"name": f"full_p{tenth}", "stop": stop, "line": [(0.0, stop)], "events": events}


def reset_case(tenth):
    """rst_n release and rst_n again while on the line."""
    phi = tenth * T_LINE / 10
    stop = 265e-9
    events = [
        ("rst_n", line_rise(76) + phi, "line"),
        ("rst_n", line_rise(138) + phi, "fb"),
    ]
    return {"name": f"reset_p{tenth}", "stop": stop, "line": [(0.0, stop)], "events": events}


def stopped_case():
    """Line stops, lost, a stopped line selected, line back, line stops, rst_n."""
    stop = 625e-9
    events = [
        ("rst_n", line_rise(76), "line"),
        ("lost", line_rise(138), "fb"),
        ("lost", 297e-9, "fb"),
        ("line", line_rise(276), "line"),
        ("rst_n", line_rise(374), "fb"),
    ]
    line = [(0.0, line_rise(135) + T_LINE / 2), (line_rise(276), line_rise(370) + T_LINE / 2)]
    return {"name": "stopped", "stop": stop, "line": line, "events": events}


def slip_case():
    """slip just before a line rise, then cleared."""
    stop = 340e-9
    events = [
        ("rst_n", line_rise(76), "line"),
        ("slip", line_rise(138) - SLIP_LEAD, "fb"),
        ("slip", line_rise(205), "line"),
    ]
    return {"name": "slip", "stop": stop, "line": [(0.0, stop)], "events": events}


def cases():
    found = [full_case(k) for k in SEL_TENTHS]
    found += [reset_case(k) for k in RST_TENTHS if k not in SEL_TENTHS]
    found += [stopped_case(), slip_case()]
    return found


def deck(case, vdd, header, netlist, out):
    stop = case["stop"]
    steps = {pin: [] for pin in LOGIC_PINS}
    for pin, t, _ in case["events"]:
        if pin in steps:
            steps[pin].append(t)
    logic = "\n".join(
        f"v{pin} {pin}_src 0 {pwl_text(step_pwl(0, steps[pin], vdd))}\n"
        f"r{pin} {pin}_src {pin} {R_LOGIC}"
        for pin in LOGIC_PINS)
    width_fb = T_FB / 2 - EDGE_FB
    return f"""* kaomul switch case {case['name']}
.include {header}
.include {netlist}

xsw clk_line clk_fb sel_fb lost slip rst_n clk_sw on_fb vdd vss kaomul_clksw
xob clk_sw out vdd vss kaomul_obuf

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* line clock through the combiner's output resistance
vline line_src 0 {pwl_text(line_pwl(case['line'], stop, vdd))}
rline line_src clk_line {R_LINE}
* prescaler clock pin on clk_line
cpresc clk_line 0 {C_PRESC}

* fallback clock from the ring
vfb fb_src 0 pulse(0 {vdd} {(FB_T0 - EDGE_FB / 2) * 1e9:.4f}n {EDGE_FB * 1e12:.0f}p {EDGE_FB * 1e12:.0f}p {width_fb * 1e9:.4f}n {T_FB * 1e9:.4f}n)
rfb fb_src clk_fb {R_FB}

* logic inputs
{logic}

* serializer and band latch loads
cser out 0 {C_SERIALIZER}
confb on_fb 0 {C_ON_FB}

.options method=trap
.control
set num_threads=1
set rndseed=1
tran {STEP_PS}p {stop * 1e9:.3f}n 0 {MAX_STEP_PS}p
wrdata {out} v(out) v(on_fb) v(clk_line) v(clk_fb)
quit 0
.endc
.end
"""


def whole_phases(times, rising, t0, t1):
    """(start, width, is_high) of each phase whose both edges lie inside [t0, t1]."""
    keep = (times >= t0) & (times <= t1)
    times, rising = times[keep], rising[keep]
    return [(times[k], times[k + 1] - times[k], bool(rising[k])) for k in range(len(times) - 1)]


def analyse(case, t, wave, vdd):
    """Check each event's outcome and return (min phase, switchover records)."""
    level = LEVEL_FRACTION * vdd
    out_times, out_rising = measure._state_changes(t, wave["out"], level)
    line_rises = measure.crossings(t, wave["clk_line"], level, "rise")
    fb_falls = measure.crossings(t, wave["clk_fb"], level, "fall")
    if len(out_times) < 4:
        raise ValueError(f"{case['name']}: output barely toggles")
    phases = whole_phases(out_times, out_rising, SETTLE, t[-1])
    if not phases:
        raise ValueError(f"{case['name']}: no whole output phase")
    min_phase = min(w for _, w, _ in phases)

    records = []
    events = case["events"]
    state = "fb"
    for n, (pin, at, want) in enumerate(events):
        end = events[n + 1][1] if n + 1 < len(events) else t[-1]
        on_fb = numpy.interp(end - 0.2e-9, t, wave["on_fb"]) > level
        if on_fb != (want == "fb"):
            raise ValueError(f"{case['name']}: on_fb wrong before {end * 1e9:.1f} ns "
                             f"after {pin} at {at * 1e9:.2f} ns")
        if want == "line":
            window = [p for p in phases if p[0] >= end - LINE_CHECK_WINDOW and p[0] + p[1] <= end]
            if len(window) < 4 or any(abs(w - T_LINE / 2) > 0.2 * T_LINE for _, w, _ in window):
                raise ValueError(f"{case['name']}: no line clock before {end * 1e9:.1f} ns")
            first = [p for p in phases if p[0] > at and p[2] and p[1] < LINE_PULSE_MAX]
        else:
            first = [p for p in phases if p[0] > at and p[2] and p[1] > FB_PULSE_MIN]
            if not first or first[0][0] > end + T_FB:
                raise ValueError(f"{case['name']}: no fallback pulse after {pin} at "
                                 f"{at * 1e9:.2f} ns")
        if want != state:
            if not first:
                raise ValueError(f"{case['name']}: {want} never reached after {at * 1e9:.2f} ns")
            arrive = first[0][0]
            gap = max([w for s, w, _ in phases if s < arrive and s + w > at] + [0.0])
            old = [s for s, w, h in phases if s > at and s < arrive and h]
            fb_edges = int(numpy.sum((fb_falls > at) & (fb_falls <= arrive)))
            if want == "fb":
                # line rises from the request to the last line pulse let through
                last = old[-1] if old else at
                line_edges = int(numpy.sum((line_rises > at - EDGE_LINE) & (line_rises <= last)))
            else:
                # line rises from the fallback's last synchroniser edge to the first line pulse
                since = fb_falls[fb_falls <= arrive]
                since = max(since[-1], at) if since.size else at
                line_edges = int(numpy.sum((line_rises > since) & (line_rises <= arrive)))
            records.append({
                "case": case["name"], "pin": pin, "at": at, "to": want, "arrive": arrive,
                "gap": gap, "old_pulses": len(old), "line_edges": line_edges,
                "fb_edges": fb_edges,
            })
        state = want
    return min_phase, records


def input_phase(t, wave, vdd):
    high, low = measure.pulse_widths(t, wave["clk_line"], LEVEL_FRACTION * vdd)
    return min(high.min(), low.min())


def check_netlist(netlist):
    subckts = netlist_count.read_subckts([Path(netlist).read_text()])
    for leaf in ("kaomul_clksw", "kaomul_obuf"):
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
    started = time.monotonic()
    out = work / f"{case['name']}.txt"
    path = work / f"{case['name']}.spice"
    path.write_text(deck(case, vdd, header, netlist, out))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=work,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = work / f"{case['name']}.log"
    log.write_text(run.stdout)
    errors = [line for line in run.stdout.splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or errors or not out.exists():
        raise RuntimeError(f"ngspice failed on {case['name']}, see {log}")
    return out, time.monotonic() - started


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

    todo = cases()
    only = os.environ.get("SWITCH_CASES")
    if only:
        todo = [c for c in todo if c["name"] in only.split(",")]
        if not todo:
            fail(f"no case named in {only}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [(c, pool.submit(run_case, c, vdd, header, netlist, work)) for c in todo]
        outs = []
        for c, job in jobs:
            try:
                outs.append((c, *job.result()))
            except RuntimeError as exc:
                fail(str(exc))

    min_phase, max_gap, records = None, 0.0, []
    for c, out, wall in outs:
        try:
            t, wave = measure.read_wrdata(out, VECTORS)
            phase_in = input_phase(t, wave, vdd)
            if phase_in > INPUT_PHASE_MAX:
                raise ValueError(f"{c['name']}: line input phase {phase_in * 1e9:.3f} ns")
            low, found = analyse(c, t, wave, vdd)
        except ValueError as exc:
            fail(str(exc))
        min_phase = low if min_phase is None else min(min_phase, low)
        records += found
        print(f"{c['name']}: shortest output phase {low * 1e9:.4f} ns, "
              f"shortest line input phase {phase_in * 1e9:.4f} ns, {wall:.0f} s")

    for r in records:
        max_gap = max(max_gap, r["gap"])
        print(f"{r['case']} {r['pin']} at {r['at'] * 1e9:.3f} ns to {r['to']}: first pulse at "
              f"{r['arrive'] * 1e9:.3f} ns, {r['fb_edges']} clk_fb falls, "
              f"{r['line_edges']} clk_line rises, {r['old_pulses']} old pulses, "
              f"longest phase {r['gap'] * 1e9:.3f} ns")
    if min_phase is None or not records:
        fail("no switchover measured")
    print(f"cases run {len(outs)}, switchovers {len(records)}, "
          f"wall {time.monotonic() - started:.0f} s")
    print(f"min_pulse_ns = {min_phase * 1e9:.4f}")
    print(f"max_gap_ns = {max_gap * 1e9:.3f}")


if __name__ == "__main__":
    main()
