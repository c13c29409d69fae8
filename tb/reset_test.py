"""Icarus reset test of the logic.

Compiles tb/reset/tb_reset.sv with the logic's sources, runs it and counts
the output bits that are X or Z in any of its checks (in reset with static
inputs, in reset with clocks running, after release).
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb" / "reset" / "tb_reset.sv"
PHASES = ("reset_static", "reset_clocks", "released")
OUTPUT_BITS = 20

RE_UNKNOWN = re.compile(r"^unknown (\w+) (\w+)\[(\d+)\] = ([xzXZ])$")
RE_CHECK = re.compile(r"^check (\w+) bits=(\d+) unknown=(\d+)$")


class ResetTestError(RuntimeError):
    """Compile, run or parse failure."""


def default_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetTestError("no sources in rtl/")
    return sources


def parse(text):
    """Unknown bits per phase from the bench's output, as {phase: [(port, bit)]}."""
    unknown = {}
    checked = {}
    begun = ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line == "reset_test begin":
            begun = True
            continue
        if line == "reset_test end":
            ended = True
            continue
        m = RE_UNKNOWN.match(line)
        if m and begun and not ended:
            unknown.setdefault(m.group(1), []).append((m.group(2), int(m.group(3))))
            continue
        m = RE_CHECK.match(line)
        if m and begun and not ended:
            phase, bits, count = m.group(1), int(m.group(2)), int(m.group(3))
            if bits != OUTPUT_BITS:
                raise ResetTestError(f"check {phase} covers {bits} bits, not {OUTPUT_BITS}")
            if count != len(unknown.get(phase, [])):
                raise ResetTestError(f"check {phase} count {count} disagrees with its lines")
            checked[phase] = count
            continue
        raise ResetTestError(f"unparsed line: {line!r}")
    if not (begun and ended):
        raise ResetTestError("bench output incomplete")
    missing = [p for p in PHASES if p not in checked]
    if missing or set(unknown) - set(checked):
        raise ResetTestError(f"checks missing: {missing}")
    return {p: unknown.get(p, []) for p in PHASES}


def count_unknown(phases):
    """Distinct output bits unknown in any check."""
    return len({bit for bits in phases.values() for bit in bits})


def run(workdir, sources=None, report=None):
    """Compile and run the bench in workdir; number of unknown output bits."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [Path(s) for s in (sources if sources is not None else default_sources())]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} not found")
    for src in [TB, *sources]:
        if not src.is_file():
            raise ResetTestError(f"missing source {src}")
    vvp = workdir / "tb_reset.vvp"
    comp = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(vvp), str(TB), *map(str, sources)],
        capture_output=True, text=True)
    if comp.returncode != 0:
        raise ResetTestError(f"compile failed:\n{comp.stdout}{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=workdir)
    (workdir / "tb_reset.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResetTestError(f"simulation failed:\n{sim.stdout}{sim.stderr}")
    phases = parse(sim.stdout)
    if report is not None:
        for phase, bits in phases.items():
            for port, bit in bits:
                report(f"unknown {phase} {port}[{bit}]")
    return count_unknown(phases)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=str(ROOT / "build" / "reset_test"))
    ap.add_argument("sources", nargs="*", help="logic sources, rtl/*.sv if none")
    args = ap.parse_args(argv)
    try:
        n = run(args.workdir, args.sources or None, report=print)
    except ResetTestError as err:
        print(f"reset_test failed: {err}", file=sys.stderr)
        return 1
    print(f"unknown_bits = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
