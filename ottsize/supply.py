import re
import sys
from pathlib import Path

from ottsize import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/rectifier.limits.toml"
STEADY = ROOT / "benches/steady.sp"

# The plan's six lines of the vcmp current. Rectifier v1 has no follower source and no gain stage,
# so its two lines for them stay at zero.
LINES = {
    "bias": ["bias"],
    "static comparator": ["reference", "load"],
    "input above the trip": ["clamp"],
    "gain stage rest": ["starve", "boost"],
    "inverters and logic": ["inverter1", "inverter2", "release", "timer", "latch"],
    "drivers and gate charge": ["driver"],
}

# The printed ibias_ua also carries the bulk junctions and the wiring capacitance of vcmp, which
# the branch meters miss, so the two are held to this share of each other.
AGREEMENT = 0.02

COMPARATOR = re.compile(r"^xc\d+_")


class SupplyError(Exception):
    pass


def local(net):
    net = net.split("__", 1)[0].lower()
    return COMPARATOR.sub("", net)


def branch(block, gate, other):
    if block == "bias":
        return "bias"
    gate, other = local(gate), local(other)
    if gate == "pb":
        return {"out": "load", "hx": "load", "k": "clamp", "s": "starve"}.get(other, "reference")
    if gate == "out":
        return "inverter1"
    if gate == "hxb":
        return "release"
    if gate == "o1":
        return "inverter2"
    if gate == "o2":
        return "timer" if other == "d" else "driver"
    if gate in ("arm", "armb"):
        return "boost" if other == "s" else "latch"
    return None


# In the flat extracted netlist the bias nets carry the prefix xb_, except pb, which is a port of
# the bias and whose diode is the only PMOS with both gate and drain on pb.
def block_of(subckt, gate, other):
    if subckt == "rect_bias" or any(net.lower().startswith("xb_") for net in (gate, other)):
        return "bias"
    if local(gate) == "pb" and local(other) == "pb":
        return "bias"
    return "comparator"


def is_supply(net):
    return net.split("__", 1)[0].lower() == "vcmp"


# One meter feeds every PMOS of a branch. In the extracted netlist that shorts the vcmp wiring
# between those sources, and moved ibias_ua by 0.12 % at fast_85 and 3.3 V, while a meter for
# each of the 79 sources made a steady run take over twenty times as long.
def metered(text):
    """Feeds the PMOS of each branch from vcmp through a 0 V meter and names the branches."""
    lines, meters, nodes = [], [], {}
    subckt = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            subckt = words[1].lower()
        elif head == ".ends":
            subckt = None
        if not (words and head[0] in "xm" and len(words) > 5 and words[5].lower() == "sg13_hv_pmos"):
            lines.append(line)
            continue
        drain, gate, source = words[1:4]
        ends = [k for k, net in ((1, drain), (3, source)) if is_supply(net)]
        if not ends:
            lines.append(line)
            continue
        if subckt is None:
            raise SupplyError(f"PMOS outside any subcircuit: {line.strip()}")
        if len(ends) == 2:
            raise SupplyError(f"PMOS with both ends on vcmp: {line.strip()}")
        other = source if ends[0] == 1 else drain
        name = branch(block_of(subckt, gate, other), gate, other)
        if name is None:
            raise SupplyError(f"no branch for the PMOS on vcmp: {line.strip()}")
        key = (subckt, owner(gate, other), name)
        if key not in nodes:
            nodes[key] = f"supply{len(meters)}"
            lines.append(f"vsupply{len(meters)} {words[ends[0]]} {nodes[key]} 0")
            meters.append((subckt, f"vsupply{len(meters)}", name))
        words[ends[0]] = nodes[key]
        lines.append(" ".join(words))
    if not meters:
        raise SupplyError("no PMOS on vcmp in the netlist")
    return "\n".join(lines) + "\n", meters


def owner(gate, other):
    for net in (gate, other):
        match = re.match(r"^(xc\d+|xb)_", net.lower())
        if match:
            return match.group(1)
    return ""


def instances(text):
    """Maps each subcircuit to the instance paths under xdut at which the rectifier places it."""
    calls = {}
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1].lower()
            calls.setdefault(subckt, [])
        elif head == ".ends":
            subckt = None
        elif subckt and head.startswith("x"):
            target = next((w.lower() for w in reversed(words[1:]) if "=" not in w), None)
            calls[subckt].append((head, target))
    if "rectifier" not in calls:
        raise SupplyError("no subcircuit named rectifier")
    paths = {"rectifier": ["xdut"]}
    pending = ["rectifier"]
    while pending:
        parent = pending.pop()
        for name, target in calls[parent]:
            if target in calls:
                paths.setdefault(target, []).extend(f"{path}.{name}" for path in paths[parent])
                pending.append(target)
    return paths


def probes(text, meters):
    paths = instances(text)
    found = []
    for subckt, meter, name in meters:
        for path in paths.get(subckt, []):
            found.append((f"i(v.{path}.{meter})", name))
    if not found:
        raise SupplyError("no meter lies under the rectifier")
    return found


def deck(probe_list):
    body = STEADY.read_text()
    if "\n.endc" not in body:
        raise SupplyError(f"{STEADY}: no .endc")
    if "\n.control" not in body:
        raise SupplyError(f"{STEADY}: no .control")
    added = []
    for k, (probe, _name) in enumerate(probe_list):
        added.append(f"meas tran supply{k} avg {probe} from=$&start to=$&finish")
        added.append(f'echo "supply{k} = $&supply{k}"')

    # the deck keeps only the vectors that it reads, so the meters are saved as well
    saved = "\n".join(f".save {probe}" for probe, _name in probe_list)
    body = body.replace("\n.control", f"\n{saved}\n\n.control", 1)
    return body.replace("\n.endc", "\n" + "\n".join(added) + "\n.endc", 1)


def split(figures, probe_list):
    if "ibias_ua" not in figures:
        raise SupplyError("the run printed no ibias_ua")
    branches = {}
    for k, (_probe, name) in enumerate(probe_list):
        key = f"supply{k}"
        if key not in figures:
            raise SupplyError(f"the run printed no {key}")
        branches[name] = branches.get(name, 0.0) + 1e6 * figures[key]
    lines = {line: sum(branches.get(name, 0.0) for name in names) for line, names in LINES.items()}
    total = sum(lines.values())
    if abs(total - figures["ibias_ua"]) > AGREEMENT * abs(figures["ibias_ua"]):
        raise SupplyError(f"branches sum to {total:.3f} uA against ibias_ua {figures['ibias_ua']:.3f} uA")
    return branches, lines


def measure(cells, corner, vdd, folder):
    text = Path(cells).read_text()
    netlist, meters = metered(text)
    probe_list = probes(text, meters)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "metered.spice").write_text(netlist)
    (folder / "metered.sp").write_text(deck(probe_list))
    figures = spice.run(folder / "metered.sp", folder / "metered.spice", LIMITS, corner, vdd, folder / "run")
    branches, lines = split(figures, probe_list)
    return figures, branches, lines


def main(argv=None):
    parser = spice.point_arguments("python3 -m ottsize.supply",
                                   "The vcmp current of one steady run in the plan's six lines.")
    args = parser.parse_args(argv)
    try:
        figures, branches, lines = measure(args.cells, args.corner, args.vdd, args.folder)
    except (SupplyError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vcmp current of {args.cells} at {args.corner} and {args.vdd} V")
    for name, value in sorted(branches.items()):
        print(f"  {name:12s} {value:8.3f} uA")
    for line, value in lines.items():
        print(f"{line:24s} {value:8.3f} uA")
    print(f"{'sum':24s} {sum(lines.values()):8.3f} uA")
    print(f"{'ibias_ua':24s} {figures['ibias_ua']:8.3f} uA")
    print(f"{'turn_ons':24s} {figures['turn_ons']:8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
