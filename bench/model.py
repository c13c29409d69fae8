"""model bench: the loop model fitted at this corner, its loop gain, and a cold start.

model/fit.py measures the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and fits the
model's parameters. The bench prints, per band and acceptance-window end, the loop gain and
the -3 dB bandwidth at both references, and each band's accepted reference span. It then
runs the model with the logic from reset at 100 and 200 MHz (tb/runner.py) and prints the
lock time and the reference-loss flag time, and once more at the middle of the tightest
overlap of adjacent acceptance windows (design review, LR11). It writes the fitted
parameters as JSON to params.json in its folder.

A band accepts the references whose lock point lies inside the acceptance window whichever
way vctl comes, from acc_lo (its trip with vctl rising) to acc_hi less the hysteresis, on
the model's delay table. Overlap is as the line bench's band_overlap_pct, the common span of
two adjacent bands as a share of the narrower one, negative for a gap.

| figure | meaning |
|---|---|
| alpha_bB_lo, alpha_bB_hi | loop gain in band B at acc_lo and acc_hi |
| bw_bB_lo_100mhz, ... | -3 dB bandwidth there, MHz, at 100 and 200 MHz |
| bw_max_pct | largest bandwidth over every band, end and reference, % of f_ref |
| accept_bB_lo_mhz, accept_bB_hi_mhz | references band B accepts, MHz |
| acceptance_overlap_pct | least overlap of adjacent acceptance windows, % |
| fit_cpu_s | CPU seconds of the fit's ngspice runs |
| cpu_s | CPU seconds of the whole bench, fit and logic runs |
| lock_time_us | valid reference to lock, once per reference |
| ref_loss_flag_us | last reference edge at the pin to the loss flag, once per reference: the model's flag time from its last edge plus rx_stop_delay_ns |
| ref_loss_flag_model_us | the model's flag time from the last edge the line sees |
| rx_stop_delay_ns | pin's last rise to the receiver's last rise after a stop, worst of high, low and mid (design review, LR10) |
| preset_level_v | vctl with preset held, from the fit's preset run (design review, LR8) |
| two_period_margin_b0_200mhz_ns, _bB_ns, _entry_bB_ns, _min_ns | period less the line delay at the preset level: band 0 at 200 MHz, band B at its lowest accepted reference, band B at the lowest reference band B-1 accepts, the least |
| timeout_delay_up_ps, timeout_delay_dn_ps | a pulse without its partner lasts D/8 plus this (design review, LR9) |
| capped_dn_ps_model | the model's capped DN pulse at 200 MHz, D/8 plus timeout_delay_dn_ps, beside the pdcp bench's capped_dn_ps |
| detector_skew_ps | pd_fb after tap8 less pd_ref after tap0 in the fit's line run, so the detector sees the taps' error plus this |
| overlap_case_f_ref_mhz | reference of the cold start in the tightest overlap |
| overlap_case_locked, overlap_case_band, overlap_case_lock_time_us | its lock, band and lock time |
"""

import math
import os
import sys
import resource
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# The package model/ must come before this script, which has its name, wherever else the
# project's root or bench/ already stand on the path.
sys.path[:] = ([str(ROOT)] + [p for p in sys.path if Path(p or ".").resolve() not in (HERE, ROOT)]
               + [str(HERE)])

import numpy  # noqa: E402

import corner as corner_check  # noqa: E402
import netlist_count  # noqa: E402
from model import fit  # noqa: E402
from model.kaomul_model import interpolate, two_period_margins  # noqa: E402

# bench/line.py puts bench/ first on the path, so it comes after the package.
import line  # noqa: E402

REFERENCES_MHZ = (100, 200)
LEAVES = ("kaomul_vcdl", "kaomul_pdcp", "kaomul_bias", "kaomul_ring")
ENDS = (("lo", "acc_lo"), ("hi", "acc_hi"))


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# loop gain

def _row(params, table, band):
    grid = numpy.asarray(params.vctl, float)
    row = numpy.asarray(getattr(params, table)[band], float)
    if row.shape != grid.shape:
        raise ValueError(f"{table}[{band}] does not match the vctl grid")
    return grid, row


def delay_slope(params, band, v):
    """Line delay's fall per volt of vctl at v, ns/V, from the table's gradient."""
    grid, delay = _row(params, "delay_ns", band)
    if not grid[0] <= v <= grid[-1]:
        raise ValueError(f"vctl {v} V is off the grid")
    return float(numpy.interp(v, grid, -numpy.gradient(delay, grid)))


def alpha(params, band, v):
    """Loop gain at v: the larger pump gain, V per ns of error, times the delay slope."""
    gains = [float(numpy.interp(v, *_row(params, table, band)))
             for table in ("up_v_per_ns", "dn_v_per_ns")]
    return max(gains) * delay_slope(params, band, v)


def bandwidth_mhz(a, f_ref_mhz):
    """-3 dB bandwidth of e[n+1] = (1 - a) e[n]: cos(2 pi f / f_ref) = 1 - a^2 / (2 (1 - a)).

    A gain of 0.83 or more has no -3 dB point below f_ref/2, and gives f_ref/2.
    """
    if not 0 < a < 2:
        raise ValueError(f"loop gain {a} is outside 0 to 2")
    if not f_ref_mhz > 0:
        raise ValueError(f"reference {f_ref_mhz} MHz is not positive")
    if a >= 1:
        return f_ref_mhz / 2
    c = 1 - a * a / (2 * (1 - a))
    return f_ref_mhz * math.acos(max(-1.0, c)) / (2 * math.pi)


def loop_figures(params):
    """[(name, value)] of loop gain and bandwidth per band, window end and reference."""
    figures, largest = [], 0.0
    for band in range(len(params.delay_ns)):
        for end, field in ENDS:
            a = alpha(params, band, getattr(params, field))
            figures.append((f"alpha_b{band}_{end}", a))
            for f_ref in REFERENCES_MHZ:
                bw = bandwidth_mhz(a, f_ref)
                figures.append((f"bw_b{band}_{end}_{f_ref}mhz", bw))
                largest = max(largest, 100 * bw / f_ref)
    figures.append(("bw_max_pct", largest))
    return figures


# acceptance windows

def accepted_spans(params):
    """{band: (low, high)} of the references in MHz whose lock point lies inside the
    acceptance window from either side, acc_lo to acc_hi less the hysteresis."""
    low, high = params.acc_lo, params.acc_hi - params.hysteresis
    if not params.vctl[0] <= low < high <= params.vctl[-1]:
        raise ValueError(f"acceptance window {low:.3f} to {high:.3f} V is empty or off the grid")
    spans = {}
    for band, delay in enumerate(params.delay_ns):
        slow, fast = (interpolate(params.vctl, delay, v) for v in (low, high))
        if not slow > fast > 0:
            raise ValueError(f"band {band} delay does not fall across the acceptance window")
        spans[band] = (1000.0 / slow, 1000.0 / fast)
    return spans


def tightest_overlap(spans):
    """(band, MHz): the lower band of the adjacent pair with the least overlap, and the
    middle of their common span (of the gap, where they leave one)."""
    line.least_overlap(spans)
    bands = sorted(spans)
    low = min(bands[:-1], key=lambda b: line.overlap_pct(spans[b], spans[b + 1]))
    a, b = spans[low], spans[low + 1]
    return low, (max(a[0], b[0]) + min(a[1], b[1])) / 2


def check_netlist(path):
    """Every leaf the fit runs holds transistors, and the netlist no ideal element."""
    netlist_count.check_ip(netlist_count.read_subckts([Path(path).read_text()]), LEAVES)


def main():
    started = time.monotonic()
    try:
        corner, vdd = corner_check.corner_from_env()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        check_netlist(netlist)
    except (ValueError, KeyError, OSError) as error:
        fail(str(error))

    try:
        params = fit.fit(header, netlist, work, corner, vdd)
        cpu = fit.read_cpu(work)
    except fit.FitError as error:
        fail(f"fit: {error}")
    params.save(work / "params.json")

    for name, value in loop_figures(params):
        print(f"{name} = {value:.4f}")
    try:
        spans = accepted_spans(params)
        pair, f_overlap = tightest_overlap(spans)
    except ValueError as error:
        fail(f"acceptance windows: {error}")
    for band, (low, high) in spans.items():
        print(f"accept_b{band}_lo_mhz = {low:.2f}")
        print(f"accept_b{band}_hi_mhz = {high:.2f}")
    print(f"acceptance_overlap_pct = {line.least_overlap(spans):.2f}")
    print(f"fit_cpu_s = {cpu:.1f}")
    print(f"preset_level_v = {params.preset_v:.4f}")
    for name, value in two_period_margins(params):
        print(f"{name} = {value:.4f}")
    print(f"timeout_delay_up_ps = {params.timeout_up_ns * 1e3:.1f}")
    print(f"timeout_delay_dn_ps = {params.timeout_dn_ns * 1e3:.1f}")
    print(f"capped_dn_ps_model = {625.0 + params.timeout_dn_ns * 1e3:.1f}")
    print(f"rx_stop_delay_ns = {params.rx_stop_delay_ns:.3f}")
    print(f"detector_skew_ps = {params.detector_skew_ps:.2f}")

    try:
        from tb import runner
    except ImportError as error:
        fail(f"the logic's runner cannot be loaded: {error}")
    for f_ref in REFERENCES_MHZ:
        try:
            result = runner.cold_start(params, f_ref, work / f"cold_{f_ref}mhz")
        except (runner.SimulationError, KeyError, ValueError) as error:
            fail(f"cold start at {f_ref} MHz: {error}")
        if not result.get("locked"):
            print(f"cold start at {f_ref} MHz did not lock, no lock time")
        else:
            print(f"lock_time_us = {result['lock_time_us']:.3f}")
            print(f"lock_time_us_{f_ref}mhz = {result['lock_time_us']:.3f}")
        flag = result.get("ref_loss_flag_us")
        if flag is None:
            print(f"cold start at {f_ref} MHz raised no reference-loss flag")
        else:
            print(f"ref_loss_flag_model_us = {result['ref_loss_flag_model_us']:.3f}")
            print(f"ref_loss_flag_us = {flag:.3f}")
            print(f"ref_loss_flag_us_{f_ref}mhz = {flag:.3f}")

    # A reference both bands of the tightest pair accept, from reset
    f_case = round(f_overlap, 2)
    try:
        result = runner.cold_start(params, f_case, work / "cold_overlap")
    except (runner.SimulationError, KeyError, ValueError) as error:
        fail(f"cold start at {f_case} MHz: {error}")
    print(f"cold start in the overlap of bands {pair} and {pair + 1}")
    print(f"overlap_case_f_ref_mhz = {f_case:.2f}")
    print(f"overlap_case_locked = {int(bool(result.get('locked')))}")
    if result.get("locked"):
        print(f"overlap_case_band = {result['band']}")
        print(f"overlap_case_lock_time_us = {result['lock_time_us']:.3f}")
    else:
        print(f"cold start at {f_case} MHz did not lock, no lock time")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")


if __name__ == "__main__":
    main()
