"""Electrical table of the datasheet, generated from a signoff run's figures.

Reads each configuration's rows (its own file and the files it includes) and the values that
signoff left in build/signoff/NAME/spec/values.csv, and writes an RST list table with every
row at each corner, its limit, its source and the run named on the command line.

    python3 tools/datasheet_table.py OUT.rst RUN_NAME CONFIG=BUILD_DIR [CONFIG=BUILD_DIR ...]

The written file says that it is generated and by what.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")

# Where a bench's figures come from, by the blocks it simulates
EXTRACTED = "kaomul_vcdl"


def load_config(path, root=ROOT):
    """The configuration with its includes, as (specs, benches)."""
    data = tomllib.loads((root / path).read_text())
    specs, benches = [], {}
    include = data.get("include")
    for name in [include] if isinstance(include, str) else (include or []):
        more_specs, more_benches = load_config(name, root)
        specs += more_specs
        benches.update(more_benches)
    specs += data.get("spec", [])
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    return specs, benches


def source(bench_name, benches):
    """Model, logic, flow, extracted line or schematic, from the bench's blocks."""
    if bench_name == "model":
        return "model"
    if bench_name == "logic":
        return "RTL around the model"
    if bench_name == "flow":
        return "routed logic"
    bench = benches.get(bench_name)
    if bench is None:
        raise ValueError(f"no bench {bench_name}")
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    return "extracted line" if EXTRACTED in cells else "schematic"


def corner_of(where):
    """The corner at the head of a values.csv 'where' field."""
    head = where.replace(",", " ").split()[0] if where.strip() else ""
    if head not in CORNERS:
        raise ValueError(f"unreadable corner in {where!r}")
    return head


def read_values(path):
    """{row: {corner: [values]}} from a values.csv; a garbled line fails."""
    text = Path(path).read_text()
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise ValueError(f"{path}: not a values table")
    values = {}
    for line in rows[1:]:
        if len(line) < 3:
            raise ValueError(f"{path}: short line {line}")
        row, where, value = line[0], line[1], float(line[2])
        values.setdefault(row, {}).setdefault(corner_of(where), []).append(value)
    return values


def worst(spec, numbers):
    """The figure that decides the row at one corner: the greatest against a lone max, the
    least against a lone min, the range against both."""
    low, high = min(numbers), max(numbers)
    if "max" in spec and "min" not in spec:
        return high, f"{high:.5g}"
    if "min" in spec and "max" not in spec:
        return low, f"{low:.5g}"
    return None, f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def met(spec, numbers):
    ok = True
    if "max" in spec:
        ok = ok and max(numbers) <= spec["max"]
    if "min" in spec:
        ok = ok and min(numbers) >= spec["min"]
    return ok


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def table_rows(config, build, root=ROOT):
    """One list of cells per row of the configuration."""
    specs, benches = load_config(config, root)
    values = read_values(Path(build) / "spec" / "values.csv")
    name = Path(config).stem
    out = []
    for spec in specs:
        row = spec["name"]
        bench = spec["figure"].split(".")[0]
        cells = [f"{name}: {row}", spec.get("about", ""), limit_text(spec), spec.get("unit", "")]
        found = values.get(row, {})
        misses = []
        for corner in CORNERS:
            numbers = found.get(corner)
            if not numbers:
                cells.append("")
                continue
            _, text = worst(spec, numbers)
            if spec.get("statistic"):
                text += f" ({spec['statistic']} of {spec.get('samples', '')} samples)"
            elif spec.get("samples"):
                text += f" (worst of {spec['samples']} samples)"
            cells.append(text)
            if not met(spec, numbers):
                misses.append(corner)
        if not found:
            status = "no figure"
        elif misses:
            status = ("missed at " + ", ".join(misses)) + (" (stretch)" if spec.get("stretch") else "")
        else:
            status = "met"
        cells += [source(bench, benches), status]
        out.append(cells)
    return out


HEADER = ("row", "condition", "limit", "unit", "tt", "ss", "ff", "source", "status")


def render(rows, run, generator="tools/datasheet_table.py"):
    lines = [f".. Generated by {generator} from the figures of run {run}. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for number, cells in enumerate([HEADER] + rows):
        for index, cell in enumerate(cells):
            mark = "   * - " if index == 0 else "     - "
            lines.append(mark + (str(cell) if str(cell) else " "))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    out, run = argv[1], argv[2]
    rows = []
    for pair in argv[3:]:
        config, _, build = pair.partition("=")
        if not build:
            raise SystemExit(f"expected CONFIG=BUILD_DIR, got {pair}")
        rows += table_rows(config, build)
    Path(out).write_text(render(rows, run))


if __name__ == "__main__":
    main(sys.argv)
