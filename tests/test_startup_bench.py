from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ottsize import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/rectifier.limits.toml"
DECK = ROOT / "benches/startup.sp"
LIMIT_US = 20

# Cold-start cases of the startup bench at typ_85 and 3.0 V on schematic stand-ins. Each run takes
# up to a minute on one thread, so they run side by side.
CASES = {
    "reference": ("tests/cases/rectifier.reference.spice", True),
    "no_startup": ("tests/cases/no_startup_rectifier.spice", False),
    "passive": ("tests/cases/passive_rectifier.spice", False),
    "draining": ("tests/cases/draining_rectifier.spice", False),
}
PRINTED = ["vrec_active", "drive_v", "settled", "t_end_us", "t90_us"]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")

    def one(name):
        cells, _ = CASES[name]
        return name, spice.run(DECK, ROOT / cells, LIMITS, "typ_85", 3.0, folder / name)

    with ThreadPoolExecutor(len(CASES)) as pool:
        return dict(pool.map(one, CASES))


# A block that stays passive in its loop phase too is judged against its own passive VREC, so the
# startup row alone does not catch it; the steady vcr row is what catches such a block. The single
# probe puts its active level at 2.002 V, 2.7 % above the 1.949 V at which the deck of commit
# ab872d3 saw it settle, and its cold start then stays outside the 3 % band, so this case fails the
# row by a margin that a small change could undo, and is not held either way. Listed in
# signoff/pending as ottsize:miss:startup_passive_block.
PASSIVE_MISS = pytest.mark.xfail(strict=False, reason="t90 is judged against the loop phase's own VREC, which is passive here")


@pytest.mark.parametrize("name", [pytest.param(name, marks=PASSIVE_MISS) if name == "passive" else name for name in CASES])
def test_startup_row(results, name):
    figures = results[name]
    passes = CASES[name][1]
    assert (figures["t90_us"] <= LIMIT_US) == passes
    assert (figures["settled"] == 1) == passes


@pytest.mark.parametrize("name", CASES)
def test_every_figure_is_printed(results, name):
    assert sorted(results[name]) == sorted(PRINTED)


def test_failing_value_is_past_the_limit(results):
    assert results["no_startup"]["t90_us"] > LIMIT_US
    assert results["no_startup"]["t_end_us"] == pytest.approx(LIMIT_US, rel=0.01)


def test_active_level_comes_from_the_loop_phase(results):
    # the bias of the no_startup copy runs from the loop phase's initial VREC, so its active level
    # matches the reference block's while its cold start never gets there
    assert results["no_startup"]["vrec_active"] == pytest.approx(results["reference"]["vrec_active"], rel=0.03)


# At a maximum step of 0.75 ns the cold start of Rectifier v1 stops at fast_0 and 3.3 V with
# "timestep too small", 0.87 us in. The deck must still end, unsettled, and print every figure.
def test_aborted_cold_start_ends_unsettled(tmp_path):
    deck = tmp_path / "startup.sp"
    text = DECK.read_text()
    assert ".param tmax=0.5n " in text
    deck.write_text(text.replace(".param tmax=0.5n ", ".param tmax=0.75n "))
    figures = spice.run(deck, ROOT / CASES["reference"][0], LIMITS, "fast_0", 3.3, tmp_path / "run", timeout=300)
    assert "too small" in (tmp_path / "run/run.log").read_text(), "the case no longer aborts"
    assert sorted(figures) == sorted(PRINTED)
    assert figures["settled"] == 0
    assert figures["t90_us"] > LIMIT_US
    assert figures["t_end_us"] < LIMIT_US
