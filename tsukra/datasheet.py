"""Electrical characteristics table of the datasheet, from whole sign-off runs (make datasheet-table)."""

import argparse
import csv
import datetime
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tsukra.fit import MeasurementError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
MISSING = "not in the run"
TYPICAL_CORNER = "tt"
MODEL_BENCHES = {"model"}
MODEL_COMPARISONS = {"model.gain_error_pct"}


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    samples: int


@dataclass
class Point:
    corner: str
    where: str
    value: float
    netlist: str


@dataclass
class Run:
    config: Path
    folder: Path
    name: str
    rows: list
    corners: list
    extracted: list
    points: dict
    date: str


def load_config(path, seen=None):
    """The configuration's tables, with its includes first."""
    path = Path(path)
    seen = seen or set()
    if path.resolve() in seen:
        raise MeasurementError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    merged = {"spec": [], "corner": [], "cell": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(name, seen)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += data.get(key, [])
    merged["name"] = data.get("name", path.stem)
    return merged


def spec_rows(config):
    rows = []
    for entry in config["spec"]:
        if "name" not in entry or "figure" not in entry:
            raise MeasurementError(f"a [[spec]] row lacks its name or figure: {entry}")
        rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"),
                        entry.get("max"), bool(entry.get("stretch", False)), int(entry.get("samples", 0))))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise MeasurementError("a [[spec]] row name appears twice")
    return rows


def read_values(path, rows, corners):
    """Points of each row in a run's values.csv; a line that cannot be read fails."""
    units = {row.name: row.unit for row in rows}
    points = {}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise MeasurementError(f"{path} does not start with the columns {','.join(COLUMNS)}")

    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: expected {len(COLUMNS)} fields: {line}")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: value {text!r} is not finite")
        if name not in units:
            raise MeasurementError(f"{path}:{number}: row {name} is not in the configuration")
        if unit != units[name]:
            raise MeasurementError(f"{path}:{number}: unit {unit!r} where {name} is in {units[name]!r}")
        corner = where.split(" ", 1)[0]
        if corner not in corners:
            raise MeasurementError(f"{path}:{number}: corner {corner!r} is not in the configuration")
        points.setdefault(name, []).append(Point(corner, where, value, netlist))
    return points


def extracted_cells(config, folder):
    """Cells that the run simulated from the project's own extraction, from its netlists folder."""
    cells = []
    for cell in config["cell"]:
        if "extracted" not in cell:
            continue
        netlists = Path(folder) / "netlists"
        if (netlists / f"{cell['name']}.spice").is_file():
            cells.append(cell["name"])
        elif not (netlists / f"{cell['name']}.schematic.spice").is_file():
            raise MeasurementError(f"{netlists} does not show which netlist of {cell['name']} was simulated")
    return cells


def load_run(config_path, folder, date=None):
    config = load_config(config_path)
    rows = spec_rows(config)
    corners = [corner["name"] for corner in config["corner"]]
    values = Path(folder) / "spec" / "values.csv"
    points = read_values(values, rows, corners)
    if date is None:
        stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
        date = stamp.strftime("%Y-%m-%d")
    return Run(Path(config_path), Path(folder), config["name"], rows, corners,
               extracted_cells(config, folder), points, date)


def number(value, digits=4):
    """Four significant digits, trailing zeros kept; whole numbers as they are."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:#.{digits}g}"
    return (text if "e" not in text else f"{value:.0f}").rstrip(".")


def outside(row, value):
    return (row.low is not None and value < row.low) or (row.high is not None and value > row.high)


def shown(value, row=None):
    """A value outside its limit keeps the digits that show it outside."""
    digits = 4
    while row is not None and outside(row, value) and not outside(row, float(number(value, digits))) \
            and digits < 12:
        digits += 1
    return number(value, digits)


def exact(value):
    return str(int(value)) if value == int(value) else f"{value:.10g}"


def place(where):
    """'fast_hot temp=80 vdd=1.62' as 'fast_hot, 80 C, 1.62 V'."""
    corner, _, rest = where.partition(" ")
    words = [corner]
    tokens = rest.split()
    index = 0
    while index < len(tokens):
        key, separator, value = tokens[index].partition("=")
        if separator and key == "temp":
            words.append(f"{value} C")
        elif separator and key == "vdd":
            words.append(f"{value} V")
        elif separator:
            words.append(f"{key} {value}")
        elif index + 1 < len(tokens):
            words.append(f"{key} {tokens[index + 1]}")
            index += 1
        else:
            words.append(key)
        index += 1
    return ", ".join(words)


def extreme(points, pick, row=None):
    """The least or greatest value and where it stands; a value shared by several points says how many."""
    value = pick(point.value for point in points)
    holders = [point for point in points if point.value == value]
    if len(holders) == len(points):
        return shown(value, row)
    if len(holders) > 1:
        corners = {point.corner for point in holders}
        shared = f"{corners.pop()}, " if len(corners) == 1 else ""
        return f"{shown(value, row)} ({shared}{len(holders)} points)"
    return f"{shown(value, row)} ({place(holders[0].where)})"


def typical(points):
    values = [point.value for point in points if point.corner == TYPICAL_CORNER]
    if not values:
        return "none at tt"
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit(row):
    if row.low is not None and row.high is not None:
        text = exact(row.low) if row.low == row.high else f"{exact(row.low)} to {exact(row.high)}"
    elif row.low is not None:
        text = f"at least {exact(row.low)}"
    elif row.high is not None:
        text = f"at most {exact(row.high)}"
    else:
        text = "none"
    return text + (", stretch" if row.stretch else "")


def source(run, row, points):
    netlists = {point.netlist for point in points}
    words = []
    for netlist in sorted(netlists):
        if netlist == "layout":
            words.append("extracted layout")
        elif netlist == "schematic":
            words.append("schematic" + "".join(f", extracted {cell}" for cell in run.extracted))
        else:
            raise MeasurementError(f"row {row.name} comes from an unknown netlist {netlist!r}")
    text = "; ".join(words)
    if row.figure in MODEL_COMPARISONS:
        text = f"model against the {text}"
    elif row.figure.split(".", 1)[0] in MODEL_BENCHES:
        text = f"model, from block simulations of the {text}"
    return text


def status(row, points):
    missed = sum(outside(row, point.value) for point in points)
    if not missed:
        return "met"
    text = "missed" if missed == len(points) else f"missed at {missed} of {len(points)} points"
    return text + (", stretch" if row.stretch else "")


def line(run, row):
    points = run.points.get(row.name)
    name = row.name + (f" ({row.samples} samples)" if row.samples else "")
    if not points:
        return [name, limit(row), MISSING, MISSING, MISSING, row.unit, "0", MISSING, run.name, MISSING]
    return [name, limit(row), extreme(points, min, row), typical(points), extreme(points, max, row), row.unit,
            str(len(points)), source(run, row, points), run.name, status(row, points)]


def table(runs, commit):
    header = ["Row", "Limit", "Min", "Typical", "Max", "Unit", "Points", "Source", "Run", "Status"]
    widths = [16, 10, 13, 10, 13, 6, 5, 12, 6, 9]
    described = "; ".join(
        f"``signoff run {run.config}`` in {run.folder}, values written {run.date}" for run in runs)
    lines = [
        ".. generated by tsukra/datasheet.py (make datasheet-table), not edited by hand",
        "",
        f"Generated by tsukra/datasheet.py from the runs of commit {commit}: {described}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: " + " ".join(str(width) for width in widths),
        "",
    ]
    body = [header] + [line(run, row) for run in runs for row in run.rows]
    for cells in body:
        # a lone punctuation cell such as "%" would read as a section line
        cells = [f"\\{cell}" if cell and not any(c.isalnum() for c in cell) else cell for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsukra.datasheet")
    parser.add_argument("--commit", required=True, help="commit of the runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("runs", nargs="+", metavar="CONFIG=RUN")
    arguments = parser.parse_args(argv)
    if not arguments.commit.strip():
        parser.error("--commit is empty")

    runs = []
    for pair in arguments.runs:
        config, separator, folder = pair.partition("=")
        if not separator:
            parser.error(f"{pair} is not CONFIG=RUN")
        runs.append(load_run(config, folder))
    Path(arguments.out).write_text(table(runs, arguments.commit.strip()))
    missing = sum(row.name not in run.points for run in runs for row in run.rows)
    print(f"wrote {arguments.out}, {missing} rows not in the run")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"datasheet table failed: {error}", file=sys.stderr)
        sys.exit(1)
