import math

import pytest

from ottsize import comparator_study
from ottsize.comparator_study import StudyError, load_sets, netlist, worst

FIGURES = {"vcr": 0.9, "pce_pct": 85.0, "qrev_pct": 1.0, "ibias_ua": 25.0, "turn_ons": 1, "off_current_pct": 5.0}


def point(corner, vdd, **changes):
    return corner, vdd, dict(FIGURES, **changes)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_each_figure_in_both_orders(order):
    points = [point("typ_85", 2.5, vcr=0.84, qrev_pct=6.0, turn_ons=2),
              point("fast_0", 3.3, pce_pct=60.0, ibias_ua=31.0, off_current_pct=40.0, turn_ons=0)][::order]
    picked = worst(points)
    assert picked["vcr"] == (0.84, "typ_85", 2.5)
    assert picked["qrev_pct"] == (6.0, "typ_85", 2.5)
    assert picked["turn_ons"] == (2, "typ_85", 2.5)
    assert picked["pce_pct"] == (60.0, "fast_0", 3.3)
    assert picked["ibias_ua"] == (31.0, "fast_0", 3.3)
    assert picked["off_current_pct"] == (40.0, "fast_0", 3.3)
    assert picked["fewest_turn_ons"] == (0, "fast_0", 3.3)


def test_worst_fails_on_a_missing_figure():
    broken = point("typ_0", 3.0)
    del broken[2]["qrev_pct"]
    with pytest.raises(StudyError, match="qrev_pct is missing at 1 of 2"):
        worst([point("typ_85", 2.5), broken])


def test_worst_fails_on_a_figure_that_is_not_a_number():
    with pytest.raises(StudyError, match="not a number"):
        worst([point("typ_85", 2.5, vcr=math.nan)])


def test_worst_fails_without_points():
    with pytest.raises(StudyError, match="no points"):
        worst([])


def test_committed_sets_build_their_comparator():
    for entry in load_sets():
        text = netlist(entry)
        body = text[text.index(".subckt rect_cmp"):]
        body = body[:body.index(".ends")]
        assert f"ng={entry['load']}" in next(line for line in body.splitlines() if line.startswith("XMP2 "))
        assert "XMP9 out o1 vcmp" in body
        assert ("XMN18 r nr in" in body) == (entry["topology"] == "replica")
        assert ("XMN20 arm hxb v1" in body) == (entry["topology"] in ("state", "stage"))
        assert ("XMN40 hx " in body) == (entry["topology"] == "stage")
        assert " m=" not in body
        assert text.count(".subckt rect_cmp ") == 1


def test_sets_file_without_a_key_fails(tmp_path):
    path = tmp_path / "sets.toml"
    path.write_text('[[set]]\ntopology = "state"\nname = "a"\nabout = "b"\n')
    with pytest.raises(StudyError, match="has no load"):
        load_sets(path)


def test_sets_file_with_an_unknown_topology_fails(tmp_path):
    path = tmp_path / "sets.toml"
    path.write_text('[[set]]\ntopology = "latch"\nname = "a"\nabout = "b"\n')
    with pytest.raises(StudyError, match="topology is replica or state"):
        load_sets(path)


def test_garbled_sets_file_fails(tmp_path):
    path = tmp_path / "sets.toml"
    path.write_text("[[set]\nname = \n")
    with pytest.raises(StudyError):
        load_sets(path)


def test_base_without_the_comparator_fails(tmp_path):
    base = tmp_path / "cells.spice"
    base.write_text(".subckt rect_bias vcmp pb vss\n.ends\n")
    with pytest.raises(StudyError, match="no rect_cmp"):
        netlist(load_sets()[0], base)


def test_unknown_set_name_fails(capsys):
    assert comparator_study.main(["nosuchset", "--out", "/nonexistent/never"]) == 1
    assert "no set named nosuchset" in capsys.readouterr().err


def one_set(tmp_path, name, old, new):
    text = comparator_study.SETS.read_text()
    parts = text.split("\n[[set]]")
    chosen = next(part for part in parts if f'name = "{name}"\n' in part)
    path = tmp_path / "sets.toml"
    path.write_text(parts[0] + "\n[[set]]" + chosen.replace(old, new))
    return path


def test_stage_set_with_an_unknown_cascode_gate_fails(tmp_path):
    with pytest.raises(StudyError, match="cascode gate"):
        load_sets(one_set(tmp_path, "stage_starved", 'gate = "nh"', 'gate = "pb"'))


def test_stage_set_with_a_negative_wiring_capacitance_fails(tmp_path):
    with pytest.raises(StudyError, match="wiring"):
        load_sets(one_set(tmp_path, "stage_starved_wired", "hx = 5,", "hx = -5,"))


def test_wired_set_adds_its_capacitors_inside_the_comparator():
    entry = next(entry for entry in load_sets() if entry["name"] == "stage_starved_wired")
    text = netlist(entry)
    body = text[text.index(".subckt rect_cmp"):text.index(".ends", text.index(".subckt rect_cmp"))]
    assert "Cwire_hx hx vss 5f" in body
    assert "Cwire_gate gate vss 30f" in body


def test_stage_set_without_a_release_width_fails(tmp_path):
    with pytest.raises(StudyError, match="has no release_width"):
        load_sets(one_set(tmp_path, "stage_tracking", "release_width = 2.0\n", ""))


def test_stage_logic_takes_the_set_widths_and_state_keeps_those_of_v1():
    sets = {entry["name"]: entry for entry in load_sets()}
    stage = netlist(sets["stage_tracking"])
    assert "XMP3 o1 out vcmp vcmp sg13_hv_pmos w=1u l=0.45u" in stage
    assert "XMP13 out arm u vcmp sg13_hv_pmos w=2u l=0.45u" in stage
    state = netlist(sets["state_narrow_turn_on"])
    assert "XMP3 o1 out vcmp vcmp sg13_hv_pmos w=0.3u l=0.45u" in state
    assert "XMP13 out arm u vcmp sg13_hv_pmos w=1u l=0.45u" in state


# The window's transient of the comparator set stage_tracking finds no operating point at fast_0 and
# 2.5 V. The steady bench must still end, and it does so with ngspice's errors, since every figure
# of the window is then undefined. The miss stands in signoff/pending as
# ottsize:miss:stage_window_start.
@pytest.fixture(scope="module")
def stage_window(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage_window")
    entry = next(entry for entry in load_sets() if entry["name"] == "stage_tracking")
    cells = folder / "rectifier.spice"
    cells.write_text(netlist(entry))
    try:
        return comparator_study.spice.run(comparator_study.STEADY, cells, comparator_study.LIMITS, "fast_0", 2.5,
                                          folder / "run", 120), None
    except comparator_study.spice.SpiceError as problem:
        return {}, str(problem)


def test_steady_bench_ends_when_its_window_fails(stage_window):
    _figures, problem = stage_window
    assert problem is None or "ran past" not in problem


@pytest.mark.xfail(strict=False, reason="the window's transient finds no operating point for stage_tracking at fast_0 2.5 V")
def test_window_of_the_stage_finds_its_operating_point(stage_window):
    figures, problem = stage_window
    assert problem is None
    assert figures["turn_ons"] == 1
