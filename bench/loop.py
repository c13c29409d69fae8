"""loop bench: the whole transistor deck closed, near lock through a reference phase step.

One run per corner at 200 MHz, and at ff a second one at 100 MHz, where the loop gain is
highest. The detector is armed after three clean reference cycles and the loop settles from
about 200 ps off lock. Once vctl has settled the logic clears slip and false_2t and drops
sel_fb, so the output moves to the line clock. The reference then steps in phase, and lock is
judged on the last 16 reference cycles and at the output. With KAOMUL_LOOP_SWEEP=1 the bench
runs 100 MHz alone, at any corner, for make sweep. With KAOMUL_LOOP_ACQUIRE=1 it runs 200 MHz
from preset, for make acquire.
"""

import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy

import corner as corner_check
import measure
import netlist_count

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit as model_fit  # noqa: E402
from model.compare import step_error_pct, step_response  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["kaomul_rx", "kaomul_vcdl", "kaomul_pdcp", "kaomul_bias", "kaomul_comb",
          "kaomul_presc", "kaomul_clksw", "kaomul_obuf", "kaomul_ring"]

PRESET = "preset"


@dataclass(frozen=True)
class Start:
    band: int
    vctl: object
    arm_ns: float
    clear_ns: float
    sel_ns: float
    step_ns: float


# Start per reference (MHz) and corner. PRESET starts as the sequencer leaves the line,
# preset held and vctl at vdd until arming. A number in volts starts vctl there with preset
# off. Every start below is near lock, about 150 to 250 ps off, because acquisition from
# preset settles only after 25 to 33 cycles and needs a run 2.5 times as costly (DR10). The
# bands are those the band search accepts, with the lock point inside the acceptance window.
#   arm    detector armed, after three clean reference cycles
#   clear  slip_clr and false_clr pulsed, once vctl has settled
#   sel    sel_fb falls and the output moves to the line clock
#   step   reference phase step
START = {
    200: {
        # band, start vctl, then arm, clear, sel and step in ns
        "tt": Start(1, 0.85, 15, 60, 85, 130),
        "ss": Start(0, 0.74, 15, 60, 85, 130),
        "ff": Start(2, 0.86, 15, 60, 85, 130),
    },
    100: {
        "tt": Start(5, 0.79, 30, 110, 130, 180),
        "ss": Start(3, 0.70, 30, 110, 130, 180),
        "ff": Start(7, 0.80, 30, 110, 130, 180),
    },
}

# 100 MHz runs only where alpha is highest. The sweep outside CI runs 100 MHz alone.
CORNERS_100MHZ = ("ff",)
SWEEP_VARIABLE = "KAOMUL_LOOP_SWEEP"

STOP_NS = {200: 250, 100: 390}

# Acquisition from preset at 200 MHz, outside CI (make acquire). It costs about 2.5 times
# the near-lock run, 31 to 41 CPU minutes a corner. The clear at 400 ns comes well after
# settling and still before the logic's own, 16 ring cycles inside the acceptance window.
ACQUIRE_VARIABLE = "KAOMUL_LOOP_ACQUIRE"
ACQUIRE = {
    "tt": Start(1, PRESET, 15, 400, 425, 470),
    "ss": Start(0, PRESET, 15, 400, 425, 470),
    "ff": Start(2, PRESET, 15, 400, 425, 470),
}
ACQUIRE_STOP_NS = 620
SHARED = ("locked", "phase_error_ps")
STEP_PS = 120
CLEAR_PULSE_NS = 20
POWER_WINDOW_NS = 60
SWITCH_NS = 90

# reference sine, 0.8 Vpp at 0.9 V through 50 ohm and the pad
REF_MID = 0.9
REF_AMP = 0.4

# logic outputs through 1 kohm with 100 ps edges
R_LOGIC = 1000
LOGIC_EDGE_NS = 0.1

TRAN_STEP_PS = 5
TRAN_MAX_STEP_PS = 25
TOLERANCE_PS = 50.0
LEAST_TRANSISTORS = 400

# Monitor RTL in d_cosim, compiled by Verilator. Its reset falls after the start, because a
# reset that is low from time zero gives the RTL's flops no edge and leaves them unknown, and
# rises before the first reference edges.
MONITOR_SOURCES = ["tb/loop_monitor.sv", "rtl/kaomul_monitor.sv", "rtl/kaomul_sync.sv",
                   "rtl/kaomul_rst_sync.sv"]
MONITOR_MHZ = 200
MONITOR_ASSERT_NS = 0.5
MONITOR_RELEASE_NS = 2.0
MONITOR_HELD = [f"mon_h{bit}_d" for bit in range(8)]
MONITOR_RING = [f"mon_c{bit}_d" for bit in range(8)]
# count[7:0], count_toggle, held[7:0], held_toggle
MONITOR_NODES = MONITOR_RING[::-1] + ["mon_ct_d"] + MONITOR_HELD[::-1] + ["mon_ht_d"]

VECTORS = ["v(xtop.tap_p0)", "v(xtop.tap_p8)", "v(vctl)", "v(clk_out)", "v(on_fb)",
           "v(slip)", "v(false_2t)", "i(vdd)"]


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def transistor_count(netlist):
    texts = [Path(netlist).read_text(), (ROOT / "spice/kaomul_top.spice").read_text()]
    subckts = netlist_count.read_subckts(texts)
    netlist_count.check_ip(subckts, LEAVES)
    return netlist_count.count_transistors(subckts, "kaomul_top")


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


def compile_monitor(work):
    """The monitor's RTL for d_cosim, a shared library built by ngspice's vlnggen script."""
    build = work / "monitor"
    build.mkdir(exist_ok=True)
    for old in build.iterdir():
        if old.is_file():
            old.unlink()
    sources = [str(ROOT / source) for source in MONITOR_SOURCES]
    log = build / "vlnggen.log"
    with open(log, "w") as stream:
        run = subprocess.run(["ngspice", "vlnggen", *sources], cwd=build,
                             stdout=stream, stderr=subprocess.STDOUT)
    built = [path for path in build.iterdir() if path.is_file() and path.name.endswith(".so")]
    if run.returncode != 0 or len(built) != 1:
        raise RuntimeError(f"vlnggen did not build the monitor, see {log}")
    return built[0]


def monitor(vdd, library):
    """Monitor RTL sensing the clocks at the flops that load them.

    d_cosim lists a vector's bits from the most significant down.
    """
    outputs = " ".join(MONITOR_NODES)
    return f"""vmon_rst mon_rst 0 pwl(0 {vdd} {MONITOR_ASSERT_NS}n {vdd} {MONITOR_ASSERT_NS + LOGIC_EDGE_NS}n 0 {MONITOR_RELEASE_NS}n 0 {MONITOR_RELEASE_NS + LOGIC_EDGE_NS}n {vdd})
amon_in [clk_ring mon_rst ref_clk clk_div8] [mon_ring_d mon_rst_d mon_ref_d mon_presc_d] mon_adc
.model mon_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12
amon [mon_ring_d mon_rst_d mon_ref_d mon_presc_d] [{outputs}] mon_rtl
.model mon_rtl d_cosim simulation="{library}\""""


def monitor_figures(path):
    """The first count the monitor publishes, and the ring domain's copy if it arrived."""
    times, nodes = measure.read_eprint(path, MONITOR_NODES)
    figures = {}
    _, held = measure.published_events(times, nodes["mon_ht_d"], [nodes[n] for n in MONITOR_HELD])
    _, ring = measure.published_events(times, nodes["mon_ct_d"], [nodes[n] for n in MONITOR_RING])
    if held.size:
        figures["monitor_count"] = int(held[0])
    if ring.size:
        figures["monitor_count_ring"] = int(ring[0])
    return figures


def deck(name, f_mhz, start, corner, vdd, header, netlist, out, library=None, stop_ns=None):
    """The whole deck, with the monitor's RTL where a library for it is given."""
    stop_ns = STOP_NS[f_mhz] if stop_ns is None else stop_ns
    vctl0 = vdd if start.vctl == PRESET else float(start.vctl)
    monitor_section = eprint = ""
    if library is not None:
        monitor_section = "* frequency monitor RTL\n" + monitor(vdd, library)
        eprint = f'eprint {" ".join(MONITOR_NODES)} > {Path(out).with_suffix(".events")}\n'
    return f"""* kaomul closed loop {name}, {f_mhz} MHz at {corner}
.include {header}
.include {netlist}
.include {ROOT}/spice/kaomul_top.spice

xtop ref_in clk_out clk_ring clk_div8 ref_clk band0 band1 band2 arm preset slip_clr false_clr
+ sel_fb lost rst_n win_hi win_lo acc_hi acc_lo false_2t slip on_fb vctl vdd vss kaomul_top

* supply and ground
vdd vdd 0 {vdd}
vss vss 0 0

* crystal reference, 0.8 Vpp through 50 ohm and the pad, {STEP_PS} ps later from the peak at {step_peak(f_mhz, start.step_ns) * 1e9:.2f} ns
{reference_sources(f_mhz, start.step_ns, STEP_PS)}
rref ref_src ref_in 50
cpad ref_in 0 1p

* logic outputs
{controls(start, vdd)}

* loads: serializer, watchdog, logic clock and monitor flops
cload clk_out 0 100f
xwd ref_clk vdd vdd 0 0 vdd vdd wd_q sky130_fd_sc_hd__dfrtp_1
xlc clk_ring vdd vdd 0 0 vdd vdd lc_q sky130_fd_sc_hd__dfrtp_1
xmon clk_div8 vdd vdd 0 0 vdd vdd mon_q sky130_fd_sc_hd__dfrtp_1

{monitor_section}

.ic v(vctl)={vctl0:.4f}
.options method=trap klu
.control
set num_threads=1
set norefvalue
save {" ".join(VECTORS)}
tran {TRAN_STEP_PS}p {stop_ns}n 0 {TRAN_MAX_STEP_PS}p
set wr_singlescale
set wr_vecnames
wrdata {out} {" ".join(VECTORS)}
{eprint}quit 0
.endc
.end
"""


def loop_errors(tap0, tap8, period):
    """Phase error per cycle and the reference edge each was compared with.

    Each tap8 edge is paired with the reference edge nearest it, which holds while the error is
    under half a period. tap8 edges from the power-up state, before any reference edge could
    have reached the end of the line, are dropped.
    """
    tap8 = tap8[tap8 > tap0[0] + 0.5 * period] if tap0.size else tap8
    if tap0.size < 2 or tap8.size < 1:
        raise ValueError("the line did not run")
    nearest = int(numpy.argmin(numpy.abs(tap0 - tap8[0])))
    if nearest < 1:
        raise ValueError("first tap8 edge has no launching reference edge")
    errors = measure.phase_errors(tap8, tap0, nearest - 1)
    return errors, tap0[nearest:nearest + len(errors)]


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
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise ValueError("missing vectors " + " ".join(missing))
    for name in VECTORS:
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
        "phase_error_ps": error_abs * 1e12,
        "phase_error_signed_ps": error_signed * 1e12,
        "taps_locked": int(taps_locked),
        "slip_after_clear": int(slip_after_clear),
        "fallback_in_window": int(fallback_in_window),
        "clk_out_rises": out_rises,
        "vctl_span_mv": float(numpy.ptp(vctl_at[-measure.LOCK_CYCLES:])) * 1e3,
    }
    if min_high is not None:
        figures["clk_out_min_high_ns"] = min_high * 1e9
        figures["clk_out_min_low_ns"] = min_low * 1e9

    power_from = t_end - POWER_WINDOW_NS * 1e-9
    if not measure.high_in(t, wave["v(on_fb)"], half, power_from, t_end):
        figures["power_mw"] = measure.average_power(t, wave["i(vdd)"], vdd,
                                                    power_from, t_end) * 1e3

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
           "vctl_span_mv": ".2f", "clk_out_min_high_ns": ".4f", "clk_out_min_low_ns": ".4f",
           "power_mw": ".3f", "monitor_count": "d", "monitor_count_ring": "d",
           "step_error_pct": ".1f"}


def write_record(path, record, name, corner, f_mhz, start, step_at):
    header = (f"{name} at {corner}, {f_mhz} MHz, start {start.vctl}, band {start.band}, "
              f"reference {STEP_PS} ps later from {step_at * 1e9:.3f} ns\n"
              "cycle,t_ns,e_ps,vctl_v,after_step")
    numpy.savetxt(path, record, delimiter=",", header=header,
                  fmt=["%d", "%.4f", "%.2f", "%.5f", "%d"])


def run_ngspice(deck_path, work, log):
    """Run one deck, return (return code, CPU seconds of the ngspice child)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=work,
                             stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return run.returncode, cpu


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


def run_one(f_mhz, corner, vdd, header, netlist, work, params=None, start=None, stop_ns=None):
    """One whole-deck run: (figures, ngspice CPU seconds, cycles). The start and stop are
    those of START and STOP_NS unless given."""
    name = "loop" if f_mhz == 200 else f"loop{f_mhz}"
    start = START[f_mhz].get(corner) if start is None else start
    if start is None:
        raise ValueError(f"no start for corner {corner} at {f_mhz} MHz")
    stop_ns = STOP_NS[f_mhz] if stop_ns is None else stop_ns
    check_start(start, f_mhz, stop_ns)
    out = work / f"{name}.txt"
    deck_path = work / f"{name}.spice"
    log = work / f"{name}.ngspice.log"
    # The monitor's first window closes after 40 reference cycles and a few prescaled ones,
    # past the end of the 100 MHz run, so only the 200 MHz run carries it.
    library = compile_monitor(work) if f_mhz == MONITOR_MHZ else None
    deck_path.write_text(deck(name, f_mhz, start, corner, vdd, header, netlist, out, library,
                              stop_ns))
    code, cpu = run_ngspice(deck_path, work, log)
    errors_seen = [line for line in log.read_text().splitlines()
                   if line.lower().startswith("error")]
    if code != 0 or errors_seen or not out.exists():
        raise RuntimeError(f"ngspice failed, see {log}")
    t, wave = measure.read_wrdata(out, VECTORS)
    if t[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise ValueError(f"the run ended at {t[-1] * 1e9:.1f} ns")
    figures, record = analyse(t, wave, vdd, f_mhz, start)
    if library is not None:
        figures.update(monitor_figures(out.with_suffix(".events")))
    write_record(work / f"{name}_cycles.csv", record, name, corner, f_mhz, start,
                 step_peak(f_mhz, start.step_ns))
    if params is not None:
        figures["step_error_pct"], rows = model_step(record, params, f_mhz, start.band)
        numpy.savetxt(work / f"{name}_step.csv", rows, delimiter=",", fmt=["%d", "%.2f", "%.2f"],
                      header=f"{name} at {corner}, model fitted at {corner}\ncycle,transistor_ps,model_ps")
    return figures, cpu, len(record)


def print_figures(figures, suffix=""):
    """Print one run's figures, those of a second run with a suffix.

    Lock and phase error also keep their plain names in a second run, so their rows judge
    every run. Power is the specification's at 800 MHz out, so only the 200 MHz run has it.
    """
    for key, value in figures.items():
        if suffix and key == "power_mw":
            continue
        if not suffix or key in SHARED:
            print(f"{key} = {value:{FORMATS[key]}}")
        if suffix:
            print(f"{key}{suffix} = {value:{FORMATS[key]}}")
    if "power_mw" not in figures and not suffix:
        print("power not measured: the output was on the fallback clock in the last "
              f"{POWER_WINDOW_NS} ns")
    if "monitor_count" not in figures and not suffix:
        print("the monitor published no count")
    if "acquire_cycles" not in figures:
        print(f"acquisition{suffix} did not settle within 50 ps before the step")


def runs_for(corner, environ=os.environ):
    """Reference frequencies run at a corner: 200 MHz always, 100 MHz where alpha peaks."""
    if environ.get(SWEEP_VARIABLE) == "1":
        return (100,)
    if environ.get(ACQUIRE_VARIABLE) == "1" or corner not in CORNERS_100MHZ:
        return (200,)
    return (200, 100)


def plan_for(corner, environ=os.environ):
    """The 200 MHz start and stop: near lock in CI, from preset for make acquire."""
    if environ.get(ACQUIRE_VARIABLE) == "1":
        return ACQUIRE[corner], ACQUIRE_STOP_NS
    return START[200][corner], STOP_NS[200]


def main():
    started = time.monotonic()
    if sys.argv[1:]:
        fail(f"unknown arguments {sys.argv[1:]}")
    try:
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

    # the model fitted at this corner in the 200 MHz run's band, for the step comparison
    runs = runs_for(corner)
    try:
        start_200, stop_200 = plan_for(corner)
    except KeyError:
        fail(f"no start for corner {corner} at 200 MHz")
    params, fit_cpu = None, 0.0
    if 200 in runs:
        (work / "fit").mkdir(exist_ok=True)
        try:
            params = model_fit.fit_band(header, netlist, work / "fit", corner, vdd,
                                        start_200.band)
            fit_cpu = model_fit.read_cpu(work / "fit")
        except (model_fit.FitError, ValueError, KeyError) as error:
            fail(f"fit: {error}")

    cpu_total = fit_cpu
    for f_mhz in runs:
        try:
            if f_mhz == 200:
                figures, cpu, cycles = run_one(f_mhz, corner, vdd, header, netlist, work,
                                               params, start_200, stop_200)
            else:
                figures, cpu, cycles = run_one(f_mhz, corner, vdd, header, netlist, work)
        except (ValueError, RuntimeError) as error:
            fail(f"{f_mhz} MHz: {error}")
        suffix = "" if f_mhz == 200 else f"_{f_mhz}mhz"
        print_figures(figures, suffix)
        print(f"cycles{suffix} = {cycles}")
        print(f"cpu_s{suffix} = {cpu:.0f}")
        cpu_total += cpu
    print(f"fit_cpu_s = {fit_cpu:.0f}")
    print(f"transistors = {transistors}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"cpu_total_s = {cpu_total:.0f}")


if __name__ == "__main__":
    main()
