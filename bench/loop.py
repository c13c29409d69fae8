"""loop bench: the whole transistor deck closed, from preset through a reference phase step.

At 200 MHz the run starts as the sequencer leaves the line: the band that the logic accepts in
a cold start of the model fitted at this corner, preset held, then the detector armed. Once
the loop has settled the logic clears slip and false_2t and drops sel_fb, so the output moves
to the line clock. The reference then steps in phase, and lock is judged on the last 16
reference cycles and at the output. The monitor's RTL is replayed in Icarus on the run's
recorded clocks. With the argument 100 the bench runs 100 MHz from near lock instead (the
loop100 bench), where the loop gain is highest, in the band of the model's cold start there.
"""

import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy

import corner as corner_check
import measure
import monitor_replay
import netlist_count
import spiceinit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit as model_fit  # noqa: E402
from model.compare import step_error_pct, step_response, vctl_for_error  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["kaomul_rx", "kaomul_vcdl", "kaomul_pdcp", "kaomul_bias", "kaomul_comb",
          "kaomul_presc", "kaomul_clksw", "kaomul_obuf", "kaomul_ring", "kaomul_duty"]

PRESET = "preset"


@dataclass(frozen=True)
class Start:
    band: int
    vctl: object
    arm_ns: float
    clear_ns: float
    sel_ns: float
    step_ns: float


# 200 MHz from preset, in the band the logic accepts at this corner. Preset is held and vctl
# sits at vdd until arming. The line comes within 50 ps 24 cycles after arming at tt and ff,
# so the logic's clear comes 47 cycles after it, still before the logic's own 16 ring cycles
# inside the acceptance window would. Times in ns.
#   arm    detector armed, after three clean reference cycles
#   clear  slip_clr and false_clr pulsed, once the loop has settled
#   sel    sel_fb falls and the output moves to the line clock
#   step   reference phase step
PRESET_ARM_NS = 15
PRESET_CLEAR_NS = 250
PRESET_SEL_NS = 270
PRESET_STEP_NS = 330

# 100 MHz near lock (loop100 bench), in the band the model's cold start accepts, with vctl
# where the fitted line is NEAR_ERROR_PS longer than the period. Arm, clear, sel and step in ns.
NEAR_ERROR_PS = 200
NEAR_TIMES_NS = (30, 80, 100, 180)

# At 100 MHz the step comes at cycle 18, so a 490 ns run's last 32 cycles held its response.
# 640 ns leaves 32 cycles that start 14 after the step.
STOP_NS = {200: 560, 100: 640}
# At ss the 200 MHz run comes within 50 ps only 50 cycles after arming, and its error's tail
# after the step falls about 5% a cycle, so its slope is well under 0.1 ps a cycle only by
# 760 ns (0.100 at 660 ns with the lvt receiver).
STOP_NS_AT = {("ss", 200): 760}
STEP_PS = 120
CLEAR_PULSE_NS = 20
POWER_WINDOW_NS = 60

# sel_fb to the line clock at the output: two falling edges of the fallback clock and the
# line's own synchroniser, 48 to 89 ns. Three periods of the slowest ring at 22.6 MHz.
SWITCH_NS = 135

# The monitor's reset is released 50 reference cycles before the end, so that its first whole
# window opens after the settling and publishes its count before the run ends.
MONITOR_RELEASE_CYCLES = 50

# reference sine, 0.8 Vpp at 0.9 V through 50 ohm and the pad
REF_MID = 0.9
REF_AMP = 0.4

# logic outputs through 1 kohm with 100 ps edges
R_LOGIC = 1000
LOGIC_EDGE_NS = 0.1

TRAN_STEP_PS = 5
TRAN_MAX_STEP_PS = 25
# No device bypass here, which moved the static error by 3 to 6 ps.
OPTIONS = "method=trap klu"
TOLERANCE_PS = 50.0
# The static error is quoted only where the error drifts less than this, so a figure is never
# read on the tail of the step.
DRIFT_PS_PER_CYCLE = 0.1
# At ff the settled error carries a limit cycle of about 3 ps over some 14 cycles, which the
# last 16 cycles can read as 0.16 ps a cycle. The drift is the smaller of the slopes over the
# last 16 and the last 32 cycles. On a tail that still settles the 16-cycle slope is the
# smaller, so the tail is judged as before.
DRIFT_WINDOWS = (16, 32)
LEAST_TRANSISTORS = 400

VECTORS = ["v(xtop.tap_p0)", "v(xtop.tap_p8)", "v(vctl)", "v(clk_out)", "v(on_fb)",
           "v(slip)", "v(false_2t)", "i(vdd)", "v(clk_ring)", "v(ref_clk)", "v(clk_div8)",
           "v(duty_lo)", "v(duty_hi)"]
# the monitor's clocks among them
MONITOR_CLOCKS = {"clk_ring": "v(clk_ring)", "ref_clk": "v(ref_clk)", "presc_clk": "v(clk_div8)"}


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def transistor_count(netlist):
    texts = [Path(netlist).read_text(), (ROOT / "spice/kaomul_top.spice").read_text()]
    subckts = netlist_count.read_subckts(texts)
    netlist_count.check_ip(subckts, LEAVES)
    return netlist_count.count_transistors(subckts, "kaomul_top")


def preset_start(band):
    """The 200 MHz start from preset in a band."""
    return Start(band, PRESET, PRESET_ARM_NS, PRESET_CLEAR_NS, PRESET_SEL_NS, PRESET_STEP_NS)


def near_start(params, band, f_mhz):
    """The start near lock in a band, vctl from the fitted line's delay."""
    vctl = vctl_for_error(params, band, 1e3 / f_mhz, NEAR_ERROR_PS / 1000.0)
    return Start(band, round(vctl, 4), *NEAR_TIMES_NS)


def stop_at(f_mhz, corner):
    """End of the run at a reference and corner, ns."""
    return STOP_NS_AT.get((corner, f_mhz), STOP_NS[f_mhz])


def check_start(start, f_mhz, stop_ns=None):
    """The sequence fits the run: lock window and power window after the switch to the line."""
    period_ns = 1e3 / f_mhz
    stop_ns = STOP_NS[f_mhz] if stop_ns is None else stop_ns
    if not 0 <= start.band <= 7:
        raise ValueError(f"band {start.band} is not 0 to 7")
    if start.vctl != PRESET and not 0 < float(start.vctl) < 2.0:
        raise ValueError(f"start vctl {start.vctl} is not a voltage")
    if not 0 < start.arm_ns < start.clear_ns:
        raise ValueError("arming must come before the clear")
    if not start.clear_ns + CLEAR_PULSE_NS <= start.sel_ns:
        raise ValueError("sel_fb must fall after the clear pulse")
    if not start.sel_ns <= start.step_ns:
        raise ValueError("the step must follow sel_fb")
    if not start.sel_ns + SWITCH_NS <= stop_ns - POWER_WINDOW_NS:
        raise ValueError("the output may still be on the fallback clock in the power window")
    if not start.sel_ns + SWITCH_NS <= stop_ns - (measure.LOCK_CYCLES + 1) * period_ns:
        raise ValueError("the output may still be on the fallback clock in the lock window")
    if not start.step_ns + 4 * period_ns <= stop_ns - (measure.LOCK_CYCLES + 1) * period_ns:
        raise ValueError("fewer than 4 cycles between the step and the lock window")


def logic_level(name, node, vdd, high, toggles_ns=()):
    """A logic output through 1 kohm, starting high or low and toggling at each time."""
    level = vdd if high else 0.0
    if not toggles_ns:
        return f"v{name} {name}_src 0 {level:g}\nr{name} {name}_src {node} {R_LOGIC}"
    points = [(0.0, level)]
    for t in toggles_ns:
        if t - LOGIC_EDGE_NS / 2 <= points[-1][0]:
            raise ValueError(f"{name} toggles out of order")
        points += [(t - LOGIC_EDGE_NS / 2, level), (t + LOGIC_EDGE_NS / 2, vdd - level)]
        level = vdd - level
    body = " ".join(f"{t:.4f}n {v:g}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({body})\nr{name} {name}_src {node} {R_LOGIC}"


def controls(start, vdd):
    """The logic's outputs through the run.

    Preset, slip_clr and false_clr are held until arming, as the sequencer holds them. The
    first pump pulse after arming times out and sets slip, so the logic clears slip and
    false_2t again once vctl has settled, then requests the line clock.
    """
    preset = start.vctl == PRESET
    clear_pulse = (start.clear_ns, start.clear_ns + CLEAR_PULSE_NS)
    lines = [logic_level(f"band{k}", f"band{k}", vdd, (start.band >> k) & 1) for k in range(3)]
    lines += [
        logic_level("lost", "lost", vdd, False),
        logic_level("rst", "rst_n", vdd, True),
        logic_level("preset", "preset", vdd, preset, (start.arm_ns,) if preset else ()),
        logic_level("arm", "arm", vdd, False, (start.arm_ns,)),
        logic_level("sclr", "slip_clr", vdd, True, (start.arm_ns, *clear_pulse)),
        logic_level("fclr", "false_clr", vdd, True, (start.arm_ns, *clear_pulse)),
        logic_level("sel", "sel_fb", vdd, True, (start.sel_ns,)),
    ]
    return "\n".join(lines)


def step_peak(f_mhz, step_ns):
    """Time of the first positive reference peak at or after step_ns, where the step starts."""
    period_ns = 1e3 / f_mhz
    return (numpy.ceil(step_ns / period_ns - 0.25) + 0.25) * period_ns * 1e-9


def reference_sources(f_mhz, step_ns, step_ps):
    """Two sine sources in series: the reference, and from the first peak at or after step_ns
    the difference that makes their sum the same sine step_ps later.

    The difference is 2A sin(pi f step) sin(2 pi f (t - td)), zero at td, half the step after
    the peak. It adds no breakpoints, so the run keeps its step length.
    """
    f = f_mhz * 1e6
    td = step_peak(f_mhz, step_ns) + step_ps * 1e-12 / 2
    amp = 2 * REF_AMP * numpy.sin(numpy.pi * f * step_ps * 1e-12)
    return (f"vref ref_a 0 sin({REF_MID} {REF_AMP} {f_mhz}meg 0 0 0)\n"
            f"vstep ref_src ref_a sin(0 {amp:.9g} {f_mhz}meg {td * 1e9:.6f}n 0 0)")


def monitor_release_ns(f_mhz, stop_ns):
    """When the replayed monitor leaves reset."""
    return stop_ns - MONITOR_RELEASE_CYCLES * 1e3 / f_mhz


def monitor_figures(t, wave, vdd, f_mhz, stop_ns, work):
    """The first count the monitor publishes after its reset, and the ring domain's copy if
    it arrived before the end."""
    clocks = {name: wave[vector] for name, vector in MONITOR_CLOCKS.items()}
    release = monitor_release_ns(f_mhz, stop_ns) * 1e-9
    counts = monitor_replay.replay(t, clocks, vdd, release, work / "monitor")
    figures = {}
    if counts["held"]:
        figures["monitor_count"] = counts["held"][0]
    if counts["ring"]:
        figures["monitor_count_ring"] = counts["ring"][0]
    return figures


def circuit(header, netlist, vdd, reference, logic):
    """The top with its supply, the reference's sources into 50 ohm and the pad, the logic's
    outputs and the next stages' loads."""
    return f""".include {header}
.include {netlist}
.include {ROOT}/spice/kaomul_top.spice

xtop ref_in clk_out clk_ring clk_div8 ref_clk band0 band1 band2 arm preset slip_clr false_clr
+ sel_fb lost rst_n win_hi win_lo acc_hi acc_lo false_2t slip on_fb duty_lo duty_hi vctl vdd vss
+ kaomul_top

* The poly resistors' voltage coefficients overflow the model in the operating point's first
* iterations unless the duty monitor's filter starts inside the supply.
.nodeset v(xtop.xduty.f1)={vdd / 2:.4f} v(xtop.xduty.filt)={vdd / 2:.4f}

* supply and ground
vdd vdd 0 {vdd}
vss vss 0 0

* crystal reference, 0.8 Vpp through 50 ohm and the pad
{reference}
rref ref_src ref_in 50
cpad ref_in 0 1p

* logic outputs
{logic}

* loads: serializer, watchdog, logic clock and monitor flops
cload clk_out 0 100f
xwd ref_clk vdd vdd 0 0 vdd vdd wd_q sky130_fd_sc_hd__dfrtp_1
xlc clk_ring vdd vdd 0 0 vdd vdd lc_q sky130_fd_sc_hd__dfrtp_1
xmon clk_div8 vdd vdd 0 0 vdd vdd mon_q sky130_fd_sc_hd__dfrtp_1
"""


def deck(name, f_mhz, start, corner, vdd, header, netlist, out, stop_ns=None):
    """The whole deck."""
    stop_ns = STOP_NS[f_mhz] if stop_ns is None else stop_ns
    vctl0 = vdd if start.vctl == PRESET else float(start.vctl)
    reference = (f"* {STEP_PS} ps later from the peak at "
                 f"{step_peak(f_mhz, start.step_ns) * 1e9:.2f} ns\n"
                 + reference_sources(f_mhz, start.step_ns, STEP_PS))
    return f"""* kaomul closed loop {name}, {f_mhz} MHz at {corner}
{circuit(header, netlist, vdd, reference, controls(start, vdd))}
.ic v(vctl)={vctl0:.4f}
.options {OPTIONS}
.control
set num_threads=1
set norefvalue
save {" ".join(VECTORS)}
tran {TRAN_STEP_PS}p {stop_ns}n 0 {TRAN_MAX_STEP_PS}p
set wr_singlescale
set wr_vecnames
wrdata {out} {" ".join(VECTORS)}
quit 0
.endc
.end
"""


# a loop locked a period off by a lost edge
PERIOD_OFF_CYCLES = 8
PERIOD_OFF_SHARE = 0.1


def loop_errors(tap0, tap8, period):
    """Phase error per cycle and the reference edge each was compared with.

    Each tap8 edge is paired with the reference edge nearest the first one, which holds while
    the error is under half a period. tap8 edges from the power-up state, before any
    reference edge could have reached the end of the line, are dropped. If the line lost an
    edge while it settled from its start, the pairs after it come out a period off, and a
    loop that then locked ends with PERIOD_OFF_CYCLES errors within PERIOD_OFF_SHARE of a
    period of one period. The pairing is then taken from the last tap8 edge instead and runs
    back as long as each error stays under half a period, so the record starts after the lost
    edge. A large error that still moves, as after a band write, keeps the first pairing.
    """
    tap8 = tap8[tap8 > tap0[0] + 0.5 * period] if tap0.size else tap8
    if tap0.size < 2 or tap8.size < 1:
        raise ValueError("the line did not run")
    nearest = int(numpy.argmin(numpy.abs(tap0 - tap8[0])))
    if nearest < 1:
        raise ValueError("first tap8 edge has no launching reference edge")
    errors = measure.phase_errors(tap8, tap0, nearest - 1)
    tail = errors[-PERIOD_OFF_CYCLES:]
    if errors.size < PERIOD_OFF_CYCLES or \
            numpy.any(numpy.abs(numpy.abs(tail) - period) >= PERIOD_OFF_SHARE * period):
        return errors, tap0[nearest:nearest + len(errors)]

    last = int(numpy.argmin(numpy.abs(tap0 - tap8[-1])))
    first = len(tap8) - 1
    while first > 0 and last - (len(tap8) - first) >= 1:
        if abs(tap8[first - 1] - tap0[last - (len(tap8) - first)]) >= 0.5 * period:
            break
        first -= 1
    nearest = last - (len(tap8) - 1 - first)
    if nearest < 1:
        raise ValueError("first tap8 edge has no launching reference edge")
    errors = measure.phase_errors(tap8[first:], tap0, nearest - 1)
    return errors, tap0[nearest:nearest + len(errors)]


def drift_over(errors, cycles):
    """Least-squares slope of the last cycles errors, in their unit a cycle."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles:
        raise ValueError(f"{errors.size} errors, a drift over {cycles} cycles needs {cycles}")
    if not numpy.all(numpy.isfinite(errors[-cycles:])):
        raise ValueError("non-finite error")
    return float(numpy.polyfit(numpy.arange(cycles), errors[-cycles:], 1)[0])


def settled_drift(errors):
    """{window: slope} over each of DRIFT_WINDOWS the record holds, and the drift judged, the
    slope of least size. The first window must be held."""
    slopes = {n: drift_over(errors, n) for n in DRIFT_WINDOWS
              if n == DRIFT_WINDOWS[0] or numpy.size(errors) >= n}
    return slopes, min(slopes.values(), key=abs)


def settled_from(errors, tolerance):
    """Index of the first cycle from which every later error stays within the tolerance."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.size == 0 or not numpy.all(numpy.isfinite(errors)):
        raise ValueError("no usable phase errors")
    outside = numpy.flatnonzero(numpy.abs(errors) > tolerance)
    if outside.size and outside[-1] == errors.size - 1:
        raise ValueError("the last error is outside the tolerance")
    return int(outside[-1] + 1) if outside.size else 0


def analyse(t, wave, vdd, f_mhz, start):
    """Figures of one run, and the per-cycle record for the model comparison.

    Raises ValueError when the run cannot be measured. A loop that misses lock gives locked 0.
    """
    analysed = [name for name in VECTORS if name not in MONITOR_CLOCKS.values()]
    missing = [name for name in analysed if name not in wave]
    if missing:
        raise ValueError("missing vectors " + " ".join(missing))
    for name in analysed:
        measure._waveform(t, wave[name])
    period = 1e-6 / f_mhz
    half = vdd / 2
    t_end = t[-1]
    tap0 = measure.crossings(t, wave["v(xtop.tap_p0)"], half, "rise")
    tap8 = measure.crossings(t, wave["v(xtop.tap_p8)"], half, "rise")
    errors, compared_at = loop_errors(tap0, tap8, period)
    vctl_at = numpy.interp(compared_at, t, wave["v(vctl)"])
    taps_locked, error_abs = measure.locked_check(errors, vctl_at, tol_ps=TOLERANCE_PS)
    error_signed = measure.signed_mean(errors)
    slopes, drift = settled_drift(errors)

    # last 16 cycles, from the launching reference edge to the end of the run
    window = (compared_at[-measure.LOCK_CYCLES] - period, t_end)
    line_to_end = compared_at[-1] >= t_end - 2 * period
    clear_end = (start.clear_ns + CLEAR_PULSE_NS) * 1e-9
    slip_after_clear = measure.high_in(t, wave["v(slip)"], half, clear_end, t_end)
    fallback_in_window = measure.high_in(t, wave["v(on_fb)"], half, *window)
    # four output cycles in each of the 16 reference cycles
    rises = measure.crossings(t, wave["v(clk_out)"], half, "rise")
    out_rises = int(numpy.count_nonzero((rises >= window[0]) & (rises < compared_at[-1])))
    output_ok = abs(out_rises - 4 * measure.LOCK_CYCLES) <= 1
    try:
        min_high, min_low = measure.min_phases(t, wave["v(clk_out)"], half, *window)
    except ValueError:
        min_high = min_low = None
        output_ok = False

    figures = {
        "locked": int(taps_locked and line_to_end and output_ok
                      and not slip_after_clear and not fallback_in_window),
        "phase_error_drift_ps_per_cycle": drift * 1e12,
        **{f"drift_{n}_ps_per_cycle": slope * 1e12 for n, slope in slopes.items()},
        "taps_locked": int(taps_locked),
        "slip_after_clear": int(slip_after_clear),
        "fallback_in_window": int(fallback_in_window),
        "clk_out_rises": out_rises,
        "vctl_span_mv": float(numpy.ptp(vctl_at[-measure.LOCK_CYCLES:])) * 1e3,
    }
    if abs(drift) * 1e12 < DRIFT_PS_PER_CYCLE:
        figures["phase_error_ps"] = error_abs * 1e12
        figures["phase_error_signed_ps"] = error_signed * 1e12
    if min_high is not None:
        figures["clk_out_min_high_ns"] = min_high * 1e9
        figures["clk_out_min_low_ns"] = min_low * 1e9

    power_from = t_end - POWER_WINDOW_NS * 1e-9
    if not measure.high_in(t, wave["v(on_fb)"], half, power_from, t_end):
        figures["power_mw"] = measure.average_power(t, wave["i(vdd)"], vdd,
                                                    power_from, t_end) * 1e3
        # duty monitor at lock on the line clock, for the datasheet, no row
        figures["duty_flags_end"] = int(any(
            measure.high_in(t, wave[name], half, power_from, t_end)
            for name in ("v(duty_lo)", "v(duty_hi)")))

    # acquisition, from arming to the step. Half a period after the peak where the step
    # starts lies between the last reference edge before the step and the first after it.
    arm = start.arm_ns * 1e-9
    step = step_peak(f_mhz, start.step_ns) + period / 2
    span = (compared_at > arm + period) & (compared_at < step)
    settled_at = None
    if numpy.count_nonzero(span) >= 2:
        try:
            first = settled_from(errors[span], TOLERANCE_PS * 1e-12)
            figures["acquire_cycles"] = first
            settled_at = compared_at[span][first]
        except ValueError:
            pass
    if start.vctl == PRESET:
        settled_in_time = settled_at is not None and settled_at <= start.clear_ns * 1e-9
        figures["acquired"] = int(bool(figures["locked"]) and settled_in_time)

    record = numpy.column_stack([numpy.arange(len(errors)), compared_at * 1e9, errors * 1e12,
                                 vctl_at, (compared_at > step).astype(int)])
    return figures, record


FORMATS = {"locked": "d", "taps_locked": "d", "slip_after_clear": "d",
           "fallback_in_window": "d", "clk_out_rises": "d", "acquired": "d",
           "acquire_cycles": "d", "phase_error_ps": ".2f", "phase_error_signed_ps": ".2f",
           "phase_error_drift_ps_per_cycle": ".3f",
           **{f"drift_{n}_ps_per_cycle": ".3f" for n in DRIFT_WINDOWS},
           "vctl_span_mv": ".2f", "clk_out_min_high_ns": ".4f", "clk_out_min_low_ns": ".4f",
           "power_mw": ".3f", "duty_flags_end": "d", "monitor_count": "d", "monitor_count_ring": "d",
           "step_error_pct": ".1f"}


def write_record(path, record, name, corner, f_mhz, start, step_at):
    header = (f"{name} at {corner}, {f_mhz} MHz, start {start.vctl}, band {start.band}, "
              f"reference {STEP_PS} ps later from {step_at * 1e9:.3f} ns\n"
              "cycle,t_ns,e_ps,vctl_v,after_step")
    numpy.savetxt(path, record, delimiter=",", header=header,
                  fmt=["%d", "%.4f", "%.2f", "%.5f", "%d"])


def run_ngspice(deck_path, work, log):
    """Run one deck, return (return code, CPU seconds of the ngspice child).

    The child's own usage is read at its exit, so runs started side by side from threads
    each count only their own CPU.
    """
    spiceinit.write(work)
    with open(log, "w") as stream:
        run = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=work,
                               stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(run.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def model_step(record, params, f_mhz, band):
    """The fitted model from the transistors' error on the cycle before the step.

    Returns (step_error_pct, rows of cycle, transistor error, model error in ps).
    """
    after = numpy.flatnonzero(record[:, 4] > 0)
    if after.size < 4 or after[0] < 1 or numpy.any(numpy.diff(after) != 1):
        raise ValueError("the record has no cycle before the step or too few after it")
    transistor = record[after, 2]
    model = step_response(params, f_mhz, band, record[after[0] - 1, 2], STEP_PS, len(after))
    rows = numpy.column_stack([record[after, 0], transistor, model])
    return step_error_pct(list(model), list(transistor), STEP_PS), rows


def run_one(f_mhz, corner, vdd, header, netlist, work, start, params=None, stop_ns=None):
    """One whole-deck run: (figures, ngspice CPU seconds, cycles)."""
    name = "loop" if f_mhz == 200 else f"loop{f_mhz}"
    stop_ns = STOP_NS[f_mhz] if stop_ns is None else stop_ns
    check_start(start, f_mhz, stop_ns)
    out = work / f"{name}.txt"
    deck_path = work / f"{name}.spice"
    log = work / f"{name}.ngspice.log"
    deck_path.write_text(deck(name, f_mhz, start, corner, vdd, header, netlist, out, stop_ns))
    code, cpu = run_ngspice(deck_path, work, log)
    errors_seen = [line for line in log.read_text().splitlines()
                   if line.lower().startswith("error")]
    if code != 0 or errors_seen or not out.exists():
        raise RuntimeError(f"ngspice failed, see {log}")
    t, wave = measure.read_wrdata(out, VECTORS)
    if t[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise ValueError(f"the run ended at {t[-1] * 1e9:.1f} ns")
    figures, record = analyse(t, wave, vdd, f_mhz, start)
    # The monitor's first whole window closes after 40 reference cycles and a few prescaled
    # ones, past the end of the 100 MHz run, so only the 200 MHz run counts.
    if f_mhz == 200:
        try:
            figures.update(monitor_figures(t, wave, vdd, f_mhz, stop_ns, work))
        except monitor_replay.ReplayError as error:
            raise RuntimeError(f"monitor replay: {error}") from error
    write_record(work / f"{name}_cycles.csv", record, name, corner, f_mhz, start,
                 step_peak(f_mhz, start.step_ns))
    if params is not None:
        figures["step_error_pct"], rows = model_step(record, params, f_mhz, start.band)
        numpy.savetxt(work / f"{name}_step.csv", rows, delimiter=",", fmt=["%d", "%.2f", "%.2f"],
                      header=f"{name} at {corner}, model fitted at {corner}\ncycle,transistor_ps,model_ps")
    return figures, cpu, len(record)


def print_figures(figures, f_mhz):
    """Print one run's figures. Power is the specification's at 800 MHz out, so only the
    200 MHz run has it, and only it carries the monitor."""
    for key, value in figures.items():
        print(f"{key} = {value:{FORMATS[key]}}")
    if f_mhz == 200 and "power_mw" not in figures:
        print("power not measured: the output was on the fallback clock in the last "
              f"{POWER_WINDOW_NS} ns")
    if f_mhz == 200 and "monitor_count" not in figures:
        print("the monitor published no count")
    if "phase_error_ps" not in figures:
        print(f"static error not quoted: the error drifts "
              f"{figures['phase_error_drift_ps_per_cycle']:.3f} ps a cycle, the smaller of its "
              f"slopes over the last {' and '.join(map(str, DRIFT_WINDOWS))} cycles, over the "
              f"{DRIFT_PS_PER_CYCLE} allowed")
    if "acquire_cycles" not in figures:
        print("acquisition did not settle within 50 ps before the step")


def model_band(params, f_mhz, work):
    """The band the logic accepts in a cold start of the fitted model at f_mhz."""
    from tb import runner

    try:
        result = runner.cold_start(params, f_mhz, work / f"cold_{f_mhz}mhz")
    except (runner.SimulationError, KeyError, ValueError) as error:
        raise ValueError(f"cold start of the model at {f_mhz} MHz: {error}") from error
    if not result.get("locked"):
        raise ValueError(f"the model's cold start at {f_mhz} MHz did not lock")
    band = result.get("band")
    if not isinstance(band, int) or not 0 <= band <= 7:
        raise ValueError(f"the model's cold start gave no band ({band!r})")
    return band


def reference_from(argv):
    """The reference of this run in MHz: 200 without argument, 100 with the argument 100."""
    if not argv:
        return 200
    if argv == ["100"]:
        return 100
    raise ValueError(f"unknown arguments {argv}")


def main():
    started = time.monotonic()
    try:
        f_mhz = reference_from(sys.argv[1:])
        corner, vdd = corner_check.corner_from_env()
    except ValueError as error:
        fail(str(error))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        transistors = transistor_count(netlist)
    except ValueError as error:
        fail(str(error))
    if transistors < LEAST_TRANSISTORS:
        fail(f"only {transistors} transistors in the deck")

    # The model fitted at this corner picks the band, and at 200 MHz predicts the step
    (work / "fit").mkdir(exist_ok=True)
    try:
        params = model_fit.fit(header, netlist, work / "fit", corner, vdd)
        fit_cpu = model_fit.read_cpu(work / "fit")
        band = model_band(params, f_mhz, work)
        start = preset_start(band) if f_mhz == 200 else near_start(params, band, f_mhz)
    except (model_fit.FitError, ValueError, KeyError) as error:
        fail(f"fit: {error}")

    try:
        figures, cpu, cycles = run_one(f_mhz, corner, vdd, header, netlist, work, start,
                                       params if f_mhz == 200 else None,
                                       stop_at(f_mhz, corner))
    except (ValueError, RuntimeError) as error:
        fail(f"{f_mhz} MHz: {error}")
    # CPU time first, so that the one-line summary of a run shows it
    print(f"cpu_total_s = {cpu + fit_cpu:.0f}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"fit_cpu_s = {fit_cpu:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"band = {start.band}")
    print_figures(figures, f_mhz)
    print(f"cycles = {cycles}")
    print(f"transistors = {transistors}")


if __name__ == "__main__":
    main()
