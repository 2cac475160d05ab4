import argparse
import math
import sys
from pathlib import Path

from ottsize import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/turn_off_stage.sp"
LIMITS = ROOT / "signoff/rectifier.limits.toml"
FIGURES = ("clamp_v", "trip_v", "current_ua", "capacitance_ff", "delay_ns")
# a factor of 2 in the current, the swing or the capacitance falls outside this band
FACTOR = 1.5


class TurnOffError(Exception):
    pass


def hand_delay_ns(capacitance_ff, swing_v, current_ua):
    """Time for a current to move a node's capacitance through its swing, C x dV / I, in ns."""
    for name, value in (("capacitance", capacitance_ff), ("swing", swing_v), ("current", current_ua)):
        if not math.isfinite(value) or value <= 0:
            raise TurnOffError(f"the {name} is {value}, and a hand delay needs it above 0")
    return capacitance_ff * swing_v / current_ua


def compare(figures, factor=FACTOR):
    """Measured stage delay against the hand figure from the figures of one run. Returns the hand
    figure, the ratio of measured to hand and whether the ratio lies within the factor either way."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TurnOffError(f"the run printed no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in FIGURES):
        raise TurnOffError("a figure of the run is not a number")
    hand = hand_delay_ns(figures["capacitance_ff"], figures["trip_v"] - figures["clamp_v"], figures["current_ua"])
    if figures["delay_ns"] <= 0:
        raise TurnOffError(f"the measured delay is {figures['delay_ns']} ns")
    ratio = figures["delay_ns"] / hand
    return hand, ratio, 1 / factor <= ratio <= factor


def run(folder, deck=DECK, corner="typ_85", vdd=2.5, timeout=300):
    return spice.run(deck, None, LIMITS, corner, vdd, folder, timeout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ottsize.turn_off",
                                     description="Delay of the turn-off stage alone against C x dV / I.")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--corner", default="typ_85")
    parser.add_argument("--out", default="build/turn_off")
    args = parser.parse_args(argv)
    try:
        figures = run(args.out, args.deck, args.corner)
        hand, ratio, agrees = compare(figures)
    except (spice.SpiceError, TurnOffError) as problem:
        print(f"turn-off stage: {problem}", file=sys.stderr)
        return 1
    print(f"{args.corner}: measured {figures['delay_ns']:.3g} ns, hand {hand:.3g} ns from "
          f"{figures['capacitance_ff']:.3g} fF x ({figures['trip_v']:.3f} - {figures['clamp_v']:.3f}) V / "
          f"{figures['current_ua']:.3g} uA, ratio {ratio:.3f}")
    if not agrees:
        print(f"turn-off stage: the ratio lies outside 1/{FACTOR} to {FACTOR}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
