"""Direct check of the jitter bench's sensitivities, outside CI (make jitter-check).

Reads a jitter bench run folder (jitter.json, header.spice, cells.spice, kicked.spice and
clean.txt) and runs, beside it:
- Linearity. The bench's kicked deck with every kick twice as large. The sensitivities read
  from it, per unit charge, are set against the bench's own.
- Noise. The line with vctl held behind its source resistance and loop capacitor (no loop)
  and driven by a clean reference, with a seeded gaussian current (trrandom) into the starved
  node x of both halves of D0 and S1 to S8, each of one-sided density S_w scaled by
  NOISE_SCALE**2, its sample held one time step TS, so sigma = sqrt(S_w / (2 TS)). S_w is the
  bench's white level at the node's edge. The rms of the tap_p8 edges' shift against the same
  deck without noise, over COUNTED cycles, is set against what the sensitivities predict for
  the same currents: 9 stages times the integral of Gamma^2 S_w / 2 over the cycle for each
  half. The sample rms of COUNTED edges is uncertain by about 1 / sqrt(2 COUNTED).

Prints name = number lines: linearity figures, jitter_direct_ps, jitter_isf_ps, their
difference in percent, the noise-free run's own spread and the CPU time of each run.
"""

import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy  # noqa: E402

import jitter  # noqa: E402
import measure  # noqa: E402

NOISE_STAGES = 9             # D0 and S1 to S8 reach tap_p8
COUNTED = 120
SETTLE_CYCLES = 6
NOISE_SCALE = 1.0            # amplitude against the .noise level
SEED = 7


def scaled_kicks(text, factor):
    """The deck with every kick source's current multiplied by factor."""
    def one(m):
        values = m.group(2).split()
        out = [v if i % 2 == 0 else f"{float(v) * factor:.6e}" for i, v in enumerate(values)]
        return f"{m.group(1)}pwl({' '.join(out)})"
    text, n = re.subn(r"^(Ik_\S+ \S+ \S+ )pwl\(([^)]*)\)", one, text, flags=re.M)
    if n == 0:
        raise jitter.BenchError("the kicked deck holds no kick source")
    return text


def linearity(result, runner, vdd):
    """{kind: (peak ratio, white ratio)} of the doubled kicks against the bench's run."""
    work = runner.work
    text = (work / "kicked.spice").read_text().replace("wrdata kicked.txt", "wrdata double.txt")
    runner.run("double", scaled_kicks(text, 2.0))
    clean = jitter.read(work / "clean.txt")
    double = jitter.read(work / "double.txt")
    period = result["period"]
    kinds = []
    for name, k in result["kicks"].items():
        kind = jitter.Kind(name, k["net"], "", k["cycles"], k["phases"], 2 * k["charge"])
        kinds.append(kind)
    line_kinds = [k for k in kinds if k.name in jitter.LINE_KINDS]
    comb_kinds = [k for k in kinds if k.name in jitter.COMB_KINDS]
    line_isf, comb_isf, _ = jitter.read_isf(clean, double, line_kinds, comb_kinds, vdd,
                                            len(result["edges"]), period)
    out = {}
    for name, (ph, g2) in line_isf.items():
        g1 = numpy.array(result["kinds"][name]["gamma"])
        out[name] = ratios(g1, g2)
    for name, edges in comb_isf.items():
        for e, rec in result["kinds"][name]["edges"].items():
            g1 = numpy.array(rec["gamma"])
            out[f"{name}_e{e}"] = ratios(g1, edges[int(e)][1])
    return out


def ratios(g1, g2):
    """(ratio of the peaks, ratio of the integrals of Gamma^2) of two sensitivities."""
    i = int(numpy.argmax(numpy.abs(g1)))
    return float(g2[i] / g1[i]), float(numpy.sum(g2 ** 2) / numpy.sum(g1 ** 2))


def noise_probes():
    return [f"xs[{s}]_xh{h}_x" for s in range(NOISE_STAGES) for h in ("p", "n")]


def noise_sigma(sw, ts):
    """Gaussian sample sigma of a current of one-sided density sw held ts each."""
    if not sw > 0 or not ts > 0:
        raise ValueError("density and sample time must be positive")
    return math.sqrt(sw / (2 * ts))


def predicted(result, scale):
    """Predicted tap_p8 rms, s, for the noise currents of the check."""
    total = 0.0
    for name in ("xp", "xn"):
        k = result["kinds"][name]
        pts = result["points"][name]
        sw = edge_level(pts, name) * scale ** 2
        tau = numpy.array(k["phase"])
        g = numpy.array(k["gamma"])
        white, _ = jitter.isf_integrals(tau, g, sw, 0.0)
        total += NOISE_STAGES * white
    return math.sqrt(total)


def edge_level(points, name):
    """White density at the bias point of the node's own edge."""
    edge = jitter.LINE_KINDS[name][1]
    found = [p["sw"] for p in points if p["edge"] == edge]
    if len(found) != 1:
        raise jitter.BenchError(f"{name}: {len(found)} bias points on its {edge} edge")
    return found[0]


def noise_decks(result, header, cells_text, work, vdd):
    period_ns = result["period"] * 1e9
    ts_ps = period_ns / jitter.STEPS_A_CYCLE * 1e3
    probes = noise_probes()
    netlist = work / "noise_probed.spice"
    netlist.write_text(jitter.probed_netlist(cells_text, probes))
    edges = jitter.set_vctl(jitter.drive_edges(SETTLE_CYCLES + COUNTED + 1, period_ns),
                            result["vlock"])
    waves = ("v(tap_p0)", "v(tap_p8)", "v(vctl)")
    decks = {}
    for name, scale in (("noise_on", NOISE_SCALE), ("noise_off", 0.0)):
        rows = ["* seeded white current at every starved node, one sample a time step"]
        for node in probes:
            half = "xp" if "_xhp_" in node else "xn"
            sigma = scale * noise_sigma(edge_level(result["points"][half], half), ts_ps * 1e-12)
            rows.append(f"In_{jitter.net(node)} vss {jitter.net(node)} dc 0 "
                        f"trrandom(2 {ts_ps:g}p 0 {sigma:.6e} 0)")
        text = jitter.line_run_deck(edges, vdd, header, str(netlist), f"{name}.txt", ts_ps,
                                    "\n".join(rows), probes, waves)
        text = text.replace("set num_threads=1\n", f"set num_threads=1\nset rndseed={SEED}\n", 1)
        decks[name] = text
    return decks, edges, waves


def direct(result, runner, header, vdd):
    work = runner.work
    decks, edges, waves = noise_decks(result, header, (work / "cells.spice").read_text(), work, vdd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        for job in [pool.submit(runner.run, n, d) for n, d in decks.items()]:
            job.result()
    t8 = {}
    for name in decks:
        t, w = measure.read_wrdata(str(work / f"{name}.txt"), waves)
        r = measure.crossings(t, w["v(tap_p8)"], vdd / 2, "rise")
        if len(r) != len(edges):
            raise jitter.BenchError(f"{name}: {len(r)} tap_p8 edges for {len(edges)} drive edges")
        t8[name] = r[SETTLE_CYCLES:SETTLE_CYCLES + COUNTED]
    shift = t8["noise_on"] - t8["noise_off"]
    drive = numpy.array([e.edge for e in edges])[SETTLE_CYCLES:SETTLE_CYCLES + COUNTED] * 1e-9
    floor = numpy.std(t8["noise_off"] - drive)
    return float(numpy.std(shift)), float(floor), len(shift)


def main():
    started = time.monotonic()
    if len(sys.argv) != 2:
        raise jitter.BenchError("usage: jitter_check.py RUN_FOLDER")
    work = Path(sys.argv[1]).resolve()
    result = json.loads((work / "jitter.json").read_text())
    if result["corner"] != "tt":
        raise jitter.BenchError(f"the check runs at tt, the folder is at {result['corner']}")
    vdd = float(result["vdd"])
    header = str(work / "header.spice")
    runner = jitter.Runner(work)

    for name, (peak, white) in linearity(result, runner, vdd).items():
        print(f"linearity_peak_ratio_{name} = {peak:.4f}")
        print(f"linearity_white_ratio_{name} = {white:.4f}")
    measured, floor, count = direct(result, runner, header, vdd)
    want = predicted(result, NOISE_SCALE)
    print(f"noise_scale = {NOISE_SCALE:g}")
    print(f"cycles_counted = {count}")
    print(f"jitter_direct_ps = {measured * 1e12:.4f}")
    print(f"jitter_isf_ps = {want * 1e12:.4f}")
    print(f"jitter_difference_pct = {100 * (measured / want - 1):.2f}")
    print(f"jitter_noise_free_spread_ps = {floor * 1e12:.4f}")
    print(f"sample_uncertainty_pct = {100 / math.sqrt(2 * count):.1f}")
    for name, cpu in runner.cpu.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (jitter.BenchError, ValueError, KeyError, OSError) as error:
        print(f"jitter check failed: {error}", file=sys.stderr)
        sys.exit(1)
