import tomllib
from pathlib import Path

import pytest

from ottsize import sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/rectifier.sizes.toml"


def data():
    return tomllib.loads(SIZES.read_text())


def test_committed_file_reads():
    loaded = sizes.load(SIZES)
    assert loaded.source
    assert loaded.device("rectifier", "XMN1").device == "sg13_hv_nmos"


# rect_cmp: 22 instances of their own keys and the three unit devices XMP2, XMN1 and XMN2;
# rect_bias: four beta-multiplier devices, two start-up devices, the pull-up stack and the resistor
@pytest.mark.parametrize("cell, count", [("rectifier", 6), ("rect_cmp", 25), ("rect_bias", 4 + 2 + 4 + 12)])
def test_device_count_of_each_cell(cell, count):
    devices = sizes.load(SIZES).cell(cell)
    assert len(devices) == count
    assert len({device.name for device in devices}) == count


def test_resistor_segments():
    loaded = sizes.load(SIZES)
    segments = [device for device in loaded.cell("rect_bias") if device.device == "rppd"]
    assert [device.name for device in segments] == [f"XR{index}" for index in range(1, 13)]
    assert {(device.w, device.l, device.b) for device in segments} == {(0.5, 30.0, 0)}


def test_units_set_load_diode_and_input():
    loaded = sizes.load(SIZES)
    unit = loaded.device("rect_cmp", "XMP1")
    load = loaded.device("rect_cmp", "XMP2")
    assert load.w == pytest.approx(unit.w * loaded.mirror_units)
    assert load.ng == unit.ng * loaded.mirror_units
    assert load.l == unit.l

    pair = data()["rect_cmp"]["pair"]
    for name, units in (("XMN1", loaded.diode_units), ("XMN2", loaded.input_units)):
        device = loaded.device("rect_cmp", name)
        assert device.w == pytest.approx(pair["w"] * units)
        assert device.ng == pair["ng"] * units
        assert device.l == pair["l"]
        assert device.finger_width == pytest.approx(pair["w"] / pair["ng"])

    assert loaded.offset_ratio == pytest.approx(loaded.mirror_units * loaded.diode_units / loaded.input_units)


def test_units_follow_the_file():
    changed = data()
    changed["rect_cmp"].update(mirror_units=6, diode_units=3, input_units=4)
    loaded = sizes.Sizes(changed)
    assert loaded.device("rect_cmp", "XMP2").ng == 6
    assert loaded.device("rect_cmp", "XMN1").ng == 3
    assert loaded.device("rect_cmp", "XMN2").ng == 4
    assert loaded.offset_ratio == pytest.approx(4.5)


def test_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="not found"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[rectifier\nswitch_n = {")
    with pytest.raises(sizes.SizesError, match="not valid TOML"):
        sizes.load(path)


@pytest.mark.parametrize("cell, key", [
    ("rectifier", "switch_n"), ("rect_cmp", "pair"), ("rect_cmp", "mirror"), ("rect_cmp", "mirror_units"),
    ("rect_cmp", "diode_units"), ("rect_cmp", "input_units"), ("rect_cmp", "timer_p"),
    ("rect_cmp", "latch_n"), ("rect_cmp", "shift_cap"), ("rect_bias", "resistor"),
])
def test_missing_key(cell, key):
    broken = data()
    del broken[cell][key]
    with pytest.raises(sizes.SizesError, match=f"missing key {cell}.{key}"):
        sizes.Sizes(broken)


def test_missing_table():
    broken = data()
    del broken["rect_cmp"]
    with pytest.raises(sizes.SizesError, match=r"missing table \[rect_cmp\]"):
        sizes.Sizes(broken)


def test_old_input_key_is_not_read():
    broken = data()
    broken["rect_cmp"]["input"] = broken["rect_cmp"].pop("pair")
    with pytest.raises(sizes.SizesError, match="missing key rect_cmp.pair"):
        sizes.Sizes(broken)


def test_missing_source():
    broken = data()
    del broken["source"]
    with pytest.raises(sizes.SizesError, match="missing key source"):
        sizes.Sizes(broken)


@pytest.mark.parametrize("cell, key, field, value, message", [
    ("rectifier", "switch_n", "w", "fifty", "not a number"),
    ("rect_cmp", "timer_p", "l", "four", "not a number"),
    ("rect_cmp", "pair", "ng", True, "not a number"),
    ("rect_cmp", "latch_p", "device", "sg13_hv_pmosx", "device must be one of"),
    ("rect_cmp", "input_units", None, "two", "not a number"),
    ("rect_cmp", "input_units", None, 1.5, "not a whole number"),
    ("rect_cmp", "input_units", None, 0, "must be positive"),
    ("rect_cmp", "mirror_units", None, -20, "must be positive"),
    ("rect_cmp", "timer_cap", None, "2 um", "is not a table"),
])
def test_garbled_value(cell, key, field, value, message):
    broken = data()
    if field is None:
        broken[cell][key] = value
    else:
        broken[cell][key][field] = value
    with pytest.raises(sizes.SizesError, match=message):
        sizes.Sizes(broken)


def test_fractional_finger_count():
    broken = data()
    broken["rectifier"]["switch_n"]["ng"] = 2.5
    with pytest.raises(sizes.SizesError, match="not a whole number"):
        sizes.Sizes(broken)


LENGTHS = [
    ("sg13_hv_nmos", 0.45, True), ("sg13_hv_nmos", 0.44, False),
    ("sg13_hv_nmos", 10.0, True), ("sg13_hv_nmos", 10.01, False),
    ("sg13_hv_pmos", 0.40, True), ("sg13_hv_pmos", 0.39, False),
    ("sg13_hv_pmos", 10.0, True), ("sg13_hv_pmos", 10.01, False),
]


# the pair is drawn twice over through its units, the others once
@pytest.mark.parametrize("cell, key, name", [
    ("rectifier", "hold", "XMH1"), ("rect_cmp", "pair", "XMN2"), ("rect_cmp", "timer_p", "XMP6"),
])
@pytest.mark.parametrize("device, length, good", LENGTHS)
def test_length_limits(cell, key, name, device, length, good):
    changed = data()
    changed[cell][key] = {"device": device, "w": 1.0, "l": length, "ng": 1}
    if good:
        assert sizes.Sizes(changed).device(cell, name).l == length
    else:
        with pytest.raises(sizes.SizesError, match=f"{cell}.{key}.l = .* outside the {device} model range"):
            sizes.Sizes(changed)


@pytest.mark.parametrize("cell, key", [("rectifier", "hold"), ("rect_cmp", "pair"), ("rect_cmp", "reference_cap")])
@pytest.mark.parametrize("width, fingers, good", [
    (0.3, 1, True), (0.29, 1, False), (10.0, 1, True), (10.01, 1, False),
    (20.0, 2, True), (20.04, 2, False), (0.6, 2, True), (0.58, 2, False),
])
def test_finger_width_limits(cell, key, width, fingers, good):
    changed = data()
    changed[cell][key] = {"device": "sg13_hv_nmos", "w": width, "l": 1.0, "ng": fingers}
    if good:
        sizes.Sizes(changed)
    else:
        with pytest.raises(sizes.SizesError, match=f"{cell}.{key} finger width"):
            sizes.Sizes(changed)


def test_unknown_device():
    changed = data()
    changed["rectifier"]["hold"]["device"] = "nokit_nmos"
    with pytest.raises(sizes.SizesError, match="device must be one of"):
        sizes.Sizes(changed)


def test_resistor_needs_straight_bars():
    changed = data()
    changed["rect_bias"]["resistor"]["b"] = 2
    with pytest.raises(sizes.SizesError, match="b must be 0"):
        sizes.Sizes(changed)


@pytest.mark.parametrize("width, good", [(0.5, True), (0.49, False)])
def test_resistor_width_limit(width, good):
    changed = data()
    changed["rect_bias"]["resistor"]["w"] = width
    if good:
        assert sizes.Sizes(changed).device("rect_bias", "XR12").w == width
    else:
        with pytest.raises(sizes.SizesError, match="below the rppd minimum"):
            sizes.Sizes(changed)


def test_resistor_segment_count_is_whole():
    changed = data()
    changed["rect_bias"]["resistor"]["segments"] = 12.5
    with pytest.raises(sizes.SizesError, match="resistor.segments is not a whole number"):
        sizes.Sizes(changed)
