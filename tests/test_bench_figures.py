from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ottsize import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/rectifier.limits.toml"
CELLS = ROOT / "tests/cases/rectifier.reference.spice"
PERIOD = 1 / 13.56e6
WINDOW = (4 * PERIOD, 14 * PERIOD)
RL = 5000

# The figures that the decks print, against the same run's waveforms at typ_85 and 3.0 V on the
# schematic. A factor of 2, a swapped meter or a window in the wrong place shows as a miss.
WAVES = {
    "steady": "v(vrec) i(vmout) v(pin1) i(vm1) v(pin2) i(vm2) i(vmrec) i(vmcmp)",
    "startup": "v(vrec)",
}


def with_waves(bench, folder):
    text = (ROOT / f"benches/{bench}.sp").read_text()
    deck = folder / f"{bench}.sp"
    deck.write_text(text.replace("\n.endc", f"\nwrdata {bench}.txt {WAVES[bench]}\n.endc", 1))
    return deck


def waves(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {count} signals")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("figures")

    def one(bench):
        run = folder / bench
        figures = spice.run(with_waves(bench, folder), CELLS, LIMITS, "typ_85", 3.0, run)
        return bench, (figures, run / f"{bench}.txt")

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, WAVES))


def window(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    return np.trapezoid(signal[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def test_vrec_against_load_current(runs):
    figures, path = runs["steady"]
    time, (vrec, iout, *_rest) = waves(path, 8)
    start, stop = WINDOW
    load = window(time, iout, start, stop) * RL
    print(f"vrec printed {figures['vrec']:.4f} V, mean load current times RL {load:.4f} V")
    assert load == pytest.approx(figures["vrec"], rel=0.03)


# The steady deck of commit 9304e62, which trimmed the drive at cycle 20 and measured cycles 28 to
# 38, let VREC drift by 4.4 mV across its window at this point. The start point from the link
# phasors and two probes must keep the drift at less than half of that.
def test_vrec_drift_across_the_window(runs):
    _figures, path = runs["steady"]
    time, (vrec, *_rest) = waves(path, 8)
    start, stop = WINDOW
    first = window(time, vrec, start, start + PERIOD)
    last = window(time, vrec, stop - PERIOD, stop)
    print(f"vrec drift across the window {1e3 * (last - first):+.2f} mV")
    assert abs(last - first) < 2e-3


def test_pce_against_the_two_powers(runs):
    figures, path = runs["steady"]
    time, (vrec, iout, v1, i1, v2, i2, irec, icmp) = waves(path, 8)
    start, stop = WINDOW
    output = window(time, vrec * iout, start, stop)
    input = window(time, v1 * i1 + v2 * i2, start, stop)
    print(f"pce printed {figures['pce_pct']:.3f} %, powers {1e3 * output:.4f} mW over {1e3 * input:.4f} mW")
    assert 100 * output / input == pytest.approx(figures["pce_pct"], rel=0.01)
    assert 1e6 * window(time, icmp, start, stop) == pytest.approx(figures["ibias_ua"], rel=0.01)


def test_reverse_charge_sense(runs):
    figures, path = runs["steady"]
    time, (*_rest, irec, icmp) = waves(path, 8)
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


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(OSError):
        waves(tmp_path / "none.txt", 1)


def test_truncated_wave_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 0\n")
    with pytest.raises(ValueError):
        waves(path, 1)
