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
STEADY = ROOT / "benches/steady.sp"
PERIOD = 1 / 13.56e6
FIRST = 4
CYCLES = 3
WINDOW = (FIRST * PERIOD, (FIRST + CYCLES) * PERIOD)
RL = 5000
NO_LAG_NS = 1000

# The figures that the decks print, against the same run's waveforms at typ_85 and 3.0 V on the
# schematic. A factor of 2, a swapped meter or a window in the wrong place shows as a miss.
WAVES = {
    "steady": "v(vrec) i(vmout) v(pin1) i(vm1) v(pin2) i(vm2) i(vmrec) i(vmcmp) v(xdut.gn1) v(xdut.gn2) v(pincmp)",
    "startup": "v(vrec)",
}

# The first block at fast_85 and 3.3 V is where the design review found two rises of each gate in
# every cycle, and the held-off block never closes its switches. The first block at typ_85 and
# 3.0 V repeats from cycle to cycle, so it carries the comparisons that Rectifier v1 misses there.
# The tail-current copy is the sizes file with its planted fault, at the point where its extracted
# run stopped in the faults check of commit ab872d3, and the draining block passes no charge at all.
TAIL_CURRENT = "tail_current"
RUNS = {
    "steady": ("steady", CELLS, "typ_85", 3.0),
    "startup": ("startup", CELLS, "typ_85", 3.0),
    "first_block_steady": ("steady", FIRST_BLOCK, "typ_85", 3.0),
    "first_block": (None, FIRST_BLOCK, "fast_85", 3.3),
    "held_off": (None, ROOT / "tests/cases/held_off_rectifier.spice", "typ_85", 3.0),
    "tail_current": (None, TAIL_CURRENT, "slow_0", 3.0),
    "draining": (None, ROOT / "tests/cases/draining_rectifier.spice", "typ_85", 3.0),
}
PRINTED = ["vin_pk", "vin_err_pct", "vrec", "vcr", "pce_pct", "qrev_pct", "ibias_ua", "ripple_mv", "drive_v",
           "turn_ons", "ton_lag_ns"]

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
# phasors and two probes must keep the drift at less than half of that.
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


def test_first_block_turns_on_twice(runs):
    figures, _path = runs["first_block"]
    print(f"first block at fast_85 and 3.3 V: turn_ons {figures['turn_ons']:.0f}, "
          f"ton_lag_ns {figures['ton_lag_ns']:.3f}")
    assert figures["turn_ons"] == 2


def test_held_off_block_prints_no_turn_on(runs):
    figures, _path = runs["held_off"]
    assert figures["turn_ons"] == 0
    assert figures["ton_lag_ns"] == NO_LAG_NS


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


# name: gate 1, gate 2, terminal 1, turn_ons, ton_lag_ns
MADE_UP = {
    "single": (pulses([35.5]), pulses([15]), TERMINAL_1, 1, 3.5),
    "doubled_gate_1": (pulses([35.5], {6: [47.5]}), pulses([15]), TERMINAL_1, 2, 15.5),
    "doubled_gate_2": (pulses([35.5]), pulses([15], {6: [21]}), TERMINAL_1, 2, 9.0),
    "doubled_before_window": (pulses([35.5], {2: [47.5]}), pulses([15]), TERMINAL_1, 1, 3.5),
    "missing_cycle": (pulses([35.5]), pulses([15], skip={6}), TERMINAL_1, 0, 3.5),
    "never": (pulses([35.5]), pulses([]), TERMINAL_1, 0, NO_LAG_NS),
    "below_half": (pulses([35.5]), pulses([15], top=0.99), TERMINAL_1, 0, NO_LAG_NS),
    "above_half": (pulses([35.5]), pulses([15], top=1.01), TERMINAL_1, 1, 3.5),
    "dipping_terminal": (pulses([40.5]), pulses([15]), DIPPING, 1, 8.5),
    "lead": (pulses([31.5]), pulses([11]), TERMINAL_1, 1, -0.5),
    "after_rising_crossing": (pulses([51.5]), pulses([15]), TERMINAL_1, 1, 19.5),
}


def corners(cycles, rest=None):
    points = [(k * PERIOD + 1e-9 * at, volts) for k, shape in enumerate(cycles) for at, volts in shape]
    points = points if rest is None else [(0.0, rest)] + points
    return points + [(14 * PERIOD, points[-1][1])]


def made_up_waves(name):
    gate1, gate2, terminal1, _count, _lag = MADE_UP[name]
    gates = [corners(gate1, 0.0), corners(gate2, 0.0)]
    return gates, [corners(repeat(terminal1)), corners(repeat(TERMINAL_2))]


def pwl(points):
    return "pwl(" + " ".join(f"{at!r} {volts!r}" for at, volts in points) + ")"


# The deck's own figure block, run on the made-up waves with vcmp at 2 V.
def made_up_deck(folder, name):
    (gate1, gate2), (terminal1, terminal2) = made_up_waves(name)
    text = STEADY.read_text()
    block = text[text.index("* switch turn-ons and turn-on lag"):text.index("\nlet vin_pk")]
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
        "* turn-on figures on made-up waves",
        f"vterminal1 pin1 0 {pwl(terminal1)}",
        f"vterminal2 pin2 0 {pwl(terminal2)}",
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
    *_waves, count, lag = MADE_UP[name]
    assert made_up_runs[name]["turn_ons"] == count
    assert made_up_runs[name]["ton_lag_ns"] == pytest.approx(lag, abs=1e-3)


@pytest.mark.parametrize("name", MADE_UP)
def test_counting_on_made_up_waves(name):
    *_waves, count, lag = MADE_UP[name]
    gates, terminals = made_up_waves(name)
    corner_times = [at for signal in gates + terminals for at, _volts in signal]
    time = np.union1d(np.arange(0, 14 * PERIOD, 0.1e-9), corner_times)
    gates = [np.interp(time, *zip(*signal)) - 1 for signal in gates]
    terminals = [np.interp(time, *zip(*signal)) for signal in terminals]
    rises = [upward(time, gate) for gate in gates]
    arms = [upward(time, terminal - 1) for terminal in terminals]
    falls = [downward(time, terminal) for terminal in terminals]
    assert turn_ons(rises, WINDOW[0], PERIOD) == count
    assert ton_lag_ns(rises, arms, falls, *WINDOW) == pytest.approx(lag, abs=1e-6)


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
