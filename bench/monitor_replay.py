"""The frequency monitor's RTL replayed in Icarus on the clock edges of a transistor run.

The run records ref_clk, clk_div8 and clk_ring. Their crossings of vdd/2 become an edge file,
the monitor's reset is pulsed in the same file, and tb/monitor_replay.sv runs the RTL on it.
"""

import re
import subprocess
from pathlib import Path

import numpy

import measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/monitor_replay.sv", "rtl/kaomul_monitor.sv", "rtl/kaomul_sync.sv",
           "rtl/kaomul_rst_sync.sv"]
SIGNALS = ("clk_ring", "rst_n", "ref_clk", "presc_clk")
RESET_PS = 1000

RE_EVENT = re.compile(r"^(held|ring) (\d+) ([01xz]) ([01xz]{8})$")
RE_END = re.compile(r"^replay end (\d+)$")


class ReplayError(RuntimeError):
    """The edges could not be written, compiled, replayed or read back."""


def levels(t, v, level):
    """[(time s, 0 or 1)] of a clock: its level at the start, then every crossing of level."""
    t = numpy.asarray(t, float)
    v = numpy.asarray(v, float)
    measure._waveform(t, v)
    times, rising = measure._state_changes(t, v, level)
    changes = [(float(t[0]), int(v[0] >= level))]
    for at, up in zip(times, rising):
        if int(up) == changes[-1][1]:
            kind = "rising" if up else "falling"
            raise ReplayError(f"two {kind} crossings in a row at {at:.4g} s")
        changes.append((float(at), int(up)))
    return changes


def edge_lines(clocks, release_s):
    """Lines of the edge file. clocks maps clk_ring, ref_clk and presc_clk to their levels()
    lists. rst_n falls RESET_PS before release_s and rises at release_s."""
    missing = [name for name in SIGNALS if name != "rst_n" and name not in clocks]
    if missing:
        raise ReplayError("no edges for " + " ".join(missing))
    release_ps = int(round(release_s * 1e12))
    if release_ps <= RESET_PS:
        raise ReplayError(f"reset release at {release_ps} ps leaves no reset pulse")
    events = [(release_ps - RESET_PS, 1, 0), (release_ps, 1, 1)]
    for name, changes in clocks.items():
        if name not in SIGNALS or name == "rst_n":
            raise ReplayError(f"unknown clock {name}")
        index = SIGNALS.index(name)
        events += [(int(round(at * 1e12)), index, level) for at, level in changes]
    events.sort()
    return [f"{at} {index} {level}" for at, index, level in events]


def compile_replay(work):
    """The replay bench, compiled once into work."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = work / "monitor_replay.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-s", "monitor_replay", "-o", str(out),
                          *[str(ROOT / source) for source in SOURCES]],
                         capture_output=True, text=True)
    if run.returncode != 0 or not out.exists():
        raise ReplayError(f"iverilog failed: {run.stderr.strip() or run.stdout.strip()}")
    return out


def parse(text, release_s):
    """Counts published after the reset release, as {"held": [...], "ring": [...]}."""
    release_ps = int(round(release_s * 1e12))
    counts = {"held": [], "ring": []}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("replay error"):
            raise ReplayError(line)
        if RE_END.match(line):
            ended = True
            continue
        match = RE_EVENT.match(line)
        if not match:
            raise ReplayError(f"unparsed line {line!r}")
        kind, at_ps, toggle, value = match.groups()
        if int(at_ps) <= release_ps:
            continue
        if "x" in toggle + value or "z" in toggle + value:
            raise ReplayError(f"{kind} count unknown at {at_ps} ps")
        counts[kind].append(int(value, 2))
    if not ended:
        raise ReplayError("the replay did not reach the end of its edges")
    return counts


def replay(t, waves, vdd, release_s, work):
    """Counts of the monitor run on the recorded clocks. waves maps clk_ring, ref_clk and
    presc_clk to voltages on the time base t."""
    work = Path(work)
    clocks = {name: levels(t, waves[name], vdd / 2) for name in SIGNALS if name != "rst_n"}
    edges = work / "monitor_edges.txt"
    work.mkdir(parents=True, exist_ok=True)
    edges.write_text("\n".join(edge_lines(clocks, release_s)) + "\n")
    program = compile_replay(work)
    run = subprocess.run(["vvp", "-n", str(program), f"+edges={edges}"],
                         capture_output=True, text=True, cwd=work)
    (work / "monitor_replay.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReplayError(f"vvp exited {run.returncode}")
    return parse(run.stdout, release_s)
