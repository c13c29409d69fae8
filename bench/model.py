"""model bench: the loop model fitted at this corner, its loop gain, and a cold start.

model/fit.py measures the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and fits the
model's parameters. The bench prints, per band and acceptance-window end, the loop gain and
the -3 dB bandwidth at both references, then runs the model with the logic from reset at
100 and 200 MHz (tb/runner.py) and prints the lock time and the reference-loss flag time.
It writes the fitted parameters as JSON to params.json in its folder, and with
KAOMUL_PARAMS_OUT set also there.

| figure | meaning |
|---|---|
| alpha_bB_lo, alpha_bB_hi | loop gain in band B at acc_lo and acc_hi |
| bw_bB_lo_100mhz, ... | -3 dB bandwidth there, MHz, at 100 and 200 MHz |
| bw_max_pct | largest bandwidth over every band, end and reference, % of f_ref |
| fit_cpu_s | CPU seconds of the fit's ngspice runs |
| lock_time_us | valid reference to lock, once per reference |
| ref_loss_flag_us | last reference edge to the loss flag, once per reference |
"""

import math
import os
import sys
import time
from dataclasses import replace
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
    out = os.environ.get("KAOMUL_PARAMS_OUT")
    if out:
        replace(params, source=params.source + ", written by make nominal").save(out)

    for name, value in loop_figures(params):
        print(f"{name} = {value:.4f}")
    print(f"fit_cpu_s = {cpu:.1f}")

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
            print(f"ref_loss_flag_us = {flag:.3f}")
            print(f"ref_loss_flag_us_{f_ref}mhz = {flag:.3f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    main()
