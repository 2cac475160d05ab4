import argparse
import csv
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ottsize import spice
from ottsize.files import read_toml

ROOT = Path(__file__).resolve().parent.parent
SETS = ROOT / "study/comparator_sets.toml"
BASE = ROOT / "tests/cases/rectifier_v1.spice"
STEADY = ROOT / "benches/steady.sp"
LIMITS = ROOT / "signoff/rectifier.limits.toml"
CORNERS = ["typ_85", "typ_0", "slow_0", "slow_85", "fast_0", "fast_85"]
INPUTS = [2.5, 3.0, 3.3]
KEYS = {
    "replica": ("name", "about", "topology", "load", "load_finger", "pair_unit", "input", "replica_load",
                "replica_finger", "replica_input", "release"),
    "state": ("name", "about", "topology", "load", "load_finger", "pair_unit", "input", "turn_on", "timer_length",
              "timer_cap"),
    "stage": ("name", "about", "topology", "load", "pair_unit", "input", "cascode", "clamp", "follower", "starve",
              "boost", "inverter_p", "inverter_n", "first_inverter_p", "release_width", "turn_on", "timer_length",
              "timer_cap"),
}
# the bias nodes that a cascode of the stage topology may take as its gate
CASCODE_GATES = ("nh", "nr")
# a run that the solver holds at tiny steps is stopped here and counted, as a hung run would stop CI
TIMEOUT = 300

# worst of each figure over the points: the least VCR and PCE, the most of the others, and for the
# turn-ons both ends, since one conduction per cycle is the only good count
WORST = {"vcr": min, "pce_pct": min, "qrev_pct": max, "ibias_ua": max, "turn_ons": max,
         "off_current_pct": max}


class StudyError(Exception):
    pass


def load_sets(path=SETS):
    path = Path(path)
    found = read_toml(path, StudyError, "comparator sets").get("set")
    if not isinstance(found, list) or not found:
        raise StudyError(f"{path}: no [[set]] entries")
    names = set()
    for entry in found:
        if entry.get("topology") not in KEYS:
            raise StudyError(f"{path}: set {entry.get('name')}: topology is {' or '.join(KEYS)}")
        missing = [key for key in KEYS[entry["topology"]] if key not in entry]
        if missing:
            raise StudyError(f"{path}: set {entry.get('name')} has no {', '.join(missing)}")
        if entry["topology"] == "replica" and entry["release"] not in ("inverter", "pmos"):
            raise StudyError(f"{path}: set {entry['name']}: release is inverter or pmos")
        if entry["topology"] == "stage" and entry["cascode"].get("gate") not in CASCODE_GATES:
            raise StudyError(f"{path}: set {entry['name']}: the cascode gate is {' or '.join(CASCODE_GATES)}")
        wiring = entry.get("wiring", {})
        if not isinstance(wiring, dict) or not all(isinstance(value, (int, float)) and value > 0
                                                   for value in wiring.values()):
            raise StudyError(f"{path}: set {entry.get('name')}: wiring maps nodes to capacitances in fF above 0")
        if entry["name"] in names:
            raise StudyError(f"{path}: set {entry['name']} is listed twice")
        names.add(entry["name"])
    return found


def width(value):
    return f"{value:.4g}u"


# the second inverter, the driver and the arm latch, which both kinds keep from Rectifier v1
DRIVER = [
    "XMP4 o2 o1 vcmp vcmp sg13_hv_pmos w=2u l=0.45u ng=1",
    "XMN4 o2 o1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1",
    "XMP5 gate o2 vcmp vcmp sg13_hv_pmos w=6u l=0.45u ng=2",
    "XMN5 gate o2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1",
]
LATCH = [
    "XMN12 armb in vss vss sg13_hv_nmos w=0.5u l=1u ng=1",
    "XMN13 arm d vss vss sg13_hv_nmos w=1u l=0.45u ng=1",
    "XMP7 arm armb vcmp vcmp sg13_hv_pmos w=0.3u l=2u ng=1",
    "XMN14 arm armb vss vss sg13_hv_nmos w=0.3u l=1u ng=1",
    "XMP8 armb arm vcmp vcmp sg13_hv_pmos w=0.3u l=2u ng=1",
    "XMN15 armb arm vss vss sg13_hv_nmos w=0.3u l=1u ng=1",
]


def comparator(entry):
    text = {"replica": replica_comparator, "state": state_comparator, "stage": stage_comparator}[entry["topology"]](entry)
    wiring = [f"Cwire_{node} {node} vss {value}f" for node, value in entry.get("wiring", {}).items()]
    return text.replace("\n.ends", "".join("\n" + line for line in wiring) + "\n.ends")


def replica_comparator(entry):
    """rect_cmp of Rectifier v1 with a hold PMOS on out, a main turn-off branch of the set's size and a
    replica branch that resets the arm latch once the terminal lies below the replica's threshold."""
    load, finger, unit, count = entry["load"], entry["load_finger"], entry["pair_unit"], entry["input"]
    replica = entry["replica_input"]
    release = {
        "inverter": ["XMP11 s r vcmp vcmp sg13_hv_pmos w=0.3u l=0.45u ng=1",
                     "XMN19 s r vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1",
                     "XMN20 arm s vss vss sg13_hv_nmos w=1u l=0.45u ng=1"],
        "pmos": ["XMP11 armb r vcmp vcmp sg13_hv_pmos w=1u l=0.45u ng=1"],
    }[entry["release"]]
    lines = [
        ".subckt rect_cmp in vcmp pb gate vss",
        "XMP1 nh pb vcmp vcmp sg13_hv_pmos w=0.7u l=1u ng=1",
        f"XMP2 out pb vcmp vcmp sg13_hv_pmos w={width(load * finger)} l=1u ng={load}",
        "XMN6 nh nh nr vss sg13_hv_nmos w=2u l=1u ng=1",
        f"XMN1 nr nr vss vss sg13_hv_nmos w={width(unit)} l=1u ng=1",
        f"XMN2 hx nr in vss sg13_hv_nmos w={width(unit * count)} l=1u ng={count}",
        "XMN8 out o1 hx vss sg13_hv_nmos w=2u l=0.45u ng=1",
        "XMN7 ax nh in vss sg13_hv_nmos w=4u l=1u ng=1",
        "XMN9 out arm ax vss sg13_hv_nmos w=1u l=0.45u ng=1",
        "XMN16 vss nr vss vss sg13_hv_nmos w=14u l=10u ng=2",
        "XMN17 vss nh vss vss sg13_hv_nmos w=7u l=7u ng=1",
        "XMP3 o1 out vcmp vcmp sg13_hv_pmos w=0.3u l=0.45u ng=1",
        "XMN3 o1 out vss vss sg13_hv_nmos w=1u l=0.45u ng=1",
        *DRIVER,
        "XMP6 d o2 vcmp vcmp sg13_hv_pmos w=0.3u l=10u ng=1",
        "XMN10 d o2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1",
        "XMN11 vss d vss vss sg13_hv_nmos w=2u l=2u ng=1",
        *LATCH,
        "XMP9 out o1 vcmp vcmp sg13_hv_pmos w=0.3u l=1u ng=1",
        f"XMP10 r pb vcmp vcmp sg13_hv_pmos w={width(entry['replica_load'] * entry['replica_finger'])} l=1u "
        f"ng={entry['replica_load']}",
        f"XMN18 r nr in vss sg13_hv_nmos w={width(replica['w'])} l={width(replica['l'])} ng={replica['ng']}",
        *release,
        ".ends",
    ]
    return "\n".join(lines)


def references(unit):
    """nh and nr with their capacitors, which the state and stage kinds share."""
    return [
        "XMP1 nh pb vcmp vcmp sg13_hv_pmos w=0.7u l=1u ng=1",
        "XMN6 nh nh nr vss sg13_hv_nmos w=2u l=1u ng=1",
        f"XMN1 nr nr vss vss sg13_hv_nmos w={width(unit)} l=1u ng=1",
        "XMN16 vss nr vss vss sg13_hv_nmos w=14u l=10u ng=2",
        "XMN17 vss nh vss vss sg13_hv_nmos w=7u l=7u ng=1",
    ]


def state_logic(entry, first_inverter_p=0.3, release=1.0):
    """Keeper, release, arm clear, first inverter, open hold, driver, timer and arm latch that the state
    and stage kinds share. The state kind keeps the widths of Rectifier v1 for the first inverter's
    PMOS and the release stack, and the stage kind names its own."""
    cap = entry["timer_cap"]
    return [
        "XMP9 out o1 vcmp vcmp sg13_hv_pmos w=0.3u l=1u ng=1",
        "XMN21 out hxb w1 vss sg13_hv_nmos w=0.3u l=1u ng=1",
        "XMN30 w1 o1 vss vss sg13_hv_nmos w=0.3u l=1u ng=1",
        f"XMP12 u hxb vcmp vcmp sg13_hv_pmos w={width(release)} l=0.45u ng=1",
        f"XMP13 out arm u vcmp sg13_hv_pmos w={width(release)} l=0.45u ng=1",
        "XMN20 arm hxb v1 vss sg13_hv_nmos w=1u l=0.45u ng=1",
        "XMN22 v1 gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1",
        f"XMP3 o1 out vcmp vcmp sg13_hv_pmos w={width(first_inverter_p)} l=0.45u ng=1",
        "XMN3 o1 out vss vss sg13_hv_nmos w=1u l=0.45u ng=1",
        "XMN28 o1 in vss vss sg13_hv_nmos w=0.3u l=1u ng=1",
        *DRIVER,
        f"XMP6 d o2 vcmp vcmp sg13_hv_pmos w=0.3u l={width(entry['timer_length'])} ng=1",
        "XMN10 d o2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1",
        f"XMN11 vss d vss vss sg13_hv_nmos w={width(cap['w'])} l={width(cap['l'])} ng=1",
        *LATCH,
    ]


def state_comparator(entry):
    """rect_cmp whose turn-off input drives its own node hx. The arm latch is reset once hx has fallen
    with the switch on, after which the keeper holds out low until hx rises again and the PMOS stack
    pulls out high. The open state is held by XMP9, and XMN28 holds it while the terminal is high."""
    load, finger, unit, count = entry["load"], entry["load_finger"], entry["pair_unit"], entry["input"]
    lines = [
        ".subckt rect_cmp in vcmp pb gate vss",
        *references(unit),
        f"XMP2 hx pb vcmp vcmp sg13_hv_pmos w={width(load * finger)} l=1u ng={load}",
        f"XMN2 hx nr in vss sg13_hv_nmos w={width(unit * count)} l=1u ng={count}",
        "XMP16 hxb hx vcmp vcmp sg13_hv_pmos w=0.5u l=0.45u ng=1",
        "XMN26 hxb hx vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1",
        f"XMN7 ax nh in vss sg13_hv_nmos w={width(entry['turn_on'])} l=1u ng=1",
        "XMN9 out arm ax vss sg13_hv_nmos w=1u l=0.45u ng=1",
        *state_logic(entry),
        ".ends",
    ]
    return "\n".join(lines)


def stage_comparator(entry):
    """rect_cmp whose turn-off input drives the low-impedance source m of a cascode. The cascode's drain
    hx carries the load current and a follower that holds it near the trip point of the next stage, fed
    from a capped source. The next stage is an inverter whose PMOS is starved while the turn-off is armed
    and helped by a boost PMOS before, so that hxb rises fast at the start of a conduction and falls on a
    low trip at its end. The disarmed turn-on input is held off by clamping ax to vss."""
    unit, cascode, follower = entry["pair_unit"], entry["cascode"], entry["follower"]
    inverter_p, inverter_n = entry["inverter_p"], entry["inverter_n"]
    starve, boost = entry["starve"], entry["boost"]
    inverter_source = "s" if starve else "vcmp"
    lines = [
        ".subckt rect_cmp in vcmp pb gate vss",
        *references(unit),
        f"XMN2 m nr in vss sg13_hv_nmos w={width(unit * entry['input'])} l=1u ng={entry['input']}",
        f"XMN40 hx {cascode['gate']} m vss sg13_hv_nmos w={width(cascode['w'])} l={width(cascode['l'])} ng=1",
        f"XMP2 hx pb vcmp vcmp sg13_hv_pmos w={width(0.7 * entry['load'])} l=1u ng={entry['load']}",
        f"XMP40 k pb vcmp vcmp sg13_hv_pmos w={width(0.7 * entry['clamp'])} l=1u ng={entry['clamp']}",
        f"XMN41 k nh hx vss sg13_hv_nmos w={width(follower['w'])} l={width(follower['l'])} ng=1",
        *([f"XMP41 s pb vcmp vcmp sg13_hv_pmos w={width(0.7 * starve)} l=1u ng={starve}"] if starve else []),
        *([f"XMP44 {inverter_source} armb vcmp vcmp sg13_hv_pmos w={width(boost)} l=0.45u ng=1"] if boost else []),
        f"XMP16 hxb hx {inverter_source} vcmp sg13_hv_pmos w={width(inverter_p['w'])} l={width(inverter_p['l'])} ng=1",
        f"XMN26 hxb hx vss vss sg13_hv_nmos w={width(inverter_n['w'])} l={width(inverter_n['l'])} ng=1",
        f"XMN7 ax nh in vss sg13_hv_nmos w={width(entry['turn_on'])} l=1u ng=1",
        "XMN9 out arm ax vss sg13_hv_nmos w=1u l=0.45u ng=1",
        "XMN42 ax armb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1",
        *state_logic(entry, entry["first_inverter_p"], entry["release_width"]),
        ".ends",
    ]
    return "\n".join(lines)


def netlist(entry, base=BASE):
    text = Path(base).read_text()
    start = text.find(".subckt rect_cmp ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise StudyError(f"{base}: no rect_cmp subcircuit")
    return text[:start] + comparator(entry) + text[end + len(".ends"):]


def run_point(job):
    name, cells, corner, vdd, folder = job
    try:
        return name, corner, vdd, spice.run(STEADY, cells, LIMITS, corner, vdd, folder, TIMEOUT), None
    except spice.SpiceError as problem:
        return name, corner, vdd, {}, str(problem)


def worst(points):
    """Worst of each figure over a set's points, with the point, from [(corner, vdd, figures)]."""
    if not points:
        raise StudyError("no points")
    result = {}
    for figure, pick in WORST.items():
        found = [(figures[figure], corner, vdd) for corner, vdd, figures in points if figure in figures]
        if len(found) != len(points):
            raise StudyError(f"{figure} is missing at {len(points) - len(found)} of {len(points)} points")
        if any(not math.isfinite(value) for value, _, _ in found):
            raise StudyError(f"{figure} is not a number at some point")
        value = pick(value for value, _, _ in found)
        result[figure] = next((value, corner, vdd) for value2, corner, vdd in found if value2 == value)
    result["fewest_turn_ons"] = min(((figures["turn_ons"], corner, vdd) for corner, vdd, figures in points),
                                    key=lambda item: item[0])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ottsize.comparator_study",
                                     description="Steady runs of the Rectifier v2 comparator sets on the schematic.")
    parser.add_argument("names", nargs="*", help="sets to run, all when none is named")
    parser.add_argument("--sets", default=str(SETS))
    parser.add_argument("--out", default="build/comparator_study")
    parser.add_argument("-j", "--jobs", type=int, default=max(1, len(os.sched_getaffinity(0)) // 2))
    args = parser.parse_args(argv)
    try:
        sets = load_sets(args.sets)
        unknown = set(args.names) - {entry["name"] for entry in sets}
        if unknown:
            raise StudyError(f"no set named {', '.join(sorted(unknown))}")
        chosen = [entry for entry in sets if not args.names or entry["name"] in args.names]
        out = Path(args.out)
        jobs = []
        for entry in chosen:
            folder = out / entry["name"]
            folder.mkdir(parents=True, exist_ok=True)
            cells = folder / "rectifier.spice"
            cells.write_text(netlist(entry))
            jobs += [(entry["name"], cells, corner, vdd, folder / f"{corner}_{vdd}") for corner in CORNERS for vdd in INPUTS]
        results = {entry["name"]: [] for entry in chosen}
        failed = []
        with ProcessPoolExecutor(args.jobs) as pool, open(out / "points.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["set", "corner", "vdd", *WORST])
            for name, corner, vdd, figures, problem in pool.map(run_point, jobs):
                if problem:
                    failed.append(f"{name} {corner} {vdd}: {problem}")
                    continue
                results[name].append((corner, vdd, figures))
                writer.writerow([name, corner, vdd, *(figures.get(figure, "") for figure in WORST)])
        for name, points in results.items():
            picked = worst(points)
            print(name + ": " + ", ".join(f"{figure} {value:.4g} at {corner} {vdd}"
                                          for figure, (value, corner, vdd) in picked.items()))
        if failed:
            raise StudyError("runs failed: " + "; ".join(failed))
    except StudyError as problem:
        print(f"comparator study: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
