import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ottsize import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/rectifier.limits.toml"
CELLS = ROOT / "tests/cases/rectifier.reference.spice"
FIRST_BLOCK = ROOT / "tests/cases/first_block.spice"
RECTIFIER_V1 = ROOT / "tests/cases/rectifier_v1.spice"
STEADY = ROOT / "benches/steady.sp"
PERIOD = 1 / 13.56e6
FIRST = 4
CYCLES = 3
WINDOW = (FIRST * PERIOD, (FIRST + CYCLES) * PERIOD)
RL = 5000
NO_LAG_NS = 1000
NO_OPENING_PCT = 1000

# An opening is the gate falling through 90 % of vcmp, as it leaves its on level. By half of vcmp
# the switch has already partly turned off.
ON_LEVEL = 0.9

# The figures that the decks print, against the same run's waveforms at typ_85 and 3.0 V on the
# schematic. A factor of 2, a swapped meter or a window in the wrong place shows as a miss.
WAVES = {
    "steady": "v(vrec) i(vmout) v(pin1) i(vm1) v(pin2) i(vm2) i(vmrec) i(vmcmp) v(xdut.gn1) v(xdut.gn2) v(pincmp)",
    "startup": "v(vrec)",
}

# The first block at fast_85 and 3.3 V is where the design review found two rises of each gate in
# every cycle, and Rectifier v1 at fast_0 and 3.0 V is where a switch opened early and closed again
# in the same half cycle. The held-off block never closes its switches. The first block at typ_85 and
# 3.0 V repeats from cycle to cycle, so it carries the comparisons that Rectifier v1 misses there.
# The tail-current copy is the sizes file with its planted fault, at the point where its extracted
# run stopped in the faults check of commit ab872d3, and the draining block passes no charge at all.
TAIL_CURRENT = "tail_current"
RUNS = {
    "steady": ("steady", CELLS, "typ_85", 3.0),
    "startup": ("startup", CELLS, "typ_85", 3.0),
    "first_block_steady": ("steady", FIRST_BLOCK, "typ_85", 3.0),
    "first_block": (None, FIRST_BLOCK, "fast_85", 3.3),
    "rectifier_v1_fast": ("steady", RECTIFIER_V1, "fast_0", 3.0),
    "held_off": (None, ROOT / "tests/cases/held_off_rectifier.spice", "typ_85", 3.0),
    "tail_current": (None, TAIL_CURRENT, "slow_0", 3.0),
    "draining": (None, ROOT / "tests/cases/draining_rectifier.spice", "typ_85", 3.0),
}
PRINTED = ["vin_pk", "vin_err_pct", "vrec", "vcr", "pce_pct", "qrev_pct", "ibias_ua", "ripple_mv", "drive_v",
           "turn_ons", "ton_lag_ns", "off_current_pct"]

# At typ_85 and 3.0 V the schematic Rectifier v1 alternates between a long and a short conduction
# from one cycle to the next (Benches, section Hand comparison), so these three comparisons are
# listed misses on it and must hold on the first block.
REPEATS = pytest.mark.xfail(reason="schematic Rectifier v1 does not repeat from cycle to cycle at typ_85 and 3.0 V", strict=False)
STEADY_RUNS = ["first_block_steady", pytest.param("steady", marks=REPEATS)]


def with_waves(bench, name, folder):
    text = (ROOT / f"benches/{bench}.sp").read_text()
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace("\n.endc", f"\nwrdata {name}.txt {WAVES[bench]}\n.endc", 1))
    return deck


def waves(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {count} signals")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def steady_waves(path):
    names = WAVES["steady"].split()
    time, signals = waves(path, len(names))
    return time, dict(zip(names, signals))


def upward(time, signal):
    index = np.flatnonzero((signal[:-1] <= 0) & (signal[1:] > 0))
    step = time[index + 1] - time[index]
    return time[index] - signal[index] * step / (signal[index + 1] - signal[index])


def downward(time, signal):
    index = np.flatnonzero((signal[:-1] > 0) & (signal[1:] <= 0))
    step = time[index + 1] - time[index]
    return time[index] + signal[index] * step / (signal[index] - signal[index + 1])


# the largest count of one gate's rises in one cycle, or 0 when a gate misses a cycle
def turn_ons(rises, start, cycle, cycles=CYCLES):
    counts = [np.count_nonzero((times >= start + k * cycle) & (times < start + (k + 1) * cycle))
              for times in rises for k in range(cycles)]
    return max(counts) if min(counts) > 0 else 0


# Each rise is paired with the first crossing after the last arm at or before it. None when a rise
# has no such crossing.
def lags(rises, arms, crossings):
    arm = np.searchsorted(arms, rises, side="right") - 1
    if (arm < 0).any():
        return None
    crossing = np.searchsorted(crossings, arms[arm], side="right")
    if (crossing >= len(crossings)).any():
        return None
    return rises - crossings[crossing]


def ton_lag_ns(rises, arms, crossings, start, stop):
    latest = -math.inf
    for times, arm, crossing in zip(rises, arms, crossings):
        found = lags(times[(times >= start) & (times < stop)], arm, crossing)
        if found is None or len(found) == 0:
            return NO_LAG_NS
        latest = max(latest, 1e9 * found.max())
    return latest


# Forward current out of a terminal at each fall of its gate through zero, as a share of the largest
# forward current between the terminal's arms around that fall. The stretch before the first arm
# counts as one.
def opening_shares(time, gate, arm, forward):
    index = np.flatnonzero((gate[:-1] > 0) & (gate[1:] <= 0))
    part = gate[index] / (gate[index] - gate[index + 1])
    opens = time[index] + part * (time[index + 1] - time[index])
    currents = forward[index] + part * (forward[index + 1] - forward[index])
    bounds = np.concatenate(([time[0]], upward(time, arm), [math.inf]))
    shares = []
    for at, current in zip(opens, currents):
        k = np.searchsorted(bounds, at, side="right") - 1
        peak = forward[(time >= bounds[k]) & (time < bounds[k + 1])].max(initial=0)
        shares.append(max(current, 0) / peak if peak > 0 else 0)
    return opens, np.array(shares)


def off_current_pct(time, gates, arms, forwards, start, stop):
    largest = 0
    for gate, arm, forward in zip(gates, arms, forwards):
        opens, shares = opening_shares(time, gate, arm, forward)
        inside = (opens >= start) & (opens < stop)
        if not inside.any():
            return NO_OPENING_PCT
        largest = max(largest, shares[inside].max())
    return 100 * largest


# gates less their on level, arms less half of vcmp, and the forward current out of each terminal
def opening_signals(wave):
    vcmp = wave["v(pincmp)"]
    gates = [wave[f"v(xdut.gn{side})"] - ON_LEVEL * vcmp for side in (1, 2)]
    arms = [wave[f"v(pin{side})"] - vcmp / 2 for side in (1, 2)]
    forwards = [-wave[f"i(vm{side})"] for side in (1, 2)]
    return gates, arms, forwards


def waves_off_current_pct(path, start, stop):
    time, wave = steady_waves(path)
    return off_current_pct(time, *opening_signals(wave), start, stop)


def faulted_netlist(patch, folder):
    """The schematic netlist of the sizes file with a planted fault of tests/faults applied."""
    (folder / "design").mkdir(parents=True)
    shutil.copy(ROOT / "design/rectifier.sizes.toml", folder / "design")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=folder, check=True)
    subprocess.run([sys.executable, "-m", "ottsize.schematic", "design/rectifier.sizes.toml", "xschem"], cwd=folder,
                   check=True, capture_output=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    return folder / "xschem/rectifier.spice"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("figures")
    tail_current = faulted_netlist("tail_current.patch", folder / "tail_current_copy")

    def one(name):
        bench, cells, corner, vdd = RUNS[name]
        cells = tail_current if cells == TAIL_CURRENT else cells
        deck = with_waves(bench, name, folder) if bench else STEADY
        run = folder / name
        return name, (spice.run(deck, cells, LIMITS, corner, vdd, run), run / f"{name}.txt")

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, RUNS))


def window(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    return np.trapezoid(signal[keep], time[keep]) / (time[keep][-1] - time[keep][0])


@pytest.mark.parametrize("name", STEADY_RUNS)
def test_vrec_against_load_current(runs, name):
    figures, path = runs[name]
    time, wave = steady_waves(path)
    start, stop = WINDOW
    load = window(time, wave["i(vmout)"], start, stop) * RL
    print(f"vrec printed {figures['vrec']:.4f} V, mean load current times RL {load:.4f} V")
    assert load == pytest.approx(figures["vrec"], rel=0.03)


# The steady deck of commit 9304e62, which trimmed the drive at cycle 20 and measured cycles 28 to
# 38, let VREC drift by 4.4 mV across its window at this point. The start point from the link
# phasors and one probe must keep the drift at less than half of that.
@pytest.mark.parametrize("name", STEADY_RUNS)
def test_vrec_drift_across_the_window(runs, name):
    _figures, path = runs[name]
    time, wave = steady_waves(path)
    start, stop = WINDOW
    first = window(time, wave["v(vrec)"], start, start + PERIOD)
    last = window(time, wave["v(vrec)"], stop - PERIOD, stop)
    print(f"vrec drift across the window {1e3 * (last - first):+.2f} mV")
    assert abs(last - first) < 2e-3


@pytest.mark.parametrize("name", ["first_block_steady", "steady"])
def test_pce_against_the_two_powers(runs, name):
    figures, path = runs[name]
    time, wave = steady_waves(path)
    start, stop = WINDOW
    output = window(time, wave["v(vrec)"] * wave["i(vmout)"], start, stop)
    input = window(time, wave["v(pin1)"] * wave["i(vm1)"] + wave["v(pin2)"] * wave["i(vm2)"], start, stop)
    print(f"pce printed {figures['pce_pct']:.3f} %, powers {1e3 * output:.4f} mW over {1e3 * input:.4f} mW")
    assert 100 * output / input == pytest.approx(figures["pce_pct"], rel=0.01)
    assert 1e6 * window(time, wave["i(vmcmp)"], start, stop) == pytest.approx(figures["ibias_ua"], rel=0.01)


@pytest.mark.parametrize("name", STEADY_RUNS)
def test_reverse_charge_sense(runs, name):
    figures, path = runs[name]
    time, wave = steady_waves(path)
    irec = wave["i(vmrec)"]
    keep = (time >= WINDOW[0]) & (time <= WINDOW[1])
    forward = np.trapezoid(np.clip(irec[keep], 0, None), time[keep])
    reverse = np.trapezoid(np.clip(-irec[keep], 0, None), time[keep])
    print(f"qrev printed {figures['qrev_pct']:.3f} %, window charges {100 * reverse / forward:.3f} %")
    assert 100 * reverse / forward == pytest.approx(figures["qrev_pct"], rel=0.05)


def test_t90_is_the_last_upward_crossing(runs):
    figures, path = runs["startup"]
    time, (vrec,) = waves(path, 1)
    level = 0.9 * figures["vrec_active"]
    above = vrec >= level
    rising = np.where(~above[:-1] & above[1:])[0]
    assert len(rising) > 0
    last = rising[-1]
    crossing = time[last] + (level - vrec[last]) * (time[last + 1] - time[last]) / (vrec[last + 1] - vrec[last])
    print(f"t90 printed {figures['t90_us']:.4f} us, last upward crossing in the waveform {1e6 * crossing:.4f} us")
    assert 1e6 * crossing == pytest.approx(figures["t90_us"], abs=0.005)
    assert figures["settled"] == 1


# The lag from the terminal's rising crossing or from the gate's falling edge lies more than 1 ns
# away from the printed lag at this point, so either mistake in the deck would show.
def test_turn_ons_and_lag_against_the_gates(runs):
    figures, path = runs["steady"]
    time, wave = steady_waves(path)
    half = wave["v(pincmp)"] / 2
    start, stop = WINDOW
    gates = [wave["v(xdut.gn1)"] - half, wave["v(xdut.gn2)"] - half]
    terminals = [wave["v(pin1)"], wave["v(pin2)"]]
    rises = [upward(time, gate) for gate in gates]
    arms = [upward(time, terminal - half) for terminal in terminals]
    falls = [downward(time, terminal) for terminal in terminals]
    lag = ton_lag_ns(rises, arms, falls, start, stop)
    wrong = {
        "rising terminal crossing":
            ton_lag_ns(rises, arms, [upward(time, terminal) for terminal in terminals], start, stop),
        "falling gate edge": ton_lag_ns([downward(time, gate) for gate in gates], arms, falls, start, stop),
    }
    print(f"turn_ons printed {figures['turn_ons']:.0f}, from the gates {turn_ons(rises, start, PERIOD)}")
    print(f"ton_lag_ns printed {figures['ton_lag_ns']:.4f}, from the gates {lag:.4f}, "
          + ", ".join(f"from the {name} {value:.4f}" for name, value in wrong.items()))
    assert figures["turn_ons"] == turn_ons(rises, start, PERIOD)
    assert figures["ton_lag_ns"] == pytest.approx(lag, abs=0.01)
    for name, value in wrong.items():
        assert abs(value - figures["ton_lag_ns"]) > 1, name


# A meter read in its own sense or the gate's rises in place of its falls lies more than 1 % of the
# peak away from the printed share at this point, so either mistake in the deck would show.
def test_off_current_against_the_waves(runs):
    figures, path = runs["steady"]
    time, wave = steady_waves(path)
    gates, arms, forwards = opening_signals(wave)
    share = waves_off_current_pct(path, *WINDOW)
    wrong = {
        "meter's own sense": off_current_pct(time, gates, arms, [-forward for forward in forwards], *WINDOW),
        "gate's rises": off_current_pct(time, [-gate for gate in gates], arms, forwards, *WINDOW),
    }
    print(f"off_current_pct printed {figures['off_current_pct']:.4f}, from the waves {share:.4f}, "
          + ", ".join(f"from the {name} {value:.4f}" for name, value in wrong.items()))
    assert figures["off_current_pct"] == pytest.approx(share, abs=0.01)
    for name, value in wrong.items():
        assert abs(value - figures["off_current_pct"]) > 1, name


# The band holds switch 1's 47.5 % in the opening run (Benches, section Hand comparison), not half or twice it.
def test_rectifier_v1_opens_early_at_fast_0(runs):
    figures, path = runs["rectifier_v1_fast"]
    time, wave = steady_waves(path)
    gates, arms, forwards = opening_signals(wave)
    sides = [off_current_pct(time, [gate], [arm], [forward], *WINDOW)
             for gate, arm, forward in zip(gates, arms, forwards)]
    print(f"rectifier v1 at fast_0 and 3.0 V: " + ", ".join(f"{key} {figures[key]:.4g}" for key in PRINTED)
          + f"; from the waves, switch 1 {sides[0]:.2f} %, switch 2 {sides[1]:.2f} %")
    assert figures["turn_ons"] == 2
    assert 35 <= sides[0] <= 65
    assert figures["off_current_pct"] == pytest.approx(max(sides), abs=0.01)


def test_first_block_turns_on_twice(runs):
    figures, _path = runs["first_block"]
    print(f"first block at fast_85 and 3.3 V: turn_ons {figures['turn_ons']:.0f}, "
          f"ton_lag_ns {figures['ton_lag_ns']:.3f}")
    assert figures["turn_ons"] == 2


def test_held_off_block_prints_no_turn_on(runs):
    figures, _path = runs["held_off"]
    assert figures["turn_ons"] == 0
    assert figures["ton_lag_ns"] == NO_LAG_NS
    assert figures["off_current_pct"] == NO_OPENING_PCT


# A block that does not rectify must still run to the deck's last line, so that its rows fail
# instead of voiding the run.
@pytest.mark.parametrize("name", ["held_off", "tail_current", "draining"])
def test_broken_block_prints_every_figure(runs, name):
    figures, _path = runs[name]
    print(f"{name}: " + ", ".join(f"{key} {figures[key]:.4g}" for key in PRINTED if key in figures))
    assert sorted(figures) == sorted(PRINTED)


def test_block_without_forward_charge_prints_a_failing_reverse_charge(runs):
    figures, _path = runs["draining"]
    assert figures["qrev_pct"] > 5
    assert figures["pce_pct"] < 65


# Made-up waves of one carrier cycle as (ns, V) corners, with vcmp at 2 V so that half of vcmp is
# 1 V. Terminal 1 falls through zero at 32 ns, rises through zero at 51 ns and through 1 V at
# 52 ns. Terminal 2 falls through zero at 12 ns and rises through 1 V at 27 ns. The dipping copy of
# terminal 1 falls through zero again at 38.5 ns.
TERMINAL_1 = [(0, 2), (30, 2), (33, -1), (50, -1), (53, 2)]
TERMINAL_2 = [(0, 2), (10, 2), (13, -1), (25, -1), (28, 2)]
DIPPING = [(0, 2), (30, 2), (33, -1), (35, -1), (37, 0.5), (38, 0.5), (39.5, -1), (50, -1), (53, 2)]

# Forward currents out of the terminals as (ns, mA) corners. The current of terminal 1 peaks at
# 8 mA at 36 ns, ends at 44 ns and reverses to 1 mA at 45 ns, and that of terminal 2 is the same
# 20 ns earlier. The lower copy of terminal 1 holds 4 mA from 34 to 38 ns and ends at 42 ns.
CURRENT_1 = [(0, 0), (32, 0), (36, 8), (44, 0), (45, -1), (46, 0)]
CURRENT_2 = [(0, 0), (12, 0), (16, 8), (24, 0), (25, -1), (26, 0)]
LOWER = [(0, 0), (32, 0), (34, 4), (38, 4), (42, 0), (43, -1), (44, 0)]


# a gate pulse through 1 V at the given time when its top is 2 V
def pulse(at, top=2.0):
    return [(at - 0.5, 0), (at + 0.5, top), (at + 3, top), (at + 4, 0)]


# pulses at the same times in every cycle, with extra ones in some cycles and none in others
def pulses(every, extra=None, skip=(), top=2.0):
    extra = extra or {}
    times = [[] if k in skip else sorted(every + extra.get(k, [])) for k in range(14)]
    return [[point for at in cycle for point in pulse(at, top)] for cycle in times]


def repeat(shape):
    return [shape] * 14


STEADY_CURRENT = repeat(CURRENT_1)

# Each gate pulse rises through 1 V at its time and falls through 1.8 V, 90 % of vcmp, 3.1 ns later,
# so gate 1 at 35.5 ns opens with 5.4 mA of 8 mA, 67.5 %, and gate 2 at 15 ns with 5.9 mA, 73.75 %.
# name: gate 1, gate 2, terminal 1, current 1, turn_ons, ton_lag_ns, off_current_pct
MADE_UP = {
    "single": (pulses([35.5]), pulses([15]), TERMINAL_1, STEADY_CURRENT, 1, 3.5, 73.75),
    "doubled_gate_1": (pulses([35.5], {6: [47.5]}), pulses([15]), TERMINAL_1, STEADY_CURRENT, 2, 15.5, 73.75),
    "doubled_gate_2": (pulses([35.5]), pulses([15], {6: [21]}), TERMINAL_1, STEADY_CURRENT, 2, 9.0, 73.75),
    "doubled_before_window": (pulses([35.5], {2: [47.5]}), pulses([15]), TERMINAL_1, STEADY_CURRENT, 1, 3.5, 73.75),
    "missing_cycle": (pulses([35.5]), pulses([15], skip={6}), TERMINAL_1, STEADY_CURRENT, 0, 3.5, 73.75),
    "never": (pulses([35.5]), pulses([]), TERMINAL_1, STEADY_CURRENT, 0, NO_LAG_NS, NO_OPENING_PCT),
    "below_half": (pulses([35.5]), pulses([15], top=0.99), TERMINAL_1, STEADY_CURRENT, 0, NO_LAG_NS, NO_OPENING_PCT),
    "above_half": (pulses([35.5]), pulses([15], top=1.01), TERMINAL_1, STEADY_CURRENT, 1, 3.5, NO_OPENING_PCT),
    "below_on_level": (pulses([35.5]), pulses([15], top=1.79), TERMINAL_1, STEADY_CURRENT, 1, 3.5, NO_OPENING_PCT),
    "above_on_level": (pulses([35.5]), pulses([15], top=1.81), TERMINAL_1, STEADY_CURRENT, 1, 3.5, 100 * (6 - 1 / 181) / 8),
    "dipping_terminal": (pulses([40.5]), pulses([15]), DIPPING, STEADY_CURRENT, 1, 8.5, 73.75),
    "lead": (pulses([31.5]), pulses([11]), TERMINAL_1, STEADY_CURRENT, 1, -0.5, 65),
    "after_rising_crossing": (pulses([51.5]), pulses([15]), TERMINAL_1, STEADY_CURRENT, 1, 19.5, 73.75),
    "opening_at_peak": (pulses([32.9]), pulses([15]), TERMINAL_1, STEADY_CURRENT, 1, 3.0, 100),
    "opening_before_the_end": (pulses([40]), pulses([21.5]), TERMINAL_1, STEADY_CURRENT, 1, 9.5, 11.25),
    "opening_after_reversal": (pulses([41.5]), pulses([21.5]), TERMINAL_1, STEADY_CURRENT, 1, 9.5, 0),
    "second_conduction": (pulses([30.5, 40.5]), pulses([21.5]), TERMINAL_1, STEADY_CURRENT, 2, 9.5, 40),
    "larger_share_at_gate_1": (pulses([33.5]), pulses([15]), TERMINAL_1, STEADY_CURRENT, 1, 3.0, 92.5),
    "larger_share_at_gate_2": (pulses([35.5]), pulses([13.5]), TERMINAL_1, STEADY_CURRENT, 1, 3.5, 92.5),
    "lower_peak_in_one_cycle": (pulses([35.5]), pulses([15]), TERMINAL_1, STEADY_CURRENT[:5] + [LOWER] + STEADY_CURRENT[6:],
                                1, 3.5, 85),
}


def corners(cycles, rest=None):
    points = [(k * PERIOD + 1e-9 * at, volts) for k, shape in enumerate(cycles) for at, volts in shape]
    points = points if rest is None else [(0.0, rest)] + points
    return points + [(14 * PERIOD, points[-1][1])]


def made_up_waves(name):
    gate1, gate2, terminal1, current1, *_figures = MADE_UP[name]
    gates = [corners(gate1, 0.0), corners(gate2, 0.0)]
    currents = [[(at, 1e-3 * milliamperes) for at, milliamperes in corners(shape)]
                for shape in (current1, repeat(CURRENT_2))]
    return gates, [corners(repeat(terminal1)), corners(repeat(TERMINAL_2))], currents


def pwl(points):
    return "pwl(" + " ".join(f"{at!r} {volts!r}" for at, volts in points) + ")"


# The deck's own figure block, run on the made-up waves with vcmp at 2 V. Each current source draws
# the forward current out of its coil node through the meter.
def made_up_deck(folder, name):
    (gate1, gate2), (terminal1, terminal2), (current1, current2) = made_up_waves(name)
    text = STEADY.read_text()
    block = text[text.index("* switch turn-ons, turn-on lag and current at opening"):text.index("\nlet vin_pk")]
    cells = folder / f"{name}.spice"
    cells.write_text("\n".join([
        ".subckt rectifier ac1 ac2 vrec vcmp vss",
        f"vgate1 gn1 vss {pwl(gate1)}",
        f"vgate2 gn2 vss {pwl(gate2)}",
        ".ends",
        "",
    ]))
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        "* turn-on and opening figures on made-up waves",
        f"vterminal1 pin1 0 {pwl(terminal1)}",
        f"vterminal2 pin2 0 {pwl(terminal2)}",
        "vm1 ac1 pin1 0",
        "vm2 ac2 pin2 0",
        f"icurrent1 ac1 0 {pwl(current1)}",
        f"icurrent2 ac2 0 {pwl(current2)}",
        "vsupply pincmp 0 2",
        "xdut pin1 pin2 pincmp pincmp 0 rectifier",
        f".tran 0.1n {14 * PERIOD!r}",
        ".control",
        "run",
        f"let cycle = {PERIOD!r}",
        f"let first = {FIRST}",
        f"let cycles = {CYCLES}",
        "let start = first*cycle",
        "let finish = start + cycles*cycle",
        block,
        'echo "turn_ons = $&turn_ons"',
        'echo "ton_lag_ns = $&ton_lag_ns"',
        'echo "off_current_pct = $&off_current_pct"',
        ".endc",
        ".end",
        "",
    ]))
    return deck, cells


@pytest.fixture(scope="module")
def made_up_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("made_up")

    def one(name):
        deck, cells = made_up_deck(folder, name)
        return name, spice.run(deck, cells, LIMITS, "typ_85", 3.0, folder / name)

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, MADE_UP))


@pytest.mark.parametrize("name", MADE_UP)
def test_deck_on_made_up_waves(made_up_runs, name):
    *_waves, count, lag, share = MADE_UP[name]
    assert made_up_runs[name]["turn_ons"] == count
    assert made_up_runs[name]["ton_lag_ns"] == pytest.approx(lag, abs=1e-3)
    assert made_up_runs[name]["off_current_pct"] == pytest.approx(share, abs=1e-3)


@pytest.mark.parametrize("name", MADE_UP)
def test_counting_on_made_up_waves(name):
    *_waves, count, lag, share = MADE_UP[name]
    gates, terminals, currents = made_up_waves(name)
    corner_times = [at for signal in gates + terminals + currents for at, _value in signal]
    time = np.union1d(np.arange(0, 14 * PERIOD, 0.1e-9), corner_times)
    voltages = [np.interp(time, *zip(*signal)) for signal in gates]
    gates = [voltage - 1 for voltage in voltages]
    openings = [voltage - 2 * ON_LEVEL for voltage in voltages]
    terminals = [np.interp(time, *zip(*signal)) for signal in terminals]
    forwards = [np.interp(time, *zip(*signal)) for signal in currents]
    rises = [upward(time, gate) for gate in gates]
    arms = [terminal - 1 for terminal in terminals]
    falls = [downward(time, terminal) for terminal in terminals]
    assert turn_ons(rises, WINDOW[0], PERIOD) == count
    assert ton_lag_ns(rises, [upward(time, arm) for arm in arms], falls, *WINDOW) == pytest.approx(lag, abs=1e-6)
    assert off_current_pct(time, openings, arms, forwards, *WINDOW) == pytest.approx(share, abs=1e-6)


def test_doubled_pulse_counts_two():
    single, doubled = np.array([2.0, 12, 22]), np.array([3.0, 13, 15, 23])
    assert turn_ons([single, doubled], 0, 10, cycles=3) == 2
    assert turn_ons([doubled, single], 0, 10, cycles=3) == 2


def test_missing_pulse_counts_zero():
    single = np.array([2.0, 12, 22])
    assert turn_ons([single, np.array([3.0, 23])], 0, 10, cycles=3) == 0
    assert turn_ons([np.array([]), single], 0, 10, cycles=3) == 0


# The terminal arms at 6.67, falls through zero at 26.67 and rises through zero at 46.67, and the
# gate rises at 48, before the terminal arms again.
def test_rising_terminal_crossing_is_not_paired():
    time = np.array([0, 10, 20, 30, 40, 50, 60.0])
    terminal = np.array([-1, 2, 2, -1, -1, 0.5, 2])
    gate = np.array([-1, -1, -1, -1, -1, 0.25, -1])
    found = lags(upward(time, gate), upward(time, terminal - 1), downward(time, terminal))
    assert found == pytest.approx([48 - 80 / 3])

def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(OSError):
        waves(tmp_path / "none.txt", 1)


def test_truncated_wave_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 0\n")
    with pytest.raises(ValueError):
        waves(path, 1)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0 2\n1e-9 1.x 1e-9 2\n")
    with pytest.raises(ValueError):
        waves(path, 2)


def test_off_current_without_wave_file_fails(tmp_path):
    with pytest.raises(OSError):
        waves_off_current_pct(tmp_path / "none.txt", *WINDOW)


def test_off_current_on_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    count = len(WAVES["steady"].split())
    path.write_text(" ".join(["0"] * 2 * count) + "\n" + " ".join(["1e-9"] * (2 * count - 1) + ["1.x"]) + "\n")
    with pytest.raises(ValueError):
        waves_off_current_pct(path, *WINDOW)
