import math

import pytest

from ottsize import delay
from ottsize.delay import DelayError, deck, names, split

FIGURES = {"delay_zero": 100e-9, "delay_low": 0.40, "delay_low_at": 95e-9, "delay_hx": 98e-9, "delay_hxb": 101e-9,
           "delay_out": 101.5e-9, "delay_o2": 102e-9, "delay_gate": 102.5e-9, "delay_trip": 0.95}


def test_parts_follow_the_edge():
    parts = split(FIGURES)
    assert parts["input_ns"] == pytest.approx(-2.0)
    assert parts["gain_ns"] == pytest.approx(3.0)
    assert parts["logic_ns"] == pytest.approx(1.0)
    assert parts["driver_ns"] == pytest.approx(0.5)
    assert parts["gate_after_zero_ns"] == pytest.approx(2.5)
    assert parts["hx_swing_v"] == pytest.approx(0.55)


def test_parts_add_up_to_the_gate_in_either_order():
    early = dict(FIGURES, delay_hxb=99e-9)
    late = dict(FIGURES, delay_hxb=101.9e-9)
    for figures in (early, late):
        parts = split(figures)
        total = parts["input_ns"] + parts["gain_ns"] + parts["logic_ns"] + parts["driver_ns"]
        assert total == pytest.approx(parts["gate_after_zero_ns"])
    assert split(early)["gain_ns"] < split(late)["gain_ns"]


def test_missing_figure_fails():
    figures = dict(FIGURES)
    del figures["delay_o2"]
    with pytest.raises(DelayError, match="delay_o2"):
        split(figures)


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(DelayError, match="not a number"):
        split(dict(FIGURES, delay_gate=math.nan))


def test_node_names_of_both_netlists():
    assert names(".subckt rect_cmp in vcmp pb gate vss\n.ends\n")["hx"] == "v(xdut.xc1.hx)"
    assert names(".subckt rectifier ac1 ac2 vrec vcmp vss\n.ends\n")["hx"] == "v(xdut.xc1_hx)"
    assert names("")["gate"] == "v(xdut.gn1)"


def test_deck_measures_after_the_window():
    text = deck(".subckt rectifier ac1 ac2 vrec vcmp vss\n.ends\n")
    control = text.index("\n.control")
    assert text.index(".save v(xdut.xc1_hxb)") < control
    assert "meas tran delay_gate when v(xdut.gn1)=$&delay_half fall=1 from=$&delay_low_at" in text
    assert text.index("meas tran delay_zero") > text.index("let finish = ")
    assert text.rstrip().endswith(".end")


def test_deck_without_control_fails(tmp_path):
    steady = tmp_path / "steady.sp"
    steady.write_text("* bench\n.end\n")
    with pytest.raises(DelayError, match="no '.control'"):
        deck("", steady)


def test_missing_netlist_fails(tmp_path, capsys):
    assert delay.main([str(tmp_path / "none.spice"), "typ_85", "3.0", str(tmp_path / "run")]) == 1
    assert "netlist not found" in capsys.readouterr().err


# The measure lines run on a deck whose edges were set by hand, so that a measure of the wrong
# node, sense or level lands on a different time.
def test_measures_find_the_edges_set_by_hand(tmp_path):
    case = delay.ROOT / "tests/cases/delay_edges.sp"
    lines = delay.measurements(names(".subckt rectifier ac1\n.ends\n"))
    text = case.read_text().replace("* measurements", "\n".join(lines))
    figures = delay.spice.figures(delay.spice.batch(tmp_path / "run", "edges.sp", text, 60))
    parts = split(figures)
    assert figures["delay_zero"] == pytest.approx(110e-9, abs=0.05e-9)
    assert figures["delay_low"] == pytest.approx(0.4, abs=1e-3)
    assert parts["input_ns"] == pytest.approx(-2.0, abs=0.05)
    assert parts["gain_ns"] == pytest.approx(4.0, abs=0.05)
    assert parts["logic_ns"] == pytest.approx(2.0, abs=0.05)
    assert parts["driver_ns"] == pytest.approx(1.0, abs=0.05)
    assert parts["hx_swing_v"] == pytest.approx(0.4, abs=0.01)
