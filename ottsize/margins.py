import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ottsize.files import read_toml

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/rectifier.toml"
PENDING = "signoff/pending"
HEADER = ["row", "where", "value", "unit", "netlist"]

# the netlist that each set is held on, as signoff writes it in the netlist column
SETS = {"schematic": "schematic", "layout": "layout"}

# the plan holds the schematic to both benches at the 18 row points and names two project rows
SCHEMATIC_BENCHES = ("steady", "startup")
SCHEMATIC_INPUTS = (2.5, 3.0, 3.3)
SCHEMATIC_ROWS = ("one_conduction", "drive")

POINT = re.compile(r"(\S+) vdd=(\S+)(?: sample ([1-9][0-9]*))?")
CELL_POINT = re.compile(r"the bounding box of (\S+)")


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str | None = None
    vdd: float | None = None
    sample: int | None = None
    cell: str | None = None

    def __str__(self):
        if self.cell is not None:
            return f"the bounding box of {self.cell}"
        text = f"{self.corner} vdd={self.vdd}"
        return text if self.sample is None else f"{text} sample {self.sample}"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    samples: int
    corners: tuple
    inputs: tuple
    points: tuple

    @property
    def bench(self):
        return None if self.points and self.points[0].cell else self.figure.split(".", 1)[0]

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"min {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"max {self.maximum:g}")
        return " ".join(parts) + (f" {self.unit}" if self.unit else "")


@dataclass(frozen=True)
class Value:
    row: str
    point: Point
    value: float
    unit: str
    netlist: str
    source: str


@dataclass(frozen=True)
class Configuration:
    corners: tuple
    rows: tuple


@dataclass(frozen=True)
class Margin:
    row: Row
    point: Point | None
    value: float | None
    margin: float | None
    relative: float | None
    missed: tuple
    missing: tuple


def number(entry, key, path):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MarginError(f"{path}: row {entry.get('name')}: {key} = {value!r} is not a number")
    return float(value)


def add(merged, data, path):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key, []), list):
            merged.setdefault(key, []).extend(value)
        elif key in merged:
            raise MarginError(f"{path}: {key} is set in more than one included file")
        else:
            merged[key] = value


def load(path, root, chain):
    data = read_toml(path, MarginError, "configuration")
    included = data.pop("include", [])
    if isinstance(included, str):
        included = [included]
    merged = {}
    for name in included:
        target = root / name
        if target.resolve() in chain:
            raise MarginError(f"{path}: includes {name} in a loop")
        add(merged, load(target, root, chain | {target.resolve()}), target)
    add(merged, data, path)
    return merged


def read_row(entry, corners, cells, path):
    name = entry.get("name")
    figure = entry.get("figure")
    if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
        raise MarginError(f"{path}: a row has no name or no figure of the form BENCH.NAME")
    if "statistic" in entry:
        raise MarginError(f"{path}: row {name}: the margin reader judges every sample and has no statistic")
    minimum, maximum = number(entry, "min", path), number(entry, "max", path)
    if minimum is None and maximum is None:
        raise MarginError(f"{path}: row {name} has neither min nor max")
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise MarginError(f"{path}: row {name}: samples = {samples!r} is not a count")
    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise MarginError(f"{path}: row {name}: unit = {unit!r} is not a word")
    common = dict(name=name, figure=figure, minimum=minimum, maximum=maximum, unit=unit,
                  stretch=entry.get("stretch", False) is True, samples=samples)

    # a cell figure has one value, at its bounding box
    cell = figure.split(".", 1)[0]
    if cell in cells:
        return Row(**common, corners=(), inputs=(), points=(Point(cell=cell),))

    chosen = entry.get("corners", list(corners))
    unknown = [corner for corner in chosen if corner not in corners]
    if unknown:
        raise MarginError(f"{path}: row {name} names corners that the configuration lacks: {', '.join(unknown)}")
    at = entry.get("at", {})
    if set(at) - {"vdd"}:
        raise MarginError(f"{path}: row {name}: the margin reader reads only vdd in at, not {', '.join(sorted(set(at) - {'vdd'}))}")
    inputs = at.get("vdd")
    if inputs is not None and not isinstance(inputs, list):
        inputs = [inputs]
    points = []
    for corner in chosen:
        for vdd in inputs if inputs is not None else [corners[corner]]:
            if isinstance(vdd, bool) or not isinstance(vdd, (int, float)):
                raise MarginError(f"{path}: row {name}: vdd {vdd!r} is not a number")
            if samples:
                points += [Point(corner, float(vdd), sample) for sample in range(1, samples + 1)]
            else:
                points.append(Point(corner, float(vdd)))
    used = tuple(dict.fromkeys(point.vdd for point in points))
    return Row(**common, corners=tuple(chosen), inputs=used, points=tuple(points))


def read_configuration(path=CONFIGURATION, root=ROOT):
    """The corners and rows of a signoff configuration together with the files that it includes."""
    root = Path(root)
    path = root / path
    data = load(path, root, {path.resolve()})
    corners = {}
    for entry in data.get("corner", []):
        if not isinstance(entry.get("name"), str):
            raise MarginError(f"{path}: a corner has no name")
        corners[entry["name"]] = entry.get("vdd")
    if not corners:
        raise MarginError(f"{path}: no [[corner]] entries, in the file or its includes")
    cells = {entry.get("name") for entry in data.get("cell", [])}
    rows = [read_row(entry, corners, cells, path) for entry in data.get("spec", [])]
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MarginError(f"{path}: rows listed twice: {', '.join(twice)}")
    if not rows:
        raise MarginError(f"{path}: no [[spec]] rows, in the file or its includes")
    return Configuration(corners=tuple(corners), rows=tuple(rows))


def members(configuration, name):
    """The rows of a named set, in the order of the configuration."""
    if name not in SETS:
        raise MarginError(f"no set {name}; the sets are {', '.join(SETS)}")
    rows = [row for row in configuration.rows if not row.stretch]
    if name == "layout":
        return rows
    absent = set(SCHEMATIC_ROWS) - {row.name for row in rows}
    if absent:
        raise MarginError(f"the configuration has no row {', '.join(sorted(absent))}, which the plan holds on the schematic")
    return [row for row in rows
            if row.name in SCHEMATIC_ROWS
            or (row.bench in SCHEMATIC_BENCHES and not row.samples
                and set(row.corners) == set(configuration.corners)
                and sorted(row.inputs) == sorted(SCHEMATIC_INPUTS))]


def parse_where(where):
    match = POINT.fullmatch(where)
    if match:
        try:
            vdd = float(match.group(2))
        except ValueError:
            return None
        sample = match.group(3)
        return Point(match.group(1), vdd, int(sample) if sample else None)
    match = CELL_POINT.fullmatch(where)
    return Point(cell=match.group(1)) if match else None


def read_values(paths):
    """Every value of signoff's spec/values.csv files, in file order."""
    values, seen = [], {}
    for path in map(Path, paths):
        if not path.is_file():
            raise MarginError(f"values file not found: {path}")
        try:
            lines = list(csv.reader(path.read_text().splitlines()))
        except (OSError, UnicodeDecodeError, csv.Error) as problem:
            raise MarginError(f"{path}: cannot be read: {problem}") from None
        if not lines or lines[0] != HEADER:
            raise MarginError(f"{path}: the first line is not {','.join(HEADER)}")
        for line, fields in enumerate(lines[1:], start=2):
            source = f"{path}:{line}"
            if len(fields) != len(HEADER):
                raise MarginError(f"{source}: {len(fields)} columns where values.csv has {len(HEADER)}")
            row, where, text, unit, netlist = fields
            if not row or not netlist:
                raise MarginError(f"{source}: no row or no netlist")
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MarginError(f"{source}: {row} at {where}: {text!r} is not a number")
            point = parse_where(where)
            if point is None:
                raise MarginError(f"{source}: {row}: {where!r} is neither CORNER vdd=V, CORNER vdd=V sample N "
                                  "nor the bounding box of CELL")
            key = (row, point, netlist)
            if key in seen:
                raise MarginError(f"{source}: a second value of {row} at {where} on the {netlist} netlist, "
                                  f"after {seen[key]}")
            seen[key] = source
            values.append(Value(row, point, value, unit, netlist, source))
    return values


def point_margin(row, value):
    """Signed margin of one value, positive when met, and the limit that it is taken against."""
    # signoff fails a figure that meets a lone max only by being negative, so it counts as missed
    if row.minimum is None and value < 0:
        return value, row.maximum
    sides = []
    if row.minimum is not None:
        sides.append((value - row.minimum, row.minimum))
    if row.maximum is not None:
        sides.append((row.maximum - value, row.maximum))
    return min(sides, key=lambda side: side[0])


def worst(rows, values, netlist):
    """Worst point and margin of each row from the values of one netlist, by row name.

    Values of other netlists, of other rows and at points that a row does not hold are left out.
    A row's missing tuple holds its points without a value, and its missed tuple the points past a limit.
    """
    held = {row.name: row for row in rows}
    found = {row.name: {} for row in rows}
    for entry in values:
        row = held.get(entry.row)
        if entry.netlist != netlist or row is None or entry.point not in row.points:
            continue
        if entry.point in found[row.name]:
            raise MarginError(f"{entry.source}: a second value of {row.name} at {entry.point}")
        if entry.unit != row.unit:
            raise MarginError(f"{entry.source}: {row.name} is in {entry.unit or 'no unit'}, "
                              f"the row in {row.unit or 'no unit'}")
        found[row.name][entry.point] = entry.value

    result = {}
    for row in rows:
        best = None
        missed = []
        for point, value in found[row.name].items():
            margin, limit = point_margin(row, value)
            if margin < 0:
                missed.append(point)
            if best is None or margin < best[2]:
                best = (point, value, margin, limit)
        missing = tuple(point for point in row.points if point not in found[row.name])
        if best is None:
            result[row.name] = Margin(row, None, None, None, None, (), missing)
            continue
        point, value, margin, limit = best
        relative = margin / abs(limit) if limit else None
        result[row.name] = Margin(row, point, value, margin, relative, tuple(missed), missing)
    return result


def read_pending(path=ROOT / PENDING):
    """Keys and reasons of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"pending list not found: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise MarginError(f"{path}: cannot be read: {problem}") from None
    pending = {}
    for line, content in enumerate(text.splitlines(), start=1):
        content = content.strip()
        if not content or content.startswith("#"):
            continue
        parts = content.split(None, 1)
        if len(parts) != 2:
            raise MarginError(f"{path}:{line}: {parts[0]} has no reason")
        pending[parts[0]] = parts[1]
    return pending


def row_margins(values_paths, name, configuration=CONFIGURATION, root=ROOT):
    """Worst point and margin of each row of the named set, from signoff's values files."""
    rows = members(read_configuration(configuration, root), name)
    return worst(rows, read_values(values_paths), SETS[name])


def judge(margins, name, pending):
    """State of each row of the set and the failure lines, with the pending list's keys for this set."""
    prefix = f"ottsize:{name}:"
    excused = {key[len(prefix):] for key in pending if key.startswith(prefix)}
    states, failures = {}, []
    for row, margin in margins.items():
        failing = bool(margin.missed or margin.missing)
        if row in excused:
            states[row] = "pending" if failing else "stale"
        else:
            states[row] = "missed" if margin.missed else "missing" if margin.missing else "met"
        total = len(margin.row.points)
        if margin.missed and row not in excused:
            unit = f" {margin.row.unit}" if margin.row.unit else ""
            failures.append(f"row {row} misses {margin.row.limit()} at {len(margin.missed)} of {total} points, "
                            f"worst {margin.value:g}{unit} at {margin.point}")
        if margin.missing and row not in excused:
            failures.append(f"row {row} has no {SETS[name]} value at {len(margin.missing)} of {total} points, "
                            f"the first at {margin.missing[0]}")
        if states[row] == "stale":
            failures.append(f"pending key {prefix}{row} is stale: the row meets its limit at all {total} points")
    for row in sorted(excused - set(margins)):
        failures.append(f"pending key {prefix}{row} is stale: the {name} set has no row {row}")
    return states, failures


def table(margins, states):
    lines = [("row", "worst point", "value", "limit", "margin", "relative", "state")]
    for row, margin in margins.items():
        unit = f" {margin.row.unit}" if margin.row.unit else ""
        if margin.point is None:
            cells = ("none", "", margin.row.limit(), "", "")
        else:
            relative = "" if margin.relative is None else f"{100 * margin.relative:+.1f} %"
            cells = (str(margin.point), f"{margin.value:g}{unit}", margin.row.limit(),
                     f"{margin.margin:+.4g}{unit}", relative)
        lines.append((row, *cells, states[row]))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ottsize.margins",
                                     description="Worst point and margin of each row of a named set.")
    parser.add_argument("set", choices=sorted(SETS))
    parser.add_argument("values", nargs="+", help="spec/values.csv files that signoff left")
    parser.add_argument("--configuration", default=CONFIGURATION, help="relative to the root")
    parser.add_argument("--pending", default=PENDING, help="relative to the root")
    parser.add_argument("--root", default=str(ROOT), help="the project's root, where includes are found")
    args = parser.parse_args(argv)
    try:
        margins = row_margins(args.values, args.set, args.configuration, args.root)
        pending = read_pending(Path(args.root) / args.pending)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        print("MARGINS FAIL")
        return 1

    states, failures = judge(margins, args.set, pending)
    print(f"{args.set} set, {SETS[args.set]} netlist")
    for line in table(margins, states):
        print(line)
    for line in failures:
        print(f"fail: {line}")
    if failures:
        print("MARGINS FAIL")
        return 1
    print("MARGINS OPEN" if "pending" in states.values() else "MARGINS PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
