import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ottsize import devices, hand, size, sizes, spice
from ottsize.__main__ import sizes_file

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/rectifier.limits.toml"
SIZES = ROOT / "design/rectifier.sizes.toml"
VALUES = ROOT / "tests/fixtures/values_626fa43.csv"


@pytest.fixture(scope="module")
def specification():
    return hand.load_specification(LIMITS)


@pytest.fixture(scope="module")
def template():
    return sizes.load(SIZES)


@pytest.fixture(scope="module")
def table(tmp_path_factory, specification, template):
    return devices.run(specification.corners["typ_85"], template, tmp_path_factory.mktemp("devices") / "typ_85")


def limits_with(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_specification_read(specification):
    assert set(specification.corners) == {"typ_85", "typ_0", "slow_0", "slow_85", "fast_0", "fast_85"}
    assert specification.rows["vcr"].low == 0.85
    assert len(specification.points("pce")) == 18


def test_missing_corner_parameter_fails(tmp_path):
    path = limits_with(tmp_path, "l2 = 1.0e-6, ", "")
    with pytest.raises(hand.HandError, match="corner typ_85 has no parameter l2"):
        hand.load_specification(path)


def test_non_numeric_limit_fails(tmp_path):
    path = limits_with(tmp_path, "min = 65\n", 'min = "65"\n')
    with pytest.raises(hand.HandError, match="row pce min is not a number"):
        hand.load_specification(path)


def test_unknown_kit_fails(tmp_path):
    path = limits_with(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    with pytest.raises(hand.HandError, match="kit 'nokit' is not ihp-sg13g2"):
        hand.load_specification(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(hand.HandError, match="not found"):
        hand.load_specification(tmp_path / "absent.toml")


# each judged row just inside and just past its limit
@pytest.mark.parametrize("name, inside, outside", [
    ("vcr", 0.85, 0.8499),
    ("pce", 65.0, 64.99),
    ("qrev", 5.0, 5.01),
    ("ibias", 30.0, 30.01),
    ("ripple", 150.0, 150.1),
])
def test_limits_just_past(specification, name, inside, outside):
    row = specification.rows[name]
    assert hand.meets(row, inside)
    assert not hand.meets(row, outside)
    assert hand.margin(row, outside) < 0 <= hand.margin(row, inside)


@pytest.mark.parametrize("name, low, high, worse", [("vcr", 0.86, 0.87, 0.86), ("ibias", 28.0, 31.0, 31.0)])
def test_worst_point_in_both_orders(specification, name, low, high, worse):
    key = hand.JUDGED[name]
    first = {("slow_85", 2.5): {key: low}, ("fast_85", 3.3): {key: high}}
    second = {("fast_85", 3.3): {key: high}, ("slow_85", 2.5): {key: low}}
    for predictions in (first, second):
        point, value = hand.worst(specification.rows[name], predictions)
        assert value == worse
        assert predictions[point][key] == worse


def test_worst_point_leaves_out_points_without_a_prediction(specification):
    predictions = {("typ_85", 2.5): {"vcr": 0.80}, ("typ_85", 3.0): "no operating point"}
    predictions.update({(corner, vdd): {"vcr": 0.9} for corner, vdd in specification.points("vcr")
                        if (corner, vdd) not in predictions})
    found = size.worst_points(specification, predictions, rows=["vcr"])
    assert found["vcr"] == (("typ_85", 2.5), 0.80)
    with pytest.raises(hand.HandError, match="no point of row vcr"):
        size.worst_points(specification, {point: "none" for point in predictions}, rows=["vcr"])


def test_largest_differences_in_both_orders():
    lines = [{"row": "vcr", "point": ("typ_85", 2.5), "predicted": 0.86, "difference": 0.01},
             {"row": "qrev", "point": ("typ_0", 3.3), "predicted": 2.0, "difference": 0.5},
             {"row": "pce", "point": ("slow_0", 3.0), "predicted": 84.0, "difference": 0.02},
             {"row": "ripple", "point": ("slow_0", 2.5), "predicted": math.nan, "difference": math.inf},
             {"row": "ibias", "point": ("fast_85", 3.3), "predicted": 31.0, "difference": 0.2}]
    for order in (lines, lines[::-1]):
        top = size.largest(order)
        assert [line["row"] for line in top] == ["qrev", "ibias", "pce"]


def test_choice_in_both_orders():
    small = {"width_n": 30.0, "width_p": 100.0, "least": 0.5, "current": 30.0}
    large = {"width_n": 50.0, "width_p": 160.0, "least": 1.5, "current": 33.0}
    short = {"width_n": 35.0, "width_p": 100.0, "least": -0.2, "current": 29.0}
    for order in ([small, large, short], [short, large, small]):
        assert size.choose(order) is small
    for order in ([short, dict(short, least=-0.1, width_n=40.0)], [dict(short, least=-0.1, width_n=40.0), short]):
        assert size.choose(order)["least"] == -0.1


def test_values_read(specification):
    values = size.read_values(VALUES)
    assert values[("vcr", "typ_85", 3.0)] == pytest.approx(0.888709)
    assert len(size.against(specification, {point: {key: 1.0 for key in hand.JUDGED.values()}
                                            for point in size.row_points(specification)}, values)) == 90


def test_missing_values_fail(tmp_path):
    with pytest.raises(hand.HandError, match="not found"):
        size.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new, message", [
    ("0.888709", "0.88x709", "not a number"),
    ("vcr,typ_85 vdd=3.0", "vcr,typ_85 at 3.0", "unreadable point"),
    ("row,where,value", "row,place,value", "no row, where and value columns"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(hand.HandError, match=message):
        size.read_values(path)


def test_values_without_a_point_fail(tmp_path, specification):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in VALUES.read_text().splitlines() if not line.startswith("vcr,typ_85 vdd=3.0")))
    predictions = {point: {key: 1.0 for key in hand.JUDGED.values()} for point in size.row_points(specification)}
    with pytest.raises(hand.HandError, match="no vcr at typ_85 and 3.0 V"):
        size.against(specification, predictions, size.read_values(path))


def test_fault_changes(template):
    changes = size.fault_changes(template)
    assert changes["tail_current"] == {"rect_cmp.mirror_units": 3}
    assert changes["switch_width"] == {"rectifier.switch_n.w": 10.0}


def test_generated_sizes_file_says_so(template):
    text, _ = size.variant(SIZES.read_text(), size.switch_changes(template, 35.0, 140.0))
    generated = sizes_file(text, "design/rectifier.sizes.toml")
    assert generated.startswith("# Generated by `ottsize size --step hand`")
    found = sizes.Sizes(__import__("tomllib").loads(generated), "generated")
    assert found.device("rectifier", "XMN1").w == 35.0 and found.device("rectifier", "XMN1").ng == 7
    assert found.device("rectifier", "XMP1").w == 140.0 and found.device("rectifier", "XMP1").ng == 28


def test_generated_sizes_file_keeps_every_table_of_the_template(template):
    text, _ = size.variant(SIZES.read_text(), size.switch_changes(template, 35.0, 140.0))
    given = tomllib.loads(text)
    generated = tomllib.loads(sizes_file(text, "design/rectifier.sizes.toml"))
    assert generated.pop("source") != given.pop("source")
    assert generated == given


# The drive amplitude from Link.drive is held against the start-point phasors of the steady deck,
# written out here from its .param lines, for the same fundamental, load and susceptance.
@pytest.mark.parametrize("bsus", [0.0, 2e-4])
def test_drive_against_the_deck_phasors(specification, bsus):
    link = hand.link_of(specification.corners["typ_85"])
    vfund, req = 2.9, 2800.0
    w0 = 2 * math.pi * link.f0
    r1, r2 = w0 * link.l1 / link.q1, w0 * link.l2 / link.q2
    x2, xm = w0 * link.l2, w0 * link.kc * math.sqrt(link.l1 * link.l2)
    er = r2 / req - x2 * bsus
    ei = x2 / req + r2 * bsus + r2 / x2
    dp = (link.rs + r1) * ei / xm + xm * (bsus + 1 / x2)
    dq = (link.rs + r1) * er / xm + xm / req
    drive, _secondary, _primary = link.drive(vfund, req, bsus)
    assert drive == pytest.approx(vfund * math.hypot(dp, dq), rel=0.01)


def test_device_figures(table):
    assert 0.3 < devices.threshold(table, "n1", 1.0) < 0.8
    assert 0.3 < devices.threshold(table, "p1", 1.0) < 0.9
    # the first review put the gate charge at about 6.5 fC per um of NMOS width from 0 to 2.9 V
    assert 1e15 * devices.charge(table, "switch_n", 2.9) == pytest.approx(6.5, rel=0.15)
    assert devices.on_resistance(table, "switch_n", 3.0) < devices.on_resistance(table, "switch_n", 2.0)


# A made-up table with a decade of current for each swept body level, so that halfway between two
# levels the log-linear share lies half a decade up.
@pytest.mark.parametrize("body, decades", [(-0.75, 0.5), (0.375, 3.5)])
def test_saturation_between_body_levels_is_log_linear(body, decades):
    unit = np.array([1e-9, 1e-7, 1e-5])
    curves = {"n1.saturation@-1": unit, "n1.saturation@-0.5": 10 * unit, "n1.saturation": 100 * unit,
              "n1.saturation@0.25": 1e3 * unit, "n1.saturation@0.5": 1e4 * unit}
    table = devices.Table("typ_85", np.array([0.5, 1.0, 1.5]), curves)
    assert devices.saturation(table, "n1", body) == pytest.approx(unit * 10 ** decades, rel=1e-9)


def test_lookup_outside_the_sweep_fails(table):
    with pytest.raises(devices.DeviceError, match="outside the sweep"):
        devices.current(table, "n1", devices.TOP + 0.01)
    with pytest.raises(devices.DeviceError, match="outside the swept"):
        devices.gate_voltage(table, "n1", 1.0)
    with pytest.raises(devices.DeviceError, match="body"):
        devices.current(table, "n1", 1.0, body=0.6)


# A second simulation of the switch resistance, an operating point of the 40 um switch alone.
def test_on_resistance_against_an_operating_point(tmp_path, specification, table, template):
    switch = template.device("rectifier", "XMN1")
    deck = tmp_path / "op.sp"
    deck.write_text(f"* switch\nvg g 0 3.0\nvd d 0 0.05\nxm d g 0 0 sg13_hv_nmos w={switch.w}u l={switch.l}u ng={switch.ng}\n"
                    ".control\nop\nlet r = 0.05/(-i(vd))\necho \"r = $&r\"\n.endc\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    found = spice.run(deck, cells, LIMITS, "typ_85", 3.0, tmp_path / "run")
    assert devices.on_resistance(table, "switch_n", 3.0) / switch.w == pytest.approx(found["r"], rel=0.02)


@pytest.mark.parametrize("text, message", [
    ("time i(vsat_n1)\n1 2\n", "truncated"),
    ("x y\n1 2\n3 4\n5 6\n", "columns"),
])
def test_garbled_device_output_fails(tmp_path, text, message):
    (tmp_path / "dc.txt").write_text(text)
    with pytest.raises(devices.DeviceError, match=message):
        devices.read_columns(tmp_path / "dc.txt", ["i(vsat_n1)"])


def test_non_numeric_device_output_fails(tmp_path):
    (tmp_path / "dc.txt").write_text("v-sweep i(vsat_n1)\n0 1e-9\n0.01 nan\n0.02 2e-9\n")
    with pytest.raises(devices.DeviceError, match="garbled"):
        devices.read_columns(tmp_path / "dc.txt", ["i(vsat_n1)"])


def test_missing_device_output_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="wrote no"):
        devices.read_columns(tmp_path / "dc.txt", ["i(vsat_n1)"])


# The first review put the passive bridge at ss and 0 C near 1.5 V at 2.5 V, over thresholds that
# add up to about 1.44 V (the plan's section The block).
def test_passive_bridge_against_the_review(tmp_path, specification, template):
    entry = specification.corners["slow_0"]
    table = devices.run(entry, template, tmp_path / "slow_0")
    vrec, headroom = hand.passive_headroom(template, table, entry, 2.5)
    assert vrec == pytest.approx(1.5, abs=0.15)
    assert vrec - headroom == pytest.approx(1.44, abs=0.1)
