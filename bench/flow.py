"""flow bench: kaomul_logic through the stock ORFS flow, with its slack, route and size figures."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
RUN = ("sky130hd", "kaomul_logic", "base")
LOGS = WORK.joinpath("logs", *RUN)
REPORTS = WORK.joinpath("reports", *RUN)

# As CORNERS in flow/config.mk
CORNERS = ("slow", "fast")
POWER_CORNER = "slow"
PHYSICAL_CELLS = ("Fill cell", "Tap cell")

RE_SECTION = re.compile(r"^Corner: (\w+) (max|min)$")
RE_PATH_CORNER = re.compile(r"^Corner: (\w+)$")
RE_PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
RE_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
RE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
RE_CELL_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+\.\d+)$")
RE_POWER_TOTAL = re.compile(r"^Total(?:\s+(-?\d+\.\d+e[-+]\d+)){4}\s+\d+\.\d+%$")


class FlowError(RuntimeError):
    """A failed flow run, or a report missing, incomplete or unparsed."""


def corner_slacks(text):
    """Worst slack of each (corner, max|min) section of the corner report, in ns."""
    lines = text.splitlines()
    if not lines or lines[0] != "Check setup:":
        raise FlowError("corner report: no check_setup section")
    slacks = {}
    section = path_corner = path_type = None
    for number, line in enumerate(lines[1:], start=2):
        where = f"corner report line {number}"
        head = RE_SECTION.match(line)
        if head:
            section = (head.group(1), head.group(2))
            if section in slacks:
                raise FlowError(f"{where}: section {section} repeated")
            slacks[section] = None
            path_corner = path_type = None
            continue
        if section is None:
            if line.strip():
                raise FlowError(f"{where}: check_setup reports {line.strip()!r}")
            continue
        if line.startswith("Corner:"):
            match = RE_PATH_CORNER.match(line)
            if not match:
                raise FlowError(f"{where}: unparsed {line!r}")
            path_corner = match.group(1)
        elif line.startswith("Path Type:"):
            match = RE_PATH_TYPE.match(line)
            if not match:
                raise FlowError(f"{where}: unparsed {line!r}")
            path_type = match.group(1)
        elif "slack" in line:
            match = RE_SLACK.match(line)
            if not match:
                raise FlowError(f"{where}: unparsed {line!r}")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"{where}: slack {value} marked {match.group(2)}")
            if (path_corner, path_type) != section:
                raise FlowError(f"{where}: path of {path_corner} {path_type} in section {section}")
            slacks[section] = value if slacks[section] is None else min(slacks[section], value)
            path_corner = path_type = None
    empty = [key for key, value in slacks.items() if value is None]
    if empty:
        raise FlowError(f"corner report: no path in {empty}")
    return slacks


def worst_slack(slacks, delay, corners=CORNERS):
    """Worst slack over the corners for max (setup) or min (hold) paths."""
    missing = [corner for corner in corners if (corner, delay) not in slacks]
    if missing:
        raise FlowError(f"corner report: no {delay} section for {missing}")
    return min(slacks[(corner, delay)] for corner in corners)


def route_violations(text):
    """Detailed-route violations after the router's last pass."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = RE_VIOLATIONS.match(line.strip())
            if not match:
                raise FlowError(f"route log: unparsed {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("route log: no violation count")
    return counts[-1]


def cell_usage(text):
    """Count and area of each cell type in the last cell type report, Total included."""
    lines = text.splitlines()
    heads = [n for n, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not heads:
        raise FlowError("report log: no cell type report")
    rows = {}
    for line in lines[heads[-1] + 1:]:
        match = RE_CELL_ROW.match(line)
        if not match:
            raise FlowError(f"cell type report: unparsed {line!r}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
        if match.group(1) == "Total":
            break
    else:
        raise FlowError("cell type report: no Total")
    total = rows.pop("Total")
    if sum(count for count, _ in rows.values()) != total[0]:
        raise FlowError("cell type report: rows do not add up to Total")
    rows["Total"] = total
    return rows


def logic_cells(rows):
    """Count and area of the cells that carry logic, fill and tap cells left out."""
    missing = [name for name in PHYSICAL_CELLS if name not in rows]
    if missing:
        raise FlowError(f"cell type report: no {missing}")
    count, area = rows["Total"]
    for name in PHYSICAL_CELLS:
        count -= rows[name][0]
        area -= rows[name][1]
    return count, area


def total_power_mw(text, corner=POWER_CORNER):
    """Total power at one corner from the finish report's power section, in mW."""
    lines = text.splitlines()
    try:
        start = lines.index("finish report_power")
        start = lines.index(f"Corner: {corner}", start)
    except ValueError:
        raise FlowError(f"finish report: no power at corner {corner}") from None
    for line in lines[start + 1:]:
        if line.startswith("Corner:") or line.startswith("====="):
            break
        if line.startswith("Total"):
            match = RE_POWER_TOTAL.match(line)
            if not match:
                raise FlowError(f"finish report: unparsed {line!r}")
            return float(line.split()[4]) * 1e3
    raise FlowError(f"finish report: no total power at corner {corner}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run_flow(log):
    """Run the driver, its output to log; wall and CPU seconds."""
    if shutil.which("make") is None or not DRIVER.is_file():
        raise FlowError("make or flow/run.sh not found")
    WORK.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as out:
        code = subprocess.run([str(DRIVER)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code != 0:
        raise FlowError(f"flow exited {code}, see {log}")
    return wall, usage.ru_utime + usage.ru_stime


def main():
    log = WORK / "run.log"
    sources = {
        "corner": REPORTS / "6_corner_slack.rpt",
        "finish": REPORTS / "6_finish.rpt",
        "route": LOGS / "5_2_route.log",
        "report": LOGS / "6_report.log",
    }
    try:
        wall, cpu = run_flow(log)
        texts = {key: read(path) for key, path in sources.items()}
        slacks = corner_slacks(texts["corner"])
        setup = worst_slack(slacks, "max")
        hold = worst_slack(slacks, "min")
        violations = route_violations(texts["route"])
        count, area = logic_cells(cell_usage(texts["report"]))
        power = total_power_mw(texts["finish"])
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    record = os.environ.get("SIGNOFF_DIR")
    if record:
        for path in sources.values():
            shutil.copy(path, Path(record) / path.name)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'max')]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'min')]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {count}")
    print(f"cell_area_um2 = {area:.2f}")
    print(f"power_{POWER_CORNER}_mw = {power:.4f}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
