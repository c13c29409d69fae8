"""loop cases: the whole deck started in lock on the line clock, through one event a run."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy

import corner as corner_check
import loop
import measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit as model_fit  # noqa: E402
from model.compare import vctl_for_error  # noqa: E402
from model.kaomul_model import Controls, Loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_MHZ = 200
PERIOD_NS = 1e3 / F_MHZ

# bands the search accepts at 200 MHz, as in the loop bench
BANDS = {"tt": 1, "ss": 0, "ff": 2}

# reference sine, 0.8 Vpp at 0.9 V through 50 ohm and the pad, as in the loop bench
REF_MID = loop.REF_MID
REF_AMP = loop.REF_AMP

# schedule, ns. The switch leaves the fallback clock on the ring's second fall after the
# start, which comes at a different time at each corner, so the run pauses once on_fb falls
# and places the event then, on the first reference trough ON_LINE_NS later and no earlier
# than EARLIEST_NS. The first edges after the start are slow at ss, so arming waits for
# them to pass, or the first comparison times out and kicks vctl by about 10 mV.
ARM_NS = 25
CLEAR_NS = 45
EARLIEST_NS = 90
ON_LINE_NS = 10
RESET_NS = 20
RESTART_NS = 10
SETTLE_CYCLES = 4
FAR_NS = 1e4

# The run ends FB_HOLD_NS after the fallback clock's first rise at the output, half a ring
# period after on_fb rises. Its longest run covers two ring periods to the switch's first
# move, and three and a half after the event.
FB_HOLD_NS = 5
RING_PERIODS_MAX = 5.5

TRAN_STEP_PS = loop.TRAN_STEP_PS
# These cases read output phases, whose edges set their own steps, so they take twice the
# loop bench's step limit. That limit is for the pump's charge in the static error.
TRAN_MAX_STEP_PS = 2 * loop.TRAN_MAX_STEP_PS
# Devices whose terminals have not moved skip their evaluation, as in the fit's runs, which
# took 14% off the first 40 ns of a loop run at tt.
OPTIONS = "method=trap klu bypass=1"
WORKERS = 2
LEAST_TRANSISTORS = loop.LEAST_TRANSISTORS
MIN_PHASE_NS = 0.55

VECTORS = ["v(xtop.tap_p0)", "v(xtop.tap_p8)", "v(vctl)", "v(clk_out)", "v(on_fb)",
           "v(slip)"]


@dataclass(frozen=True)
class Case:
    name: str
    gap_periods: int = 0
    event: str = ""


# missing_edge  one reference edge removed, the input held at its trough for one period
# pause         the reference held at its trough for 50 ns
# reset         rst_n low for 20 ns, the logic's outputs at their reset values at once
# band_write    band pins and preset moved while locked, the restart's request 10 ns later
SETS = {
    "edge": (Case("missing_edge", gap_periods=1), Case("pause", gap_periods=10)),
    "reset": (Case("reset", event="reset"), Case("band_write", event="band_write")),
}


def fail(message):
    print(f"loop_cases: {message}", file=sys.stderr)
    sys.exit(1)


def trough_after(t_ns, period_ns=PERIOD_NS):
    """First reference trough at or after t_ns. Rising mid crossings fall on whole periods."""
    return (numpy.ceil(t_ns / period_ns - 0.75) + 0.75) * period_ns


def reference_sources(f_mhz, gap_ns=None):
    """The reference, and two sources in series that hold it at its trough over a gap.

    From the trough at the gap's start the first adds minus the sine and minus the
    amplitude, and from the trough at its end the second adds them back. A sine source's
    phase also applies before its delay, so each is zero until its trough. Without a gap
    both start far past the run.
    """
    start, end = (FAR_NS, FAR_NS) if gap_ns is None else gap_ns
    return (f"vref ref_a 0 sin({REF_MID} {REF_AMP} {f_mhz}meg 0 0 0)\n"
            f"vgap ref_b ref_a sin({-REF_AMP} {-REF_AMP} {f_mhz}meg {start:.4f}n 0 270)\n"
            f"vback ref_src ref_b sin({REF_AMP} {REF_AMP} {f_mhz}meg {end:.4f}n 0 270)")


def event_steps(case, band):
    """Logic outputs that move at the event: {source: (level before, [offsets in ns])}.

    A reset drives every logic output to its reset value at once. A band write moves the
    band pins and preset first, the worst order, and the restart's request follows.
    """
    steps = {}
    if case.event == "reset":
        for k in range(3):
            if (band >> k) & 1:
                steps[f"band{k}"] = (1, [0.0])
        steps["rst"] = (1, [0.0, RESET_NS])
        steps["arm"] = (1, [0.0])
        steps["sel"] = (0, [0.0])
    elif case.event == "band_write":
        target = 7 if band != 7 else 0
        for k in range(3):
            if ((band ^ target) >> k) & 1:
                steps[f"band{k}"] = ((band >> k) & 1, [0.0])
        steps["preset"] = (0, [0.0])
        steps["arm"] = (1, [RESTART_NS])
        steps["sel"] = (0, [RESTART_NS])
    elif case.event:
        raise ValueError(f"unknown event {case.event}")
    return steps


NODES = {"band0": "band0", "band1": "band1", "band2": "band2", "lost": "lost", "rst": "rst_n",
         "preset": "preset", "arm": "arm", "sclr": "slip_clr", "fclr": "false_clr",
         "sel": "sel_fb"}


def controls(case, band, vdd):
    """The logic's outputs before the event: armed after three cycles, flags cleared while
    vctl settles, the line clock requested. Those that move at the event are PWL sources
    flat to far past the run, so the event can rewrite them."""
    fixed = {"band0": (band & 1, ()), "band1": ((band >> 1) & 1, ()),
             "band2": ((band >> 2) & 1, ()), "lost": (0, ()), "rst": (1, ()),
             "preset": (0, ()), "arm": (0, (ARM_NS,)), "sclr": (1, (CLEAR_NS,)),
             "fclr": (1, (CLEAR_NS,)), "sel": (0, ())}
    moving = event_steps(case, band)
    lines = []
    for name, node in NODES.items():
        high, toggles = fixed[name]
        if name in moving and not toggles:
            level = vdd if high else 0.0
            lines.append(f"v{name} {name}_src 0 pwl(0 {level:g} {FAR_NS:g}n {level:g})\n"
                         f"r{name} {name}_src {node} {loop.R_LOGIC}")
        else:
            lines.append(loop.logic_level(name, node, vdd, high, toggles))
    return "\n".join(lines)


def event_commands(case, band, vdd):
    """ngspice control lines that place the event at the time in vector ev (seconds)."""
    lines = []
    if case.gap_periods:
        lines += [f"let gap_end = ev + {case.gap_periods * PERIOD_NS:g}n",
                  f"alter @vgap[sin] = [ {-REF_AMP} {-REF_AMP} {F_MHZ}meg $&ev 0 270 ]",
                  f"alter @vback[sin] = [ {REF_AMP} {REF_AMP} {F_MHZ}meg $&gap_end 0 270 ]"]
    fixed_toggles = {"arm": (ARM_NS,)}
    for name, (high, offsets) in event_steps(case, band).items():
        before = fixed_toggles.get(name, ())
        level = vdd if bool(high) != bool(len(before) % 2) else 0.0
        points = [f"0 {level:g}"]
        for t in before:
            points.append(f"{t - loop.LOGIC_EDGE_NS / 2:g}n {level:g}")
            level = vdd - level
            points.append(f"{t + loop.LOGIC_EDGE_NS / 2:g}n {level:g}")
        for k, offset in enumerate(offsets):
            for side, sign in (("a", -1), ("b", 1)):
                shift = offset + sign * loop.LOGIC_EDGE_NS / 2
                lines.append(f"let {name}_{k}{side} = ev {'-' if shift < 0 else '+'} "
                             f"{abs(shift):g}n")
            points.append(f"$&{name}_{k}a {level:g}")
            level = vdd - level
            points.append(f"$&{name}_{k}b {level:g}")
        lines.append(f"alter @v{name}[pwl] = [ {' '.join(points)} ]")
    return lines


def longest_ns(f_ring_mhz):
    """The run's end if the switch never moves: far past every expected event."""
    if not f_ring_mhz > 0:
        raise ValueError("ring frequency must be positive")
    return float(numpy.ceil(EARLIEST_NS + ON_LINE_NS + 2 * PERIOD_NS
                            + RING_PERIODS_MAX * 1e3 / f_ring_mhz))


def deck(case, corner, vdd, band, vctl0, f_ring_mhz, header, netlist, out):
    """The top as the loop bench instantiates it, with its loads, and no monitor.

    on_fb is held high for the operating point alone, so the band latches start transparent
    and hold the band whatever state the switch's flops take at the start. The run pauses
    once on_fb has fallen, places the event, pauses again once on_fb rises, and ends
    FB_HOLD_NS after the fallback clock's first rise.
    """
    half = vdd / 2
    stop = longest_ns(f_ring_mhz)
    after = 500 / f_ring_mhz + FB_HOLD_NS
    event = "\n".join(event_commands(case, band, vdd))
    return f"""* kaomul loop case {case.name}, {F_MHZ} MHz at {corner}
{loop.circuit(header, netlist, vdd, reference_sources(F_MHZ), controls(case, band, vdd))}
.ic v(vctl)={vctl0:.4f} v(on_fb)={vdd}
.options {OPTIONS}
.control
set num_threads=1
set norefvalue
save {" ".join(VECTORS)}
stop when time > {CLEAR_NS}n
tran {TRAN_STEP_PS}p {stop:.1f}n 0 {TRAN_MAX_STEP_PS}p
delete all
stop when v(on_fb) < {half:g}
resume
let ev = (ceil((time[length(time) - 1] + {ON_LINE_NS}n) / {PERIOD_NS:g}n - 0.75) + 0.75) * {PERIOD_NS:g}n
if ev < {trough_after(EARLIEST_NS):g}n
  let ev = {trough_after(EARLIEST_NS):g}n
end
echo "event_ns = $&ev"
{event}
delete all
stop when v(on_fb) > {half:g}
resume
let tend = time[length(time) - 1] + {after:.3f}n
delete all
if tend < {stop:.1f}n
  stop when time > $&tend
  resume
end
set wr_singlescale
set wr_vecnames
wrdata {out} {" ".join(VECTORS)}
quit 0
.endc
.end
"""


def event_from_log(text):
    """The event time in s that the run printed."""
    found = re.findall(r"^event_ns = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} event times in the log")
    value = float(found[0])
    if not 0 < value < 1e-5:
        raise ValueError(f"event time {found[0]} out of range")
    return value


# measurements

def vctl_step(t, vctl, tap0_rises, start, end, period):
    """vctl half a period after the last line edge before start, and after the first at
    or after end, and their difference, in V."""
    tap0 = numpy.asarray(tap0_rises, dtype=float)
    before, after = tap0[tap0 < start], tap0[tap0 >= end]
    if before.size == 0 or after.size == 0:
        raise ValueError("no line edge on one side of the event")
    at = (before[-1] + period / 2, after[0] + period / 2)
    if at[1] > t[-1]:
        raise ValueError("the run ends before the first cycle after the event")
    v0, v1 = (float(numpy.interp(x, t, vctl)) for x in at)
    return v0, v1, v1 - v0


def event_phases(t, out, on_fb, level, event, fb_hold):
    """Output phases from the event to the fallback clock's first rise.

    The fallback clock arrives at the first output rise after on_fb rises whose high phase
    lasts fb_hold or runs to the end of the run at least that long. Returns (shortest
    high, shortest low, arrival) in s, where a kind with no whole phase in the window is
    None, and arrival is None if the fallback never came, when every phase to the run's end
    counts. The phase running at the event counts.
    """
    times, rising = measure._state_changes(t, out, level)
    fb_times, fb_rising = measure._state_changes(t, on_fb, level)
    fb_up = fb_times[fb_rising & (fb_times > event)]
    arrival = None
    if fb_up.size:
        for k in numpy.flatnonzero(rising & (times > fb_up[0])):
            until = times[k + 1] if k + 1 < times.size else t[-1]
            if until - times[k] >= fb_hold:
                arrival = float(times[k])
                break
    starts, widths, high = times[:-1], numpy.diff(times), rising[:-1]
    inside = (starts + widths > event) & (starts < (t[-1] if arrival is None else arrival))
    highs, lows = widths[inside & high], widths[inside & ~high]
    if highs.size == 0 and lows.size == 0:
        raise ValueError("no whole output phase after the event")
    return (float(highs.min()) if highs.size else None,
            float(lows.min()) if lows.size else None, arrival)


def on_line_at(t, on_fb, out, level, at, period):
    """True when on_fb is low at `at` and the output made four rises in the cycle before."""
    if float(numpy.interp(at, t, on_fb)) >= level:
        return False
    rises = measure.crossings(t, out, level, "rise")
    return int(numpy.count_nonzero((rises > at - period) & (rises <= at))) >= 4


def errors_before(tap0, tap8, at, period):
    """Mean phase error of the last SETTLE_CYCLES comparisons closed before `at`, in s."""
    errors, compared = loop.loop_errors(tap0, tap8, period)
    inside = errors[compared < at]
    if inside.size < SETTLE_CYCLES:
        raise ValueError(f"only {inside.size} comparisons before the event")
    return float(numpy.mean(inside[-SETTLE_CYCLES:]))


def model_vctl_step(params, band, vctl0, gap_periods):
    """The fitted model's vctl step, settled at vctl0, over the same gap, in V."""
    loop_model = Loop(params, F_MHZ, vctl=vctl0, band=band)
    loop_model.settle(vctl0, band)
    locked = Controls(band=band, preset=0, arm=1, slip_clr=0, false_clr=0, sel_fb=0,
                      ref_lost=0, rst_n=1)
    for _ in range(SETTLE_CYCLES):
        loop_model.step(PERIOD_NS, locked)
    before = loop_model.vctl
    after = loop_model.step((gap_periods + 1) * PERIOD_NS, locked).vctl
    return after - before


def analyse(case, t, wave, vdd, at):
    """Figures of one case with its event at `at` seconds. Raises ValueError where the run
    cannot be measured or the output was not on the line clock at the event."""
    for name in VECTORS:
        if name not in wave:
            raise ValueError(f"missing vector {name}")
        measure._waveform(t, wave[name])
    half = vdd / 2
    period = PERIOD_NS * 1e-9
    tap0 = measure.crossings(t, wave["v(xtop.tap_p0)"], half, "rise")
    tap8 = measure.crossings(t, wave["v(xtop.tap_p8)"], half, "rise")
    if not on_line_at(t, wave["v(on_fb)"], wave["v(clk_out)"], half, at, period):
        raise ValueError(f"{case.name}: the output is not on the line clock at the event")
    figures = {"event_ns": at * 1e9,
               "error_before_ps": errors_before(tap0, tap8, at, period) * 1e12}
    high, low, arrival = event_phases(t, wave["v(clk_out)"], wave["v(on_fb)"], half, at,
                                      FB_HOLD_NS * 1e-9)
    if high is not None:
        figures["min_high_ns"] = high * 1e9
    if low is not None:
        figures["min_low_ns"] = low * 1e9
    figures["min_phase_ns"] = min(x for x in (high, low) if x is not None) * 1e9
    figures["fallback"] = int(arrival is not None)
    figures["slip"] = int(measure.high_in(t, wave["v(slip)"], half, at, t[-1]))
    if arrival is not None:
        figures["fallback_after_ns"] = (arrival - at) * 1e9
    if case.gap_periods:
        end = at + case.gap_periods * period
        _, _, step = vctl_step(t, wave["v(vctl)"], tap0, at, end, period)
        figures["vctl_step_mv"] = step * 1e3
    return figures


FORMATS = {"event_ns": ".2f", "error_before_ps": ".1f", "min_high_ns": ".4f", "min_low_ns": ".4f",
           "min_phase_ns": ".4f", "fallback": "d", "slip": "d", "fallback_after_ns": ".1f",
           "vctl_step_mv": ".2f", "model_vctl_step_mv": ".2f", "cpu_s": ".0f"}


def run_case(case, text, work):
    """Run one deck: (wrdata path, event time in s, CPU seconds of its ngspice)."""
    work = Path(work).resolve()
    path = work / f"{case.name}.spice"
    out = work / f"{case.name}.txt"
    log = work / f"{case.name}.log"
    path.write_text(text)
    code, cpu = loop.run_ngspice(path, work, log)
    # An aborted transient still writes what it reached and quits with 0.
    errors = [line for line in log.read_text().splitlines() if line.lower().startswith("error")
              or "aborted" in line or "Timestep too small" in line]
    if code != 0 or errors or not out.exists():
        raise RuntimeError(f"ngspice failed on {case.name}, see {log}")
    return out, event_from_log(log.read_text()), cpu


def main():
    started = time.monotonic()
    if len(sys.argv) != 2 or sys.argv[1] not in SETS:
        fail(f"one argument, one of {' '.join(SETS)}")
    cases = SETS[sys.argv[1]]
    try:
        corner, vdd = corner_check.corner_from_env()
    except ValueError as error:
        fail(str(error))
    if corner not in BANDS:
        fail(f"no band for corner {corner}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        transistors = loop.transistor_count(netlist)
    except ValueError as error:
        fail(str(error))
    if transistors < LEAST_TRANSISTORS:
        fail(f"only {transistors} transistors in the deck")

    band = BANDS[corner]
    (work / "fit").mkdir(exist_ok=True)
    try:
        params = model_fit.fit_band(header, netlist, work / "fit", corner, vdd, band)
        fit_cpu = model_fit.read_cpu(work / "fit")
        vctl0 = vctl_for_error(params, band, PERIOD_NS, 0.0)
    except (model_fit.FitError, ValueError, KeyError) as error:
        fail(f"fit: {error}")
    print(f"band = {band}")
    print(f"vctl_start_v = {vctl0:.4f}")

    texts = {case.name: deck(case, corner, vdd, band, vctl0, params.f_ring_mhz, header,
                             netlist, work / f"{case.name}.txt") for case in cases}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [(case, pool.submit(run_case, case, texts[case.name], work)) for case in cases]
        results = []
        for case, job in jobs:
            try:
                results.append((case, *job.result()))
            except (RuntimeError, ValueError) as error:
                fail(f"{case.name}: {error}")

    cpu_total = fit_cpu
    misses = []
    for case, out, at, cpu in results:
        try:
            t, wave = measure.read_wrdata(out, VECTORS)
            figures = analyse(case, t, wave, vdd, at)
            if case.gap_periods:
                figures["model_vctl_step_mv"] = model_vctl_step(params, band, vctl0,
                                                                case.gap_periods) * 1e3
        except ValueError as error:
            fail(str(error))
        figures["cpu_s"] = cpu
        cpu_total += cpu
        print(f"{case.name}:")
        for key, value in figures.items():
            print(f"{key} = {value:{FORMATS[key]}}")
        if figures["min_phase_ns"] < MIN_PHASE_NS or not figures["fallback"]:
            misses.append(case.name)
    for name in misses:
        print(f"listed miss: {name}")
    print(f"fit_cpu_s = {fit_cpu:.0f}")
    print(f"transistors = {transistors}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"cpu_total_s = {cpu_total:.0f}")


if __name__ == "__main__":
    main()
