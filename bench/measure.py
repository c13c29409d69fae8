"""Waveform measurements on ngspice wrdata output.

Times are in seconds, voltages in volts, currents in amperes. Every function
raises ValueError on missing or garbled input.
"""

import os

import numpy as np

LOCK_CYCLES = 16


def read_wrdata(path, names):
    """Read a transient wrdata file holding the vectors `names` in that order.

    Both layouts are read. With wr_singlescale unset ngspice writes a time
    column before every vector (time v1 time v2 ...), and all time columns
    must agree. With wr_singlescale set it writes one time column (time v1 v2
    ...). A wr_vecnames header line is accepted and must match `names`.
    Returns (t, {name: array}).
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError(f"vector names must be unique and non-empty: {names}")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as f:
        lines = [line for line in f if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    try:
        [float(x) for x in header]
        header = None
    except ValueError:
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: header without data")
    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from None

    n = len(names)
    ncol = data.shape[1]
    if ncol == n + 1:
        expect = ["time"] + names
        t = data[:, 0]
        cols = data[:, 1:]
    elif ncol == 2 * n:
        expect = [x for name in names for x in ("time", name)]
        t = data[:, 0]
        if not all(np.array_equal(t, data[:, k]) for k in range(0, ncol, 2)):
            raise ValueError(f"{path}: time columns differ")
        cols = data[:, 1::2]
    else:
        raise ValueError(f"{path}: {ncol} columns do not fit {n} vectors")
    if header is not None and [h.lower() for h in header] != [e.lower() for e in expect]:
        raise ValueError(f"{path}: header {header} does not match {expect}")

    if len(t) < 2:
        raise ValueError(f"{path}: fewer than 2 time points")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if not np.all(np.diff(t) > 0):
        raise ValueError(f"{path}: time not strictly increasing")
    return t.copy(), {name: cols[:, k].copy() for k, name in enumerate(names)}


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"t and v must be 1-D of equal length: {t.shape} {v.shape}")
    if len(t) < 2:
        raise ValueError("fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time not strictly increasing")
    return t, v


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0:
        raise ValueError(f"{what}: need a 1-D list of edge times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what}: non-finite edge time")
    if not np.all(np.diff(edges) > 0):
        raise ValueError(f"{what}: edge times not strictly increasing")
    return edges


def _state_changes(t, v, level):
    """Times where v crosses level, in order, and whether each one rises.

    A sample equal to level counts as above it.
    """
    t, v = _waveform(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError(f"level not finite: {level}")
    above = v >= level
    i = np.nonzero(above[:-1] != above[1:])[0]
    times = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return times, above[i + 1]


def crossings(t, v, level, edge):
    """Linearly interpolated times where v crosses level, edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    times, rising = _state_changes(t, v, level)
    return times[rising] if edge == "rise" else times[~rising]


def pulse_widths(t, v, level):
    """(high_widths, low_widths), each from a crossing to the next one.

    Only whole pulses count, so the parts before the first and after the last
    crossing are dropped. Fewer than two crossings raise.
    """
    times, rising = _state_changes(t, v, level)
    if len(times) < 2:
        raise ValueError(f"{len(times)} crossings, no whole pulse")
    widths = np.diff(times)
    return widths[rising[:-1]], widths[~rising[:-1]]


def periods(t, v, level, edge="rise"):
    """Times between consecutive crossings of the same edge.

    Fewer than two such crossings raise.
    """
    times = crossings(t, v, level, edge)
    if len(times) < 2:
        raise ValueError(f"{len(times)} {edge} crossings, no whole period")
    return np.diff(times)


def phase_errors(tap8_rises, tap0_rises, offset):
    """e_k = tap8_rises[k] - tap0_rises[k + offset + 1].

    tap0_rises[k + offset] launched tap8_rises[k]. Negative e means the line is
    too short (tap8 early). Pairs run while both lists have edges.
    """
    tap8 = _edges(tap8_rises, "tap8")
    tap0 = _edges(tap0_rises, "tap0")
    if not isinstance(offset, (int, np.integer)) or offset < 0:
        raise ValueError(f"offset must be an integer >= 0, not {offset!r}")
    n = min(len(tap8), len(tap0) - offset - 1)
    if n < 1:
        raise ValueError("no tap8 edge has a following tap0 edge")
    tap8 = tap8[:n]
    if np.any(tap8 <= tap0[offset:offset + n]):
        raise ValueError("a tap8 edge precedes the tap0 edge that launched it")
    return tap8 - tap0[offset + 1:offset + 1 + n]


def average_power(t, i, vdd, t0, t1):
    """Mean of vdd * (-i) over [t0, t1], trapezoid rule.

    i is ngspice's current through the supply source, positive from its +
    node into the source, so a supply delivering power reads negative and
    yields positive power here. Reverse current lowers the mean.
    """
    t, i = _waveform(t, i)
    vdd, t0, t1 = float(vdd), float(t0), float(t1)
    if not np.isfinite(vdd):
        raise ValueError(f"vdd not finite: {vdd}")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0}, {t1}] empty or outside data [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    iw = np.concatenate([[np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]])
    charge = np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw))
    return -vdd * charge / (t1 - t0)


def locked_check(errors, vctl_values, tol_ps=50.0, tol_v=5e-3):
    """Lock over the last 16 cycles: every |e| <= tol_ps and vctl span < tol_v.

    errors in seconds, one vctl sample per error. Returns (locked, mean |e| of
    the last 16 in seconds).
    """
    e = np.asarray(errors, dtype=float)
    vctl = np.asarray(vctl_values, dtype=float)
    if e.ndim != 1 or vctl.shape != e.shape:
        raise ValueError(f"need one vctl sample per error: {e.shape} {vctl.shape}")
    if len(e) < LOCK_CYCLES:
        raise ValueError(f"{len(e)} cycles, lock needs {LOCK_CYCLES}")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(vctl))):
        raise ValueError("non-finite error or vctl sample")
    e = np.abs(e[-LOCK_CYCLES:])
    vctl = vctl[-LOCK_CYCLES:]
    locked = bool(np.all(e <= tol_ps * 1e-12) and np.ptp(vctl) < tol_v)
    return locked, float(np.mean(e))


def _last_errors(errors, what):
    """The last 16 errors, or ValueError naming what needed them."""
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or len(e) < LOCK_CYCLES:
        raise ValueError(f"{e.shape} errors, the {what} needs {LOCK_CYCLES}")
    if not np.all(np.isfinite(e)):
        raise ValueError("non-finite error")
    return e[-LOCK_CYCLES:]


def signed_mean(errors):
    """Mean of the last 16 errors with their sign, in the unit given."""
    return float(np.mean(_last_errors(errors, "mean")))


def drift_per_cycle(errors):
    """Least-squares slope of the last 16 errors, in their unit a cycle."""
    return float(np.polyfit(np.arange(LOCK_CYCLES), _last_errors(errors, "drift"), 1)[0])


def _window(t, v, t0, t1):
    """Samples of v inside [t0, t1] with interpolated end points."""
    t, v = _waveform(t, v)
    t0, t1 = float(t0), float(t1)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0}, {t1}] empty or outside data [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    vw = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return tw, vw


def high_in(t, v, level, t0, t1):
    """True if v reaches level anywhere in [t0, t1]."""
    level = float(level)
    if not np.isfinite(level):
        raise ValueError(f"level not finite: {level}")
    _, vw = _window(t, v, t0, t1)
    return bool(np.any(vw >= level))


def min_phases(t, v, level, t0, t1):
    """(shortest high phase, shortest low phase) with both edges inside [t0, t1].

    A window holding no whole high phase or no whole low phase raises.
    """
    tw, vw = _window(t, v, t0, t1)
    high, low = pulse_widths(tw, vw, level)
    if len(high) == 0 or len(low) == 0:
        raise ValueError(f"{len(high)} whole high and {len(low)} whole low phases in the window")
    return float(np.min(high)), float(np.min(low))
