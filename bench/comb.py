"""comb bench: output periods of one mismatch sample, locked at 200 and 100 MHz.

For each reference two short runs start with vctl at two guesses and give the line's error and
the step the pump makes in vctl on the second comparison after arming. The closed run then
starts where that step is zero, at the sample's own lock point with its own static error, and
settles there. Where that point lies well beyond both guesses, a third short run there
replaces the farther guess first. Every run of a sample has the same deck text but for its initial
conditions and source values, so each draws the same mismatch.

period_pp_ps is printed once a sample, the larger of the two references', as the row's
statistic takes one value a sample.
"""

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
import netlist_count

LEAVES = ["kaomul_vcdl", "kaomul_bias", "kaomul_pdcp", "kaomul_comb", "kaomul_presc",
          "kaomul_clksw", "kaomul_obuf"]
KIT_CELLS = [f"sky130_fd_sc_hd__{name}" for name in (
    "and2_1", "and3b_1", "buf_2", "clkinv_1", "conb_1", "dfrtn_1", "dfrtp_1", "dlclkp_1",
    "dlxtp_1", "dlygate4sd1_1", "inv_1", "inv_2", "inv_4", "nand2_1", "nand2_2", "nor2_1",
    "nor2b_1", "or2_1", "or4b_1")]
LEAST_TRANSISTORS = 800

REFS_MHZ = (200, 100)


@dataclass(frozen=True)
class Lock:
    band: int
    guesses: tuple
    # the line's error falls this much per mV of vctl near the nominal lock, ps
    gain_ps_per_mv: float


# Per corner and reference: the band that accepts it and two vctl guesses either side of the
# nominal lock point, in V. Mismatch moves the lock point by tens of mV, since the pump's UP
# and DN mismatch across the detector's reset overlap sets static errors past 100 ps.
LOCKS = {
    "ss": {200: Lock(0, (0.87, 0.90), 3.3), 100: Lock(2, (0.640, 0.660), 21.8)},
}

# reference edges of each run
SHORT_EDGES = 5
CLOSED_EDGES = {200: 16, 100: 14}
# A closed run that has not settled is run once more, longer, from the vctl it ended at.
LONGER_EDGES = {200: 24, 100: 20}
START_NS = 0.3
EDGE_NS = 0.08
# The first edge after the DC start is up to a few ns slower than the next at ss, and a pulse
# of half a period can die in the line, so the first high phase lasts a whole period.
FIRST_HIGH = 1.0
# armed half a period after this edge, slip and false_2t cleared this many periods later
ARM_EDGE = 1
CLEAR_PERIODS = 2
# The short runs' step is read on the second comparison after arming. On the first the line
# still moves a few ps from its start at a held vctl, which put the closed run's start 2 mV
# off at 200 MHz.
FIRST_COMPARED = ARM_EDGE + 2
# The comparison whose tap8 edge left before the pump's first step, so its error is the line's
# own at the held vctl.
HELD_COMPARED = ARM_EDGE
# a third short run where the lock lies beyond the guesses by this share of their spacing
REFINE_BEYOND = 0.25
# runs end this share of a period after the last edge
SHORT_TAIL = 0.8
CLOSED_TAIL = 0.6

# figures from the last cycles of the closed run
LAST_CYCLES = 8
DRIFT_LIMIT_PS = 0.5

# The fallback clock falls twice once the line runs, which hands the output to the line clock
# before arming. Its later edges are gated off the output and are left out.
FALLBACK_FALLS_NS = (4.0, 8.0)
FALLBACK_LOW_NS = 2.0

# drive and loads
R_SRC = 100
C_IN = 4e-15
C_LOGIC = 2e-15
C_LOAD = 100e-15

# The bias generator's source node at the operating point. Its poly resistor's voltage
# coefficients give the operating point a second root near 1.8 kV, which two runs of mismatch
# sample 19 at ss reached from one vctl and not from another. The line then ran slow for
# several cycles while the node fell, and the closed run slipped.
SD_NODESET = 0.1

TRAN_STEP_PS = 5
TRAN_MAX_STEP_PS = 50
# Device bypass moved no 200 MHz figure by more than 1.7 ps in the nominal ss run. At 100 MHz,
# where the line's edges are slow, it moved P3 and the shortest low phase by 7 to 8.5 ps, twice
# what a 10% change of the step limit moves them, so that run goes without.
OPTIONS = {200: "method=trap klu bypass=1", 100: "method=trap klu"}

VECTORS = ["v(tap_p0)", "v(tap_p8)", "v(vctl)", "v(clk_out)", "v(on_fb)", "v(slip)",
           "v(false_2t)"]
# the line's latched band bits, which wrdata cannot name
LATCHES = [f"xvcdl.bl[{k}]" for k in range(3)]

WORKERS = 2


class NotSettled(Exception):
    pass


class OffLock(Exception):
    """A short run too far from lock for the pump's step to be read: the line's own error at
    its held vctl, in s."""

    def __init__(self, message, vctl, held_error):
        super().__init__(message)
        self.vctl = vctl
        self.held_error = held_error


def fail(message):
    print(f"comb: {message}", file=sys.stderr)
    sys.exit(1)


# schedule

def reference_edges(f_mhz, count):
    """Rising reference edges and their high times, ns: [(rise, high)]."""
    period = 1e3 / f_mhz
    if count < 2:
        raise ValueError("at least two reference edges")
    edges = [(START_NS, FIRST_HIGH * period)]
    t = START_NS + (FIRST_HIGH + 0.5) * period
    for _ in range(count - 1):
        edges.append((t, period / 2))
        t += period
    return edges


def stop_ns(f_mhz, count):
    """End of a run, ns. The closed run, longer than the short ones, runs on past its last
    output rise."""
    tail = CLOSED_TAIL if count > SHORT_EDGES else SHORT_TAIL
    return reference_edges(f_mhz, count)[-1][0] + tail * 1e3 / f_mhz


def arm_times(f_mhz):
    """Arming and the clear of slip and false_2t, ns."""
    period = 1e3 / f_mhz
    arm = reference_edges(f_mhz, ARM_EDGE + 1)[ARM_EDGE][0] + period / 2
    return arm, arm + CLEAR_PERIODS * period


def reference_pwl(edges, vdd, inverted=False):
    """One side of the reference, in_n the complement of in_p throughout."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for rise, width in edges:
        points += [(rise, low), (rise + EDGE_NS, high),
                   (rise + width, high), (rise + width + EDGE_NS, low)]
    return "pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"


def fallback_pwl(vdd):
    """The fallback clock into its inverter, so clk_fb falls where this rises."""
    points = [(0.0, 0.0)]
    for t in FALLBACK_FALLS_NS:
        points += [(t, 0.0), (t + EDGE_NS, vdd), (t + FALLBACK_LOW_NS, vdd),
                   (t + FALLBACK_LOW_NS + EDGE_NS, 0.0)]
    return "pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"


# deck

def deck(f_mhz, band, vctl0, count, vdd, header, netlist, out, corner):
    """The blocks as kaomul_top joins them, without the receiver and the ring.

    on_fb is held high for the operating point alone, so the band latches start transparent
    and take the band.
    """
    edges = reference_edges(f_mhz, count)
    stop = stop_ns(f_mhz, count)
    arm_ns, clear_ns = arm_times(f_mhz)
    bits = "\n".join(loop.logic_level(f"band{k}", f"band{k}", vdd, (band >> k) & 1)
                     for k in range(3))
    latches = "\n".join(f'let bl{k} = v("{name}")\nlet bl{k}_end = bl{k}[length(bl{k}) - 1]\n'
                        f'echo "latched_bit_{k} = $&bl{k}_end"' for k, name in enumerate(LATCHES))
    quoted = " ".join(f'"{name}"' for name in LATCHES)
    return f"""* kaomul comb bench, {f_mhz} MHz at {corner}
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
vss vss 0 0

* reference as the receiver's ref_p and ref_n, each through two kit inverters
vrp rp_src 0 {reference_pwl(edges, vdd)}
vrn rn_src 0 {reference_pwl(edges, vdd, inverted=True)}
rrp rp_src rp_a {R_SRC}
rrn rn_src rn_a {R_SRC}
xrp1 rp_a vss vss vdd vdd rp_b sky130_fd_sc_hd__inv_2
xrp2 rp_b vss vss vdd vdd ref_p sky130_fd_sc_hd__inv_2
xrn1 rn_a vss vss vdd vdd rn_b sky130_fd_sc_hd__inv_2
xrn2 rn_b vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_2
cwip ref_p vss {C_IN:g}
cwin ref_n vss {C_IN:g}

* fallback clock through a kit inverter, its first two falls
vfb fb_src 0 {fallback_pwl(vdd)}
rfb fb_src fb_a {R_SRC}
xfb fb_a vss vss vdd vdd clk_fb sky130_fd_sc_hd__inv_2

* logic outputs, armed and cleared as the sequencer does
{bits}
{loop.logic_level("lost", "lost", vdd, False)}
{loop.logic_level("rst", "rst_n", vdd, True)}
{loop.logic_level("preset", "preset", vdd, False)}
{loop.logic_level("sel", "sel_fb", vdd, False)}
{loop.logic_level("arm", "arm", vdd, False, (arm_ns,))}
{loop.logic_level("sclr", "slip_clr", vdd, True, (clear_ns,))}
{loop.logic_level("fclr", "false_clr", vdd, True, (clear_ns,))}

* blocks
xvcdl ref_p ref_n tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8
+ ref_clk tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8
+ pd_ref pd_first pd_fb pd_end band0 band1 band2 on_fb vbn vbp vdd vss kaomul_vcdl
xpdcp pd_ref pd_fb pd_end pd_first arm preset on_fb slip_clr band0 band1 band2
+ vctl icp_n icp_p slip vdd vss kaomul_pdcp
xbias vctl vbn vbp icp_n icp_p win_hi win_lo acc_hi acc_lo vdd vss kaomul_bias
xcomb tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8
+ false_clr clk_line false_2t vdd vss kaomul_comb
xpresc clk_line clk_div8 vdd vss kaomul_presc
xclksw clk_line clk_fb sel_fb lost slip rst_n clk_sw on_fb vdd vss kaomul_clksw
xobuf clk_sw clk_out vdd vss kaomul_obuf

* wire estimates between blocks, as in kaomul_top
cw_clk_line clk_line vss 4f
cw_clk_sw clk_sw vss 3f
cw_vctl vctl vss 2f

* loads: serializer, watchdog and monitor flops, logic pins
cload clk_out 0 {C_LOAD:g}
xwd ref_clk vdd vdd 0 0 vdd vdd wd_q sky130_fd_sc_hd__dfrtp_1
xmon clk_div8 vdd vdd 0 0 vdd vdd mon_q sky130_fd_sc_hd__dfrtp_1
cwh win_hi 0 {C_LOGIC:g}
cwl win_lo 0 {C_LOGIC:g}
cah acc_hi 0 {C_LOGIC:g}
cal acc_lo 0 {C_LOGIC:g}

.ic v(vctl)={vctl0:.5f} v(on_fb)={vdd}
.nodeset v(xbias.sd)={SD_NODESET}
.options {OPTIONS[f_mhz]}
.control
set num_threads=1
set norefvalue
save {" ".join(VECTORS)} {quoted}
tran {TRAN_STEP_PS}p {stop:.3f}n 0 {TRAN_MAX_STEP_PS}p
set wr_singlescale
set wr_vecnames
wrdata {out} {" ".join(VECTORS)}
{latches}
quit 0
.endc
.end
"""


# measurements

def cycle_errors(tap0, tap8, period):
    """Phase error of each cycle, e_k = tap8_k - tap0_(k+1), and the tap0 edge each was
    compared with, in s.

    tap8 edge k is the one tap0 edge k launched, since edges cannot overtake in the line.
    tap8 edges from the power-up state, less than half a period after the first tap0 edge,
    are dropped. Each edge must leave the line before the edge two after its own enters it,
    and the last tap0 edge's may still be in flight at the end of the run.
    """
    tap0 = numpy.asarray(tap0, dtype=float)
    tap8 = numpy.asarray(tap8, dtype=float)
    if tap0.ndim != 1 or tap8.ndim != 1 or tap0.size < 2:
        raise ValueError(f"{tap0.size} tap0 edges, no whole cycle")
    for name, edges in (("tap0", tap0), ("tap8", tap8)):
        if not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
            raise ValueError(f"{name} edge times are not increasing")
    tap8 = tap8[tap8 > tap0[0] + period / 2]
    if tap8.size not in (tap0.size - 1, tap0.size):
        raise ValueError(f"{tap8.size} tap8 edges for {tap0.size} tap0 edges")
    count = tap0.size - 1
    tap8 = tap8[:count]
    after = numpy.append(tap0[2:], numpy.inf)
    if numpy.any(tap8 <= tap0[:count]) or numpy.any(tap8 >= after):
        raise ValueError("a tap8 edge lies outside the two periods after its launch")
    return tap8 - tap0[1:], tap0[1:].copy()


def start_vctl(points, window):
    """vctl at which the pump's step is zero, from two short runs [(vctl, step)] in V.

    The step is taken as linear in vctl between and beyond the two, and must fall as vctl
    rises. The result must lie inside the control window (low, high).
    """
    if len(points) != 2:
        raise ValueError(f"{len(points)} short runs, not two")
    (v_a, s_a), (v_b, s_b) = sorted(points)
    if not numpy.all(numpy.isfinite([v_a, s_a, v_b, s_b])):
        raise ValueError("a guess or step is not finite")
    if not v_b > v_a:
        raise ValueError(f"the two guesses are the same vctl, {v_a:.4f} V")
    if not s_b < s_a:
        raise ValueError(f"the pump's step does not fall from {v_a:.4f} to {v_b:.4f} V")
    vctl = v_a + s_a / (s_a - s_b) * (v_b - v_a)
    low, high = window
    if not low <= vctl <= high:
        raise ValueError(f"the pump's step is zero only at {vctl:.4f} V, outside the control "
                         f"window {low:.3f} to {high:.3f} V")
    return float(vctl)


def drift_per_cycle(errors):
    """Slope of the errors against their cycle count, per cycle.

    The line is fitted together with a term that alternates each cycle, so that a pattern
    repeating every two reference cycles, the prescaler's period, does not read as drift.
    """
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4:
        raise ValueError(f"{errors.size} errors, a drift needs 4")
    if not numpy.all(numpy.isfinite(errors)):
        raise ValueError("non-finite error")
    k = numpy.arange(errors.size)
    terms = numpy.column_stack([numpy.ones(errors.size), k, (-1.0) ** k])
    return float(numpy.linalg.lstsq(terms, errors, rcond=None)[0][1])


def check_settled(drift, f_mhz, cycles):
    if not abs(drift) <= DRIFT_LIMIT_PS * 1e-12:
        raise NotSettled(f"the closed run at {f_mhz} MHz still drifts {drift * 1e12:+.2f} ps a "
                         f"cycle over its last {cycles} cycles, more than {DRIFT_LIMIT_PS} ps, "
                         "so it has not settled")


def output_periods(tap0, rises, period):
    """The four output periods of the last whole reference cycle, s.

    A cycle runs from the first output rise after a tap0 rise to the first after the next
    tap0 rise, and must hold four periods that add up to the reference period within 5%.
    """
    tap0 = numpy.asarray(tap0, dtype=float)
    rises = numpy.asarray(rises, dtype=float)
    for name, edges in (("tap0", tap0), ("output", rises)):
        if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)) \
                or numpy.any(numpy.diff(edges) <= 0):
            raise ValueError(f"{name} edge times are not increasing")
    for k in range(tap0.size - 2, -1, -1):
        start = numpy.searchsorted(rises, tap0[k], side="right")
        end = numpy.searchsorted(rises, tap0[k + 1], side="right")
        if end >= rises.size or start >= rises.size:
            continue
        periods = numpy.diff(rises[start:end + 1])
        if periods.size != 4:
            raise ValueError(f"{periods.size} output periods in the last whole reference cycle")
        if abs(periods.sum() - period) > 0.05 * period:
            raise ValueError(f"the four periods add up to {periods.sum() * 1e9:.3f} ns")
        return periods
    raise ValueError("no whole reference cycle at the output")


def beyond_guesses(vctl, guesses):
    """True where vctl lies outside the guesses by more than REFINE_BEYOND of their spacing."""
    low, high = min(guesses), max(guesses)
    margin = REFINE_BEYOND * (high - low)
    return not low - margin <= vctl <= high + margin


def pump_step(t, vctl, at, period, k):
    """vctl's step over comparison k, from half a period after the comparison before to half a
    period after it, in V."""
    if not 1 <= k < len(at):
        raise ValueError(f"no comparison {k} with one before it")
    ends = (at[k - 1] + period / 2, at[k] + period / 2)
    if ends[1] > t[-1]:
        raise ValueError("the run ends before the step has settled")
    before, after = (float(numpy.interp(x, t, vctl)) for x in ends)
    return before, after - before


def short_point(t, wave, vdd, f_mhz):
    """(vctl in V, error in s, step in V) of the comparison a short run reads.

    Its error must stay under one stage delay, or the pump's time-out cuts the pulse short.
    """
    for name in VECTORS:
        if name not in wave:
            raise ValueError(f"missing vector {name}")
        measure._waveform(t, wave[name])
    period = 1e-6 / f_mhz
    errors, at = cycle_errors(measure.crossings(t, wave["v(tap_p0)"], vdd / 2, "rise"),
                              measure.crossings(t, wave["v(tap_p8)"], vdd / 2, "rise"), period)
    if errors.size != SHORT_EDGES - 1 or FIRST_COMPARED >= errors.size:
        raise ValueError(f"{errors.size} cycles in the short run, not {SHORT_EDGES - 1}")
    error = float(errors[FIRST_COMPARED])
    held = float(errors[HELD_COMPARED])
    vctl0 = float(numpy.interp(at[HELD_COMPARED], t, wave["v(vctl)"]))
    if not abs(error) < period / 8:
        raise OffLock(f"error of {error * 1e12:+.1f} ps, over one stage delay", vctl0, held)
    if measure.high_in(t, wave["v(slip)"], vdd / 2, t[0], t[-1]):
        raise OffLock("slip set in the short run", vctl0, held)
    vctl, step = pump_step(t, wave["v(vctl)"], at, period, FIRST_COMPARED)
    return vctl, error, step


def recentred(guesses, vctl, held_error, gain_ps_per_mv):
    """Guesses moved, their spacing kept, to centre where the line's own error would be zero,
    from a short run's error at its held vctl and the nominal gain, in V."""
    if not gain_ps_per_mv > 0:
        raise ValueError(f"gain {gain_ps_per_mv} ps/mV")
    if not numpy.isfinite(held_error) or not numpy.isfinite(vctl):
        raise ValueError("held error or vctl not finite")
    centre = vctl + held_error * 1e12 / gain_ps_per_mv * 1e-3
    half = abs(guesses[1] - guesses[0]) / 2
    return centre - half, centre + half


def closed_figures(t, wave, vdd, f_mhz, clear_ns):
    """Figures of a closed run, in s and V. Raises ValueError where the run cannot be read
    or is not locked on the line clock, and NotSettled where its error still drifts."""
    for name in VECTORS:
        if name not in wave:
            raise ValueError(f"missing vector {name}")
        measure._waveform(t, wave[name])
    period = 1e-6 / f_mhz
    half = vdd / 2
    tap0 = measure.crossings(t, wave["v(tap_p0)"], half, "rise")
    errors, at = cycle_errors(tap0, measure.crossings(t, wave["v(tap_p8)"], half, "rise"),
                              period)
    after_clear = numpy.count_nonzero(at > clear_ns * 1e-9)
    if after_clear < LAST_CYCLES:
        raise ValueError(f"{after_clear} cycles after the clear, fewer than {LAST_CYCLES}")
    last = errors[-LAST_CYCLES:]
    drift = drift_per_cycle(last)
    check_settled(drift, f_mhz, LAST_CYCLES)

    window = (at[-LAST_CYCLES] - period, t[-1])
    for name, flag in (("slip", "v(slip)"), ("false_2t", "v(false_2t)")):
        if measure.high_in(t, wave[flag], half, clear_ns * 1e-9 + period, t[-1]):
            raise ValueError(f"{name} set after the clear")
    if measure.high_in(t, wave["v(on_fb)"], half, *window):
        raise ValueError("the output is on the fallback clock in the last cycles")
    rises = measure.crossings(t, wave["v(clk_out)"], half, "rise")
    counted = numpy.count_nonzero((rises >= window[0]) & (rises < at[-1]))
    if abs(counted - 4 * LAST_CYCLES) > 1:
        raise ValueError(f"{counted} output rises in the last {LAST_CYCLES} cycles")
    high, low = measure.min_phases(t, wave["v(clk_out)"], half, *window)
    periods = output_periods(tap0, rises, period)
    vctl = numpy.interp(at[-LAST_CYCLES:], t, wave["v(vctl)"])
    return {
        "periods": periods,
        "period_pp": float(periods.max() - periods.min()),
        "min_high": high,
        "min_low": low,
        "drift": drift,
        "phase_error": float(numpy.mean(last)),
        "vctl_lock": float(numpy.mean(vctl)),
    }, numpy.column_stack([numpy.arange(errors.size), at * 1e9, errors * 1e12,
                           numpy.interp(at, t, wave["v(vctl)"])])


def latched_band(log_text, vdd):
    """The band the line latched, from the bits the run echoed."""
    bits = dict(re.findall(r"^latched_bit_(\d) = (\S+)\s*$", log_text, re.M))
    if sorted(bits) != ["0", "1", "2"]:
        raise ValueError(f"latched band bits {sorted(bits)} in the log")
    band = 0
    for k in range(3):
        value = float(bits[str(k)])
        if not numpy.isfinite(value):
            raise ValueError(f"latched bit {k} reads {bits[str(k)]}")
        band |= int(value > vdd / 2) << k
    return band


# runs

def check_netlist(netlist):
    """Transistor count of the blocks in the deck, after checking the netlist holds them."""
    subckts = netlist_count.read_subckts([Path(netlist).read_text()])
    missing = [name for name in LEAVES + KIT_CELLS if name.lower() not in subckts]
    if missing:
        raise ValueError("the netlist does not hold " + " ".join(missing))
    netlist_count.check_ip(subckts, LEAVES)
    return sum(netlist_count.count_transistors(subckts, leaf) for leaf in LEAVES)


def run(name, text, stop, vdd, band, work):
    """One deck: (t, waves, CPU seconds)."""
    path = work / f"{name}.spice"
    log = work / f"{name}.log"
    out = work / f"{name}.txt"
    path.write_text(text)
    code, cpu = loop.run_ngspice(path, work, log)
    log_text = log.read_text()
    errors = [line for line in log_text.splitlines() if line.lower().startswith("error")
              or "aborted" in line or "Timestep too small" in line]
    if code != 0 or errors or not out.exists():
        raise RuntimeError(f"ngspice failed on {name}, see {log}")
    t, wave = measure.read_wrdata(out, VECTORS)
    if t[-1] < stop * 1e-9 * (1 - 1e-6):
        raise RuntimeError(f"{name} ended at {t[-1] * 1e9:.2f} ns, not {stop:.2f} ns")
    latched = latched_band(log_text, vdd)
    if latched != band:
        raise RuntimeError(f"{name}: the line latched band {latched}, not {band}")
    return t, wave, cpu


def reference_run(f_mhz, lock, corner, vdd, header, netlist, work):
    """The short runs and the closed run at one reference: (figures, record)."""
    name = f"comb_{f_mhz}"
    window = (vdd / 3, 2 * vdd / 3)
    points, cpu = [], {}

    def short(side, vctl):
        run_name = f"{name}_short_{side}"
        text = deck(f_mhz, lock.band, vctl, SHORT_EDGES, vdd, header, netlist,
                    work / f"{run_name}.txt", corner)
        t, wave, cpu[f"short_{side}"] = run(run_name, text, stop_ns(f_mhz, SHORT_EDGES), vdd,
                                            lock.band, work)
        try:
            points.append(short_point(t, wave, vdd, f_mhz))
        except (ValueError, OffLock) as error:
            error.args = (f"{run_name}: {error}",)
            raise
        return points[-1]

    # A sample whose line lies far from the nominal one reads off lock at a guess. The guesses
    # are then moved once, to where that run's own error puts the line's lock.
    guesses, recentred_at = lock.guesses, None
    for attempt in (0, 1):
        points.clear()
        try:
            for side, guess in zip("ab", guesses):
                short(side + "2" * attempt, guess)
            break
        except OffLock as off:
            if attempt:
                raise ValueError(f"{off}, after the guesses were moved") from off
            guesses = recentred(lock.guesses, off.vctl, off.held_error, lock.gain_ps_per_mv)
            recentred_at = off.held_error
    vctl0 = start_vctl([(v, step) for v, _, step in points], window)
    # The pump's step bends with vctl, so a lock well beyond both guesses is found again from
    # a run at it and the nearer guess.
    if beyond_guesses(vctl0, guesses):
        nearer = min(points, key=lambda p: abs(p[0] - vctl0))
        third = short("c", vctl0)
        vctl0 = start_vctl([(v, step) for v, _, step in (nearer, third)], window)

    def closed(run_name, vctl, count):
        text = deck(f_mhz, lock.band, vctl, count, vdd, header, netlist,
                    work / f"{run_name}.txt", corner)
        t, wave, cpu[run_name.removeprefix(name + "_")] = run(
            run_name, text, stop_ns(f_mhz, count), vdd, lock.band, work)
        return t, wave

    clear_ns = arm_times(f_mhz)[1]
    t, wave = closed(f"{name}_closed", vctl0, CLOSED_EDGES[f_mhz])
    longer_from = None
    try:
        figures, record = closed_figures(t, wave, vdd, f_mhz, clear_ns)
    except NotSettled:
        longer_from = float(wave["v(vctl)"][-1])
        t, wave = closed(f"{name}_longer", longer_from, LONGER_EDGES[f_mhz])
        figures, record = closed_figures(t, wave, vdd, f_mhz, clear_ns)
    figures.update(band=lock.band, points=points, vctl_start=vctl0, cpu=cpu,
                   recentred_at=recentred_at, longer_from=longer_from)
    return figures, record


def print_figures(f_mhz, f):
    print(f"band_{f_mhz} = {f['band']}")
    for side, (vctl, error, step) in zip("abc", f["points"]):
        print(f"short_vctl_{side}_v_{f_mhz} = {vctl:.5f}")
        print(f"short_error_{side}_ps_{f_mhz} = {error * 1e12:.2f}")
        print(f"short_step_{side}_mv_{f_mhz} = {step * 1e3:.4f}")
    # guesses moved, with the held error that moved them
    print(f"recentred_{f_mhz} = {int(f['recentred_at'] is not None)}")
    if f["recentred_at"] is not None:
        print(f"recentred_at_error_ps_{f_mhz} = {f['recentred_at'] * 1e12:.1f}")
    print(f"vctl_start_v_{f_mhz} = {f['vctl_start']:.5f}")
    # closed run repeated, longer, from where the first ended
    print(f"longer_run_{f_mhz} = {int(f['longer_from'] is not None)}")
    if f["longer_from"] is not None:
        print(f"longer_run_from_v_{f_mhz} = {f['longer_from']:.5f}")
    print(f"vctl_lock_v_{f_mhz} = {f['vctl_lock']:.5f}")
    print(f"phase_error_ps_{f_mhz} = {f['phase_error'] * 1e12:.2f}")
    print(f"drift_ps_per_cycle_{f_mhz} = {f['drift'] * 1e12:.3f}")
    for j, p in enumerate(f["periods"]):
        print(f"period_p{j}_ps_{f_mhz} = {p * 1e12:.2f}")
    print(f"period_pp_ps_{f_mhz} = {f['period_pp'] * 1e12:.2f}")
    print(f"min_high_ps_{f_mhz} = {f['min_high'] * 1e12:.2f}")
    print(f"min_low_ps_{f_mhz} = {f['min_low'] * 1e12:.2f}")
    for key, value in f["cpu"].items():
        print(f"cpu_{key}_s_{f_mhz} = {value:.1f}")
    print(f"cpu_s_{f_mhz} = {sum(f['cpu'].values()):.1f}")


def main():
    started = time.monotonic()
    try:
        corner, vdd = corner_check.corner_from_env()
    except ValueError as error:
        fail(str(error))
    if corner not in LOCKS or sorted(LOCKS[corner]) != sorted(REFS_MHZ):
        fail(f"no lock table for corner {corner}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        transistors = check_netlist(netlist)
    except (ValueError, OSError) as error:
        fail(str(error))
    if transistors < LEAST_TRANSISTORS:
        fail(f"only {transistors} transistors in the blocks")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {f: pool.submit(reference_run, f, LOCKS[corner][f], corner, vdd, header,
                               netlist, work) for f in REFS_MHZ}
        results = {}
        for f, job in jobs.items():
            try:
                results[f] = job.result()
            except (ValueError, RuntimeError, NotSettled, OffLock) as error:
                fail(f"{f} MHz: {error}")

    for f in REFS_MHZ:
        figures, record = results[f]
        numpy.savetxt(work / f"comb_{f}_cycles.csv", record, delimiter=",",
                      fmt=["%d", "%.4f", "%.2f", "%.5f"],
                      header=f"comb closed run at {corner}, {f} MHz\ncycle,t_ns,e_ps,vctl_v")
        print_figures(f, figures)
    print(f"period_pp_ps = {max(r[0]['period_pp'] for r in results.values()) * 1e12:.2f}")
    print(f"transistors = {transistors}")
    print(f"cpu_total_s = {sum(sum(r[0]['cpu'].values()) for r in results.values()):.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    main()
