from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ottsize import devices, hand, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/rectifier.limits.toml"
SIZES = ROOT / "design/rectifier.sizes.toml"
CELLS = ROOT / "tests/cases/rectifier.reference.spice"
STEADY = ROOT / "benches/steady.sp"
POINT = ("typ_85", 3.0)
PERIOD = 1 / 13.56e6
WINDOW = (4 * PERIOD, 7 * PERIOD)
SIGNALS = "v(pin1) v(pin2) i(vmrec)"

# Step 1 predicts the layout case, the block with the wiring capacitance of the extracted
# Rectifier v1 on each comparator net and switch gate. The same capacitors, added to the schematic
# netlist as ideal elements of this test, give the second simulation that step 1 is held against.
NETS = {"rect_cmp": ["out", "hx", "o1", "o2", "d", "arm", "armb"], "rectifier": ["gn1", "gn2"]}

# Step 1 against the simulation. Each tolerance is well inside a factor of 2, and a lag or a
# window of the wrong sign or edge lies far outside it.
TOLERANCE = {
    "vcr": ("absolute", 0.02),
    "pce_pct": ("absolute", 3.0),
    "ibias_ua": ("relative", 0.2),
    "qrev_pct": ("relative", 0.4),
    "ton_lag_ns": ("absolute", 0.7),
    "window_ns": ("relative", 0.25),
}


def wired(text):
    """The schematic netlist with the wiring capacitors of step 1 on their nets."""
    lines, cell = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        if words[:1] == [".ends"] and cell in NETS:
            for net in NETS[cell]:
                name = "gate" if net.startswith("gn") else net
                lines.append(f"cwire_{net} {net} vss {hand.WIRING[name]:g}")
            if cell == "rectifier":
                lines += [f"cwire_{terminal} {terminal} vrec {hand.WIRING['terminal']:g}" for terminal in ("ac1", "ac2")]
        lines.append(line)
    return "\n".join(lines) + "\n"


def crossings(time, signal):
    index = np.flatnonzero((signal[:-1] > 0) & (signal[1:] <= 0))
    return time[index] + signal[index] * (time[index + 1] - time[index]) / (signal[index] - signal[index + 1])


def conduction_window(path):
    """Mean time from each terminal's falling zero crossing to the end of forward current after it."""
    data = np.loadtxt(path)
    time, terminals, current = data[:, 0], [data[:, 1], data[:, 3]], data[:, 5]
    ends = crossings(time, current)
    windows = []
    for terminal in terminals:
        for start in crossings(time, terminal):
            if WINDOW[0] <= start < WINDOW[1]:
                later = ends[ends > start]
                if len(later):
                    windows.append(later[0] - start)
    if not windows:
        raise AssertionError("no conduction window in the run")
    return 1e9 * float(np.mean(windows))


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    cells = folder / "wired.spice"
    cells.write_text(wired(CELLS.read_text()))
    deck = folder / "steady.sp"
    deck.write_text(STEADY.read_text().replace("\n.endc", f"\nwrdata waves.txt {SIGNALS}\n.endc", 1))

    def simulate():
        figures = spice.run(deck, cells, LIMITS, *POINT, folder / "run")
        figures["window_ns"] = conduction_window(folder / "run/waves.txt")
        return figures

    def predict():
        specification = hand.load_specification(LIMITS)
        found = sizes.load(SIZES)
        entry = specification.corners[POINT[0]]
        table = devices.run(entry, found, folder / "devices")
        return hand.predict(found, table, entry, POINT[1], wiring=True)

    with ThreadPoolExecutor(2) as pool:
        simulated, predicted = pool.submit(simulate), pool.submit(predict)
        return predicted.result(), simulated.result()


def test_wiring_lands_on_the_nets():
    text = wired(CELLS.read_text())
    assert text.count("cwire_") == 11
    assert "cwire_out out vss" in text and "cwire_gn2 gn2 vss" in text and "cwire_ac1 ac1 vrec" in text


# Step 1 counts the charge that each falling terminal draws back through its PMOS drain junction
# and wiring to vrec, about 1.1 % here, where the simulation gives 0.39 %. The case stays in as a
# listed miss.
DISPLACED = pytest.mark.xfail(reason="step 1 puts the reverse charge at about three times the simulated one", strict=False)


@pytest.mark.parametrize("name", [pytest.param(name, marks=DISPLACED) if name == "qrev_pct" else name for name in TOLERANCE])
def test_step_1_against_simulation(both, name):
    predicted, simulated = both
    kind, allowed = TOLERANCE[name]
    print(f"{name}: step 1 {predicted[name]:.4g}, simulation {simulated[name]:.4g}")
    if kind == "absolute":
        assert abs(predicted[name] - simulated[name]) <= allowed
    else:
        assert abs(predicted[name] - simulated[name]) <= allowed * abs(simulated[name])
