import argparse
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
PASSIVE = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class SpiceError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corner(limits, name):
    data = tomllib.loads(Path(limits).read_text())
    if data.get("kit") != KIT:
        raise SpiceError(f"{limits}: kit {data.get('kit')!r} is not {KIT}")
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            return entry
    raise SpiceError(f"{limits}: no corner named {name!r}")


def header(entry, vdd):
    models = pdk_root() / KIT / "libs.tech/ngspice/models"
    process = PROCESS.get(entry.get("process"))
    res, cap = PASSIVE.get(entry.get("res")), PASSIVE.get(entry.get("cap"))
    if not (process and res and cap):
        raise SpiceError(f"corner {entry.get('name')!r} has an unknown process, res or cap")
    lines = [
        f"* {entry['name']} at {vdd} V",
        f".lib {models}/cornerMOShv.lib {process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {entry['temp']}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} is not a number: {value!r}") from None
    return found


def batch(folder, name, text, timeout):
    """Runs one deck in a fresh folder with the kit's .spiceinit and one ngspice thread, and returns
    what ngspice printed."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = pdk_root() / KIT / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"kit .spiceinit not found: {spiceinit}")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / name).write_text(text)

    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found")
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^Error", result.stdout + result.stderr):
        raise SpiceError(f"ngspice failed in {folder}; see run.log")
    return result.stdout


def run(deck, cells, limits, corner_name, vdd, folder, timeout=1800):
    """Runs a bench deck the way the sign-off does, on one thread, and returns its printed figures. A
    deck that holds its own circuit takes no cells file."""
    body = Path(deck).read_text().split("\n", 1)[1]
    netlist = Path(cells).read_text() if cells is not None else ""
    text = "\n".join([header(corner(limits, corner_name), vdd), netlist, body])
    return figures(batch(folder, "run.sp", text, timeout))


def point_arguments(prog, description):
    """Command line of a tool that makes one steady run of a netlist at one corner and input."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("cells")
    parser.add_argument("corner")
    parser.add_argument("vdd", type=float)
    parser.add_argument("folder")
    return parser
