import math

import pytest

from ottsize import spice, turn_off
from ottsize.turn_off import TurnOffError, compare, hand_delay_ns

FIGURES = {"clamp_v": 0.5, "trip_v": 0.9, "current_ua": 4.0, "capacitance_ff": 100.0, "delay_ns": 10.0}


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    return turn_off.run(tmp_path_factory.mktemp("turn_off") / "typ_85")


def test_hand_delay_is_capacitance_times_swing_over_current():
    assert hand_delay_ns(100.0, 0.4, 4.0) == pytest.approx(10.0)


def test_stage_delay_agrees_with_the_hand_figure(stage):
    hand, ratio, agrees = compare(stage)
    assert agrees, (stage, hand)
    assert 0.8 < ratio < 1.25


def test_half_the_current_in_the_hand_figure_fails(stage):
    halved = dict(stage, current_ua=stage["current_ua"] / 2)
    assert not compare(halved)[2]


def test_ratio_just_inside_and_just_past_the_factor():
    inside = dict(FIGURES, delay_ns=10.0 * turn_off.FACTOR * 0.999)
    past = dict(FIGURES, delay_ns=10.0 * turn_off.FACTOR * 1.001)
    early = dict(FIGURES, delay_ns=10.0 / turn_off.FACTOR / 1.001)
    assert compare(inside)[2]
    assert not compare(past)[2]
    assert not compare(early)[2]


def test_trip_below_the_clamp_fails():
    with pytest.raises(TurnOffError, match="swing"):
        compare(dict(FIGURES, trip_v=0.4))


def test_missing_figure_fails():
    broken = dict(FIGURES)
    del broken["current_ua"]
    with pytest.raises(TurnOffError, match="current_ua"):
        compare(broken)


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(TurnOffError, match="not a number"):
        compare(dict(FIGURES, delay_ns=math.nan))


def test_garbled_run_output_fails():
    with pytest.raises(spice.SpiceError, match="delay_ns"):
        spice.figures("delay_ns = 9.2ns\n")


def test_deck_without_its_measurements_fails(tmp_path):
    deck = tmp_path / "cut.sp"
    text = turn_off.DECK.read_text()
    deck.write_text(text[:text.index("* arming on the slow fall")] + ".endc\n.end\n")
    with pytest.raises(TurnOffError, match="printed no"):
        compare(turn_off.run(tmp_path / "run", deck))
