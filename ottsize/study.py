import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from ottsize import sizes
from ottsize.files import read_toml

ROOT = Path(__file__).resolve().parent.parent
SETS = ROOT / "study/size_sets.toml"
SIZES = "design/rectifier.sizes.toml"
LIMITS = ROOT / "signoff/rectifier.limits.toml"
RULES = ROOT / "signoff/rectifier.toml"

# worst of each row over its points: the least VCR and PCE, the most reverse charge and current
WORST = {"vcr": min, "pce": min, "qrev": max, "ibias": max}
REPORTED = ["vcr", "pce", "qrev", "ibias", "one_conduction"]


class StudyError(Exception):
    pass


def load_sets(path=SETS):
    path = Path(path)
    data = read_toml(path, StudyError, "size sets")
    found = data.get("set")
    if not isinstance(found, list) or not found:
        raise StudyError(f"{path}: no [[set]] entries")
    names = set()
    for entry in found:
        for key in ("name", "about", "changes"):
            if key not in entry:
                raise StudyError(f"{path}: a set has no {key}")
        if entry["name"] in names:
            raise StudyError(f"{path}: set {entry['name']} is listed twice")
        for patch in patches(entry):
            if not isinstance(patch, str) or not (ROOT / patch).is_file():
                raise StudyError(f"{path}: set {entry['name']}: patch {patch!r} is not a file of the project")
        names.add(entry["name"])
    return found


def changed(text, changes):
    """Applies changes such as {"rect_cmp.timer_p.l": 4.0} to the text of a sizes file."""
    for key, value in changes.items():
        parts = key.split(".")
        if len(parts) not in (2, 3) or not isinstance(value, (int, float)) or isinstance(value, bool):
            raise StudyError(f"change {key} = {value!r} is not section.key or section.device.field with a number")
        section = re.search(rf"(?ms)^\[{re.escape(parts[0])}\]\n(.*?)(?=^\[|\Z)", text)
        if not section:
            raise StudyError(f"change {key}: no section [{parts[0]}]")
        body = section.group(1)
        if len(parts) == 2:
            line = re.compile(rf"(?m)^({re.escape(parts[1])} = )(\S+)$")
        else:
            line = re.compile(rf"(?m)^({re.escape(parts[1])} = \{{.*?\b{re.escape(parts[2])} = )([^,}}\s]+)")
        if len(line.findall(body)) != 1:
            raise StudyError(f"change {key}: not found once in [{parts[0]}]")
        body = line.sub(lambda match: match.group(1) + repr(value), body)
        text = text[:section.start(1)] + body + text[section.end(1):]
    return text


def read_values(path):
    """Returns {row: [(where, value)]} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"values file not found: {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise StudyError(f"{path}: no row, where and value columns")
    found = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise StudyError(f"{path}: {row['row']} is not a number at {row['where']}: {row['value']!r}") from None
        if math.isnan(value):
            raise StudyError(f"{path}: {row['row']} is not a number at {row['where']}")
        found.setdefault(row["row"], []).append((row["where"], value))
    return found


def points(paths=(LIMITS, RULES)):
    """Number of points of each reported row: its corners times its inputs."""
    corners, counts = [], {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        corners += [entry["name"] for entry in data.get("corner", [])]
        for row in data.get("spec", []):
            if row["name"] in REPORTED:
                inputs = row.get("at", {}).get("vdd", [None])
                counts[row["name"]] = (row.get("corners"), len(inputs) if isinstance(inputs, list) else 1)
    missing = [name for name in REPORTED if name not in counts]
    if missing or not corners:
        raise StudyError(f"rows or corners missing from the configuration: {', '.join(missing) or 'corners'}")
    return {name: len(chosen or corners) * inputs for name, (chosen, inputs) in counts.items()}


# A run that fails leaves its point out of values.csv, so each row must have all of its points.
def worst(values, expected=None):
    """Worst value and its point of each reported row. one_conduction gives the count farthest from 1."""
    expected = points() if expected is None else expected
    result = {}
    for figure in REPORTED:
        if not values.get(figure):
            raise StudyError(f"no {figure} row in the values")
        entries = values[figure]
        if len(entries) != expected[figure]:
            raise StudyError(f"{figure} has {len(entries)} values, not {expected[figure]}")
        if figure == "one_conduction":
            point, value = max(entries, key=lambda entry: abs(entry[1] - 1))
        else:
            pick = WORST[figure]
            value = pick(value for _point, value in entries)
            point = next(point for point, entry in entries if entry == value)
        result[figure] = (value, point)
    return result


def copy_project(folder):
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    if folder.exists():
        shutil.rmtree(folder)
    for name in listed:
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)


def patches(entry):
    """The patches of the views that a set names, one or a list, in the order they apply."""
    found = entry.get("patch", [])
    return found if isinstance(found, list) else [found]


def apply_patch(entry, folder):
    """Applies the set's patches of the views, if it names any, to the copy in folder."""
    log = []
    for patch in patches(entry):
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(ROOT / patch)],
                                cwd=folder, capture_output=True, text=True)
        log.append(result.stdout + result.stderr)
        (folder / "patch.log").write_text("".join(log))
        if result.returncode != 0:
            raise StudyError(f"set {entry['name']}: {patch} does not apply; see {folder}/patch.log")


def run_set(entry, folder, cores):
    copy_project(folder)
    apply_patch(entry, folder)
    path = folder / SIZES
    path.write_text(changed(path.read_text(), entry["changes"]))
    # a patched copy reads its sizes file with its own instance map, in make views
    if not patches(entry):
        sizes.load(path)
    environment = dict(os.environ)
    for command in (["make", "views"],
                    ["signoff", "sim", "signoff/rectifier.toml", "steady", "--samples", "0", "-j", str(cores),
                     "--out", "build/signoff/study"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        # signoff sim exits with 1 when a row is missed, which a size set is there to show
        missed = command[0] == "signoff" and result.returncode == 1 and "Not a sign-off." in result.stdout
        if result.returncode != 0 and not missed:
            raise StudyError(f"set {entry['name']}: {' '.join(command)} failed; see {folder}/{command[0]}.log")
    return worst(read_values(folder / "build/signoff/study/spec/values.csv"))


def line(entry, found):
    cells = [entry["name"]]
    for figure in REPORTED:
        value, point = found[figure]
        cells.append(f"{value:.4g} ({point})")
    return " | ".join(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ottsize.study")
    parser.add_argument("names", nargs="*", help="sets to run, all when none is named")
    parser.add_argument("--sets", default=str(SETS))
    parser.add_argument("--folder", default=str(ROOT / "build/study"))
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        entries = load_sets(args.sets)
        chosen = [entry for entry in entries if not args.names or entry["name"] in args.names]
        unknown = set(args.names) - {entry["name"] for entry in entries}
        if unknown:
            raise StudyError(f"no such set: {', '.join(sorted(unknown))}")
        print("set | " + " | ".join(REPORTED))
        for entry in chosen:
            found = run_set(entry, Path(args.folder) / entry["name"], args.cores)
            print(line(entry, found), flush=True)
    except (StudyError, sizes.SizesError, OSError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
