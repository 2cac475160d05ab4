import math
import sys
from pathlib import Path

from ottsize import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/rectifier.limits.toml"
STEADY = ROOT / "benches/steady.sp"

# comparator nodes of the turn-off path, in the order in which the edge passes them
NODES = ("hx", "hxb", "out", "o2")
# hx has left its clamp once it is this far above its least value
LEAVE = 0.1
# the least value of hx is sought in this time before the terminal's zero crossing
SEARCH = 10e-9
# the split of the plan's section The block, each part from the edge before it
PARTS = {
    "input_ns": ("zero", "hx"),
    "gain_ns": ("hx", "hxb"),
    "logic_ns": ("hxb", "o2"),
    "driver_ns": ("o2", "gate"),
}
FIGURES = ("delay_zero", "delay_low", "delay_low_at", "delay_hx", "delay_hxb", "delay_out", "delay_o2",
           "delay_gate", "delay_trip")


class DelayError(Exception):
    pass


def names(cells_text):
    """Vector names of the comparator XC1 and its switch gate, for a hierarchical netlist with its own
    rect_cmp or for a flat extracted one, whose nets carry the instance's name."""
    hierarchical = ".subckt rect_cmp" in cells_text.lower()
    found = {node: f"v(xdut.xc1.{node})" if hierarchical else f"v(xdut.xc1_{node})" for node in NODES}
    found["gate"] = "v(xdut.gn1)"
    return found


def measurements(vectors):
    """The measure lines of the split, for a script that has run its window from start to finish."""
    hx, hxb, out, o2, gate = (vectors[node] for node in ("hx", "hxb", "out", "o2", "gate"))
    lines = [
        "meas tran delay_vcmp avg v(pincmp) from=$&start to=$&finish",
        "let delay_half = delay_vcmp/2",
        "meas tran delay_zero when v(ac1)=0 rise=1 from=$&start",
        f"let delay_from = delay_zero - {SEARCH:g}",
        f"meas tran delay_low min {hx} from=$&delay_from to=$&delay_zero",
        f"meas tran delay_low_at min_at {hx} from=$&delay_from to=$&delay_zero",
        f"let delay_leave = delay_low + {LEAVE:g}",
        f"meas tran delay_hx when {hx}=$&delay_leave rise=1 from=$&delay_low_at",
        f"meas tran delay_hxb when {hxb}=$&delay_half fall=1 from=$&delay_low_at",
        f"meas tran delay_out when {out}=$&delay_half rise=1 from=$&delay_low_at",
        f"meas tran delay_o2 when {o2}=$&delay_half rise=1 from=$&delay_low_at",
        f"meas tran delay_gate when {gate}=$&delay_half fall=1 from=$&delay_low_at",
        f"meas tran delay_trip find {hx} at=$&delay_hxb",
    ]
    return lines + [f'echo "{name} = $&{name}"' for name in FIGURES]


def deck(cells_text, steady=STEADY):
    body = Path(steady).read_text()
    for marker in ("\n.control", "\n.endc", "let start = ", "let finish = "):
        if marker not in body:
            raise DelayError(f"{steady}: no {marker.strip()!r}")
    vectors = names(cells_text)
    saved = "\n".join(f".save {vector}" for vector in vectors.values())
    body = body.replace("\n.control", f"\n{saved}\n\n.control", 1)
    return body.replace("\n.endc", "\n" + "\n".join(measurements(vectors)) + "\n.endc", 1)


def split(figures):
    """The turn-off path's split in ns from the figures of one run: each part from the edge before
    it, the gate's fall after the terminal's zero crossing, and the swing of hx from its least value
    to its value when hxb passes half of vcmp."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise DelayError(f"the run printed no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in FIGURES):
        raise DelayError("a figure of the run is not a number")
    times = {name: figures[f"delay_{name}"] for name in ("zero", "hx", "hxb", "o2", "gate")}
    result = {part: 1e9 * (times[end] - times[begin]) for part, (begin, end) in PARTS.items()}
    result["gate_after_zero_ns"] = 1e9 * (times["gate"] - times["zero"])
    result["hx_swing_v"] = figures["delay_trip"] - figures["delay_low"]
    return result


def measure(cells, corner, vdd, folder):
    cells = Path(cells)
    if not cells.is_file():
        raise DelayError(f"netlist not found: {cells}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "delay.sp").write_text(deck(cells.read_text()))
    figures = spice.run(folder / "delay.sp", cells, LIMITS, corner, vdd, folder / "run")
    return figures, split(figures)


def main(argv=None):
    parser = spice.point_arguments("python3 -m ottsize.delay",
                                   "Split of the turn-off path of comparator XC1 in one steady run.")
    args = parser.parse_args(argv)
    try:
        figures, parts = measure(args.cells, args.corner, args.vdd, args.folder)
    except (DelayError, spice.SpiceError, OSError) as problem:
        print(f"delay: {problem}", file=sys.stderr)
        return 1
    print(f"turn-off path of XC1 in {args.cells} at {args.corner} and {args.vdd} V")
    for name, value in parts.items():
        print(f"{name} = {value:.4g}")
    print(f"qrev_pct = {figures.get('qrev_pct', math.nan):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
