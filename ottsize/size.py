import csv
import math
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from ottsize import devices, hand, sizes, study
from ottsize.hand import HandError

# Step 1 sizes the two switches. Each candidate keeps the template's finger width, and the
# comparator and bias keep the template's sizes, which step 2 sizes from gm/ID tables.
SWITCH_N = (30.0, 35.0, 40.0, 45.0, 50.0)
SWITCH_P = (100.0, 120.0, 140.0, 160.0)

# margins that a candidate must keep inside the judged limits at their worst points
MARGIN = {"vcr": 0.01, "pce": 2.0, "qrev": 1.0, "ripple": 10.0}

# the planted sizing faults, each with the rows that it must fail
FAULTS = {
    "tail_current": ("comparator tail current cut to one tenth", ["qrev"]),
    "switch_width": ("NMOS switch W quartered", ["pce", "vcr"]),
}

LAYOUT_ROWS = ["pce", "vcr", "qrev", "ibias", "ripple"]
WHERE = re.compile(r"^(\w+) vdd=([0-9.]+)$")


def fault_changes(template):
    comparator = template.data["rect_cmp"]
    switch = template.data["rectifier"]["switch_n"]
    return {
        "tail_current": {"rect_cmp.mirror_units": max(1, round(comparator["mirror_units"] / 10))},
        "switch_width": {"rectifier.switch_n.w": float(switch["w"]) / 4},
    }


def switch_changes(template, width_n, width_p):
    changes = {}
    for key, width in (("switch_n", width_n), ("switch_p", width_p)):
        entry = template.data["rectifier"][key]
        finger = float(entry["w"]) / entry["ng"]
        changes[f"rectifier.{key}.w"] = width
        changes[f"rectifier.{key}.ng"] = max(1, round(width / finger))
    return changes


def variant(text, changes):
    changed = study.changed(text, changes) if changes else text
    return changed, sizes.Sizes(tomllib.loads(changed), "variant")


def tables_for(text, specification, folder, workers):
    """Device runs of a sizes variant at every corner, one folder and one ngspice thread each."""
    _, found = variant(text, {})
    entries = list(specification.corners.values())
    with ThreadPoolExecutor(workers) as pool:
        runs = pool.map(lambda entry: devices.run(entry, found, Path(folder) / entry["name"]), entries)
        return {table.corner: table for table in runs}


def one_point(job):
    text, table, entry, vdd, wiring, passive = job
    found = sizes.Sizes(tomllib.loads(text), "variant")
    try:
        if passive:
            vrec, headroom = hand.passive_headroom(found, table, entry, vdd)
            return {"vrec": vrec, "headroom": headroom}
        return hand.predict(found, table, entry, vdd, wiring=wiring)
    except (HandError, devices.DeviceError) as error:
        return str(error)


def late_openings(text, tables, operating):
    """First-order reverse charge of a sizes variant at the operating points of another block."""
    found = sizes.Sizes(tomllib.loads(text), "variant")
    result = {}
    for (corner, vdd), figures in operating.items():
        if isinstance(figures, str):
            continue
        try:
            result[(corner, vdd)] = hand.late_opening(found, tables[corner], figures)
        except (HandError, devices.DeviceError) as error:
            result[(corner, vdd)] = str(error)
    return result


def predict_points(text, tables, specification, points, workers, wiring=True, passive=False):
    jobs = [(text, tables[corner], specification.corners[corner], vdd, wiring, passive) for corner, vdd in points]
    with ProcessPoolExecutor(workers) as pool:
        return dict(zip(points, pool.map(one_point, jobs)))


def predict_jobs(jobs, tables, specification, workers):
    """Predictions of several sizes variants in one pool, keyed by the variant's text and the point."""
    work = [(text, tables[corner], specification.corners[corner], vdd, True, False) for text, (corner, vdd) in jobs]
    with ProcessPoolExecutor(workers) as pool:
        return dict(zip(jobs, pool.map(one_point, work)))


def row_points(specification):
    found = []
    for row in specification.rows.values():
        for point in specification.points(row.name):
            if point not in found:
                found.append(point)
    return found


def worst_points(specification, predictions, rows=LAYOUT_ROWS):
    """Worst point of each row over the points that have a prediction."""
    result = {}
    for name in rows:
        chosen = {point: figures for point, figures in predictions.items()
                  if point in specification.points(name) and not isinstance(figures, str)}
        if not chosen:
            raise HandError(f"no point of row {name} has a prediction")
        result[name] = hand.worst(specification.rows[name], chosen)
    return result


def score(specification, predictions):
    """Least margin of a candidate over the judged rows, each in units of its own margin, and its
    largest vcmp current. A point without a prediction scores minus infinity."""
    least, current = math.inf, 0.0
    for point, figures in predictions.items():
        if isinstance(figures, str):
            return -math.inf, math.inf
        for name, needed in MARGIN.items():
            row = specification.rows[name]
            least = min(least, hand.margin(row, figures[hand.JUDGED[name]]) / needed - 1)
        current = max(current, figures["ibias_ua"])
    return least, current


def choose(candidates):
    """The candidate that keeps every margin and draws the least vcmp current, or else the one
    with the largest least margin. Ties go to the smaller switches."""
    feasible = [entry for entry in candidates if entry["least"] >= 0]
    if feasible:
        return min(feasible, key=lambda entry: (entry["current"], entry["width_n"] + entry["width_p"]))
    return max(candidates, key=lambda entry: (entry["least"], -(entry["width_n"] + entry["width_p"])))


def read_values(path):
    """{(row, corner, vdd): value} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"values file not found: {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise HandError(f"{path}: no row, where and value columns")
        found = {}
        for line in reader:
            if line["row"] not in LAYOUT_ROWS:
                continue
            match = WHERE.match(line["where"] or "")
            if not match:
                raise HandError(f"{path}: {line['row']} has an unreadable point {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise HandError(f"{path}: {line['row']} at {line['where']} is not a number: {line['value']!r}") from None
            if not math.isfinite(value):
                raise HandError(f"{path}: {line['row']} at {line['where']} is not a number")
            found[(line["row"], match.group(1), float(match.group(2)))] = value
    if not found:
        raise HandError(f"{path}: no values of the rows {', '.join(LAYOUT_ROWS)}")
    return found


def against(specification, predictions, values):
    """Predicted and measured figures at every row point, with the relative difference."""
    lines = []
    for name in LAYOUT_ROWS:
        for point in specification.points(name):
            key = (name, *point)
            if key not in values:
                raise HandError(f"the values have no {name} at {point[0]} and {point[1]} V")
            figures = predictions[point]
            predicted = math.nan if isinstance(figures, str) else figures[hand.JUDGED[name]]
            measured = values[key]
            difference = abs(predicted - measured) / abs(measured) if measured else math.inf
            lines.append({"row": name, "point": point, "predicted": predicted, "measured": measured,
                          "difference": math.inf if math.isnan(difference) else difference})
    return lines


def largest(lines, count=3):
    """The predicted lines with the largest relative differences, the earlier line first among equals."""
    predicted = [line for line in lines if not math.isnan(line["predicted"])]
    return sorted(predicted, key=lambda line: -line["difference"])[:count]
