import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

# the nets of the turn-off stage's comparator that the design review lists, with the switch gate
NETS = ("m", "hx", "hxb", "k", "s", "out", "o1", "o2", "gate", "arm", "armb", "ax", "d", "nr", "nh")
# the extracted top cell names each comparator's gate net after its switch
GATES = {"xc1": "gn1", "xc2": "gn2"}


class WiringError(Exception):
    pass


def net_of(node):
    """The net that an extracted node belongs to: Magic names each piece of a net after the net and
    a suffix that begins with two underscores."""
    return node.split("__", 1)[0].lower()


def read(path):
    """Wiring capacitance of each net and between each pair of nets, in F, from the capacitors of an
    RC-extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"netlist not found: {path}")
    total = defaultdict(float)
    between = defaultdict(float)
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1].lower() == "c":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: a capacitor needs two nodes and a value: {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: capacitance is not a number: {fields[3]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"{path}:{number}: capacitance {fields[3]} is not a finite value of 0 or more")
        first, second = net_of(fields[1]), net_of(fields[2])
        total[first] += value
        if second != first:
            total[second] += value
            between[tuple(sorted((first, second)))] += value
        count += 1
    if not count:
        raise WiringError(f"{path}: no capacitors, so this is not an RC-extracted netlist")
    return total, between


def comparator(total, between, instance, nets=NETS):
    """Rows of (net, wiring in fF, the net with the largest share of it, that share in fF) for one
    comparator instance."""
    rows = []
    for net in nets:
        name = GATES.get(instance, "") if net == "gate" else f"{instance}_{net}"
        if name not in total:
            raise WiringError(f"net {name} is not in the netlist")
        shares = [(value, pair[0] if pair[1] == name else pair[1]) for pair, value in between.items() if name in pair]
        largest = max(shares, default=(0.0, "none"))
        rows.append((net, total[name] * 1e15, largest[1], largest[0] * 1e15))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ottsize.wiring",
                                     description="Wiring capacitance of each comparator net of an RC-extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--instance", default="xc1", choices=sorted(GATES))
    parser.add_argument("--nets", nargs="+", default=list(NETS), help="comparator nets, gate for the switch gate")
    args = parser.parse_args(argv)
    try:
        total, between = read(args.netlist)
        rows = comparator(total, between, args.instance, args.nets)
    except WiringError as problem:
        print(f"wiring: {problem}", file=sys.stderr)
        return 1
    print(f"{'net':6s} {'wiring_ff':>10s}  {'largest_share_with':20s} {'share_ff':>8s}")
    for net, value, other, share in rows:
        print(f"{net:6s} {value:10.1f}  {other:20s} {share:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
