import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ottsize.sizes import FINGER_WIDTH, MOS_LENGTH, RPPD_WIDTH_MIN, SizesError, fmt, load

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "xschem"
CELLS = ("rectifier", "rect_cmp", "rect_bias")
TOP = "rectifier"
KIT_SYMBOLS = {"sg13_hv_nmos.sym": "sg13_hv_nmos", "sg13_hv_pmos.sym": "sg13_hv_pmos", "rppd.sym": "rppd"}
XSCHEM_TIMEOUT = 120

HEADER = re.compile(r"^C \{(?P<symbol>[^}]*)\} \S+ \S+ \S+ \S+ \{", re.M)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SchematicError(Exception):
    pass


def to_um(text, where):
    match = NUMBER.match(text.strip().strip('"'))
    if not match:
        raise SchematicError(f"{where}: not a number: {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix] * 1e6


def whole(text, where):
    try:
        return int(text.strip('"'))
    except ValueError:
        raise SchematicError(f"{where}: not a whole number: {text!r}") from None


def same(a, b):
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b), 1e-3)


def check_device(device):
    where = f"{device.cell}.{device.name}"
    if device.device == "rppd":
        if device.w < RPPD_WIDTH_MIN:
            raise SchematicError(f"{where}: rppd w = {device.w} um is below the minimum of {RPPD_WIDTH_MIN} um")
        if device.l <= 0:
            raise SchematicError(f"{where}: rppd l = {device.l} um must be positive")
        return
    if device.device not in MOS_LENGTH:
        raise SchematicError(f"{where}: {device.device} is not a device the schematics draw")
    low, high = MOS_LENGTH[device.device]
    if not low <= device.l <= high:
        raise SchematicError(
            f"{where}: l = {device.l} um is outside the {device.device} model range {low} to {high} um")
    if device.ng < 1:
        raise SchematicError(f"{where}: ng = {device.ng} must be at least 1")
    finger = device.w / device.ng
    if not FINGER_WIDTH[0] - 1e-9 <= finger <= FINGER_WIDTH[1] + 1e-9:
        raise SchematicError(
            f"{where}: finger width w/ng = {finger:.4g} um is outside the model range "
            f"{FINGER_WIDTH[0]} to {FINGER_WIDTH[1]} um")


@dataclass
class Instance:
    symbol: str
    start: int
    end: int
    props: list = field(default_factory=list)

    def get(self, key, default=None):
        for name, value, _, _ in self.props:
            if name == key:
                return value
        return default


def properties(text, start, end):
    found = []
    position = start
    while position < end:
        while position < end and text[position].isspace():
            position += 1
        key_start = position
        while position < end and text[position] not in "= \t\n":
            position += 1
        key = text[key_start:position]
        if position >= end or text[position] != "=":
            position += 1
            continue
        position += 1
        value_start = position
        if position < end and text[position] == '"':
            position += 1
            while position < end and text[position] != '"':
                position += 2 if text[position] == "\\" else 1
            position += 1
        else:
            while position < end and not text[position].isspace():
                position += 1
        found.append((key, text[value_start:position], value_start, position))
    return found


def instances(text):
    result = []
    for match in HEADER.finditer(text):
        position = match.end()
        while position < len(text) and text[position] != "}":
            position += 2 if text[position] == "\\" else 1
        if position >= len(text):
            raise SchematicError(f"instance of {match.group('symbol')} has no closing brace")
        instance = Instance(match.group("symbol"), match.end(), position)
        instance.props = properties(text, instance.start, instance.end)
        result.append(instance)
    return result


def kit_devices(text, origin):
    found = {}
    for instance in instances(text):
        model = KIT_SYMBOLS.get(Path(instance.symbol).name)
        if model is None:
            continue
        name = instance.get("name")
        if not name:
            raise SchematicError(f"{origin}: a {model} instance has no name")
        netlist_name = instance.get("spiceprefix", "X") + name
        if netlist_name in found:
            raise SchematicError(f"{origin}: {netlist_name} is drawn twice")
        found[netlist_name] = (model, instance)
    return found


def values(device):
    if device.device == "rppd":
        # the kit's rppd symbol evaluates its resistance from w and l in metres
        return {"w": f"{fmt(device.w)}e-6", "l": f"{fmt(device.l)}e-6", "b": str(device.b)}
    return {"w": f"{fmt(device.w)}u", "l": f"{fmt(device.l)}u", "ng": str(device.ng)}


def fill(text, cell, devices, origin):
    wanted = {device.name: device for device in devices if device.cell == cell}
    for device in wanted.values():
        check_device(device)
    drawn = kit_devices(text, origin)

    missing = sorted(set(wanted) - set(drawn))
    extra = sorted(set(drawn) - set(wanted))
    if missing:
        raise SchematicError(f"{origin}: no instance for {', '.join(missing)} of the sizes file")
    if extra:
        raise SchematicError(f"{origin}: {', '.join(extra)} is drawn but has no size in the sizes file")

    edits = []
    for name, (model, instance) in drawn.items():
        device = wanted[name]
        if model != device.device:
            raise SchematicError(f"{origin}: {name} is drawn as {model}, the sizes file says {device.device}")
        if instance.get("m", "1") != "1":
            raise SchematicError(f"{origin}: {name} has m={instance.get('m')}; draw the devices one by one")
        appended = []
        for key, value in values(device).items():
            spans = [(start, end) for prop, _, start, end in instance.props if prop == key]
            if spans:
                edits += [(start, end, value) for start, end in spans]
            else:
                appended.append(f"{key}={value}")
        if appended:
            edits.append((instance.end, instance.end, " " + " ".join(appended)))

    for start, end, value in sorted(edits, reverse=True):
        text = text[:start] + value + text[end:]
    return text


def drawn_sizes(text, origin):
    sizes = {}
    for name, (model, instance) in kit_devices(text, origin).items():
        keys = ("w", "l", "b") if model == "rppd" else ("w", "l", "ng")
        entry = {"device": model}
        for key in keys:
            value = instance.get(key)
            if value is None:
                raise SchematicError(f"{origin}: {name} has no {key}")
            where = f"{origin}: {name}.{key}"
            entry[key] = whole(value, where) if key in ("ng", "b") else to_um(value, where)
        sizes[name] = entry
    return sizes


def size_differences(drawn, devices, origin):
    problems = []
    wanted = {device.name: device for device in devices}
    for name in sorted(set(wanted) - set(drawn)):
        problems.append(f"{origin}: {name} of the sizes file is missing")
    for name in sorted(set(drawn) - set(wanted)):
        problems.append(f"{origin}: {name} has no size in the sizes file")
    for name in sorted(set(drawn) & set(wanted)):
        device, entry = wanted[name], drawn[name]
        expected = {"device": device.device, "w": device.w, "l": device.l}
        expected.update({"b": device.b} if device.device == "rppd" else {"ng": device.ng})
        for key, value in expected.items():
            if key not in entry:
                problems.append(f"{origin}: {name} has no {key}")
            elif not isinstance(value, float):
                if entry[key] != value:
                    problems.append(f"{origin}: {name} {key} = {entry[key]}, the sizes file says {value}")
            elif not same(entry[key], value):
                problems.append(f"{origin}: {name} {key} = {entry[key]:.6g} um, the sizes file says {value:.6g} um")
    return problems


def stale_schematics(sizes, source=SOURCE):
    problems = []
    for cell in CELLS:
        path = Path(source) / f"{cell}.sch"
        if not path.is_file():
            problems.append(f"{path}: missing")
            continue
        problems += size_differences(drawn_sizes(path.read_text(), str(path)), sizes.cell(cell), str(path))
    return problems


def write(sizes, out, source=SOURCE):
    for device in sizes.devices:
        check_device(device)
    filled = {}
    for cell in CELLS:
        path = Path(source) / f"{cell}.sch"
        if not path.is_file():
            raise SchematicError(f"schematic not found: {path}")
        filled[cell] = fill(path.read_text(), cell, sizes.devices, str(path))

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in filled.items():
        (out / f"{cell}.sch").write_text(text)
    if out.resolve() != Path(source).resolve():
        for name in [f"{cell}.sym" for cell in CELLS] + ["xschemrc"]:
            shutil.copyfile(Path(source) / name, out / name)
    return filled


def run_xschem(out, top=TOP):
    out = Path(out).resolve()
    program = shutil.which("xschem")
    if program is None:
        raise SchematicError("xschem is not on PATH; the schematic cannot be netlisted")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "ihp-sg13g2", "libs.tech", "xschem", "xschemrc").is_file():
        raise SchematicError(f"PDK_ROOT={pdk_root!r} holds no ihp-sg13g2 xschem setup")

    netlist = out / f"{top}.spice"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PWD=str(out))
    command = [program, "-q", "-x", "-r", "-n", "-s", "--rcfile", str(out / "xschemrc"),
               "-o", str(out), "-N", netlist.name, str(out / f"{top}.sch")]
    try:
        result = subprocess.run(command, cwd=out, env=env, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem did not finish within {XSCHEM_TIMEOUT} s") from None
    log = (result.stdout + result.stderr).strip()
    (out / f"{top}.xschem.log").write_text(log + "\n")

    if result.returncode != 0:
        raise SchematicError(f"xschem failed with exit code {result.returncode}:\n{log}")
    # xschem exits 0 when a symbol is not found and writes a comment in place of the instance
    if "Symbol not found" in log:
        raise SchematicError(f"xschem could not find every symbol:\n{log}")
    if not netlist.is_file():
        raise SchematicError(f"xschem wrote no netlist {netlist}:\n{log}")
    text = netlist.read_text()
    if "IS MISSING" in text:
        raise SchematicError(f"{netlist}: xschem left out an instance:\n{log}")
    return netlist


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    elements: dict = field(default_factory=dict)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"netlist not found: {path}")
    lines = []
    for raw in path.read_text().lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SchematicError(f"{path}: .subckt {words[1]} inside {current.name}")
            current = Subckt(words[1], words[2:])
            subckts[current.name] = current
        elif words[0] == ".ends":
            if current is None:
                raise SchematicError(f"{path}: .ends with no .subckt")
            current = None
        elif words[0].startswith("."):
            continue
        elif current is None:
            raise SchematicError(f"{path}: {words[0]} is outside any subcircuit")
        else:
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not positional:
                raise SchematicError(f"{path}: {words[0]} has no model")
            if words[0] in current.elements:
                raise SchematicError(f"{path}: {words[0]} appears twice in {current.name}")
            current.elements[words[0]] = Element(words[0], positional[:-1], positional[-1], params)
    if current is not None:
        raise SchematicError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def netlist_differences(subckts, sizes, origin):
    problems = []
    for cell in CELLS:
        if cell not in subckts:
            problems.append(f"{origin}: no .subckt {cell}")
            continue
        drawn = {}
        for element in subckts[cell].elements.values():
            if element.model in subckts:
                if "m" in element.params:
                    problems.append(f"{origin}: {cell}.{element.name} carries m= on an own subcircuit")
                continue
            if element.params.get("m", "1") != "1":
                problems.append(f"{origin}: {cell}.{element.name} has m={element.params['m']}")
            keys = ("w", "l", "b") if element.model == "rppd" else ("w", "l", "ng")
            entry = {"device": element.model}
            for key in keys:
                if key in element.params:
                    text, where = element.params[key], f"{origin}: {element.name}.{key}"
                    entry[key] = whole(text, where) if key in ("ng", "b") else to_um(text, where)
            drawn[element.name.upper()] = entry
        problems += size_differences(drawn, sizes.cell(cell), f"{origin}: {cell}")
    return problems


def topology_differences(netlist, reference):
    problems = []
    for name in sorted(set(reference) - set(netlist)):
        problems.append(f"subckt {name} is missing")
    for name in sorted(set(netlist) - set(reference)):
        problems.append(f"subckt {name} is not in the reference")
    for name in sorted(set(netlist) & set(reference)):
        ours, theirs = netlist[name], reference[name]
        if ours.ports != theirs.ports:
            problems.append(f"{name}: ports {' '.join(ours.ports)}, reference {' '.join(theirs.ports)}")
        for element in sorted(set(theirs.elements) - set(ours.elements)):
            problems.append(f"{name}: {element} is missing")
        for element in sorted(set(ours.elements) - set(theirs.elements)):
            problems.append(f"{name}: {element} is not in the reference")
        for element in sorted(set(ours.elements) & set(theirs.elements)):
            a, b = ours.elements[element], theirs.elements[element]
            if a.model != b.model:
                problems.append(f"{name}: {element} is {a.model}, reference {b.model}")
            if a.nodes != b.nodes:
                problems.append(f"{name}: {element} on {' '.join(a.nodes)}, reference {' '.join(b.nodes)}")
    return problems


def build(sizes_path, out, refresh=False):
    sizes = load(sizes_path)
    write(sizes, out)
    netlist = run_xschem(out)
    problems = netlist_differences(read_netlist(netlist), sizes, str(netlist))
    if problems:
        raise SchematicError("the xschem netlist does not carry the sizes file:\n" + "\n".join(problems))
    if refresh:
        write(sizes, SOURCE)
    return netlist, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ottsize.schematic",
        description="Fill the xschem schematics with the sizes file and netlist the rectifier.")
    parser.add_argument("sizes", help="sizes file, design/rectifier.sizes.toml")
    parser.add_argument("out", help="folder for the filled schematics and the netlist, build/xschem")
    parser.add_argument("--refresh", action="store_true",
                        help="also write the sizes into the committed schematics under xschem/")
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        netlist, sizes = build(args.sizes, args.out, args.refresh)
    except (SizesError, SchematicError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    print(f"schematic: {netlist} holds the {len(sizes.devices)} devices of {args.sizes} "
          f"({time.monotonic() - began:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
