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
    assert len(loaded.cell("rect_bias")) == 6 + 4 + 2 + 2 + 2


def test_units_set_mirror_and_diode():
    loaded = sizes.load(SIZES)
    unit = loaded.device("rect_cmp", "XMP1")
    output = loaded.device("rect_cmp", "XMP2")
    assert output.w == pytest.approx(unit.w * loaded.mirror_units)
    assert output.ng == unit.ng * loaded.mirror_units
    diode = loaded.device("rect_cmp", "XMN1")
    input = loaded.device("rect_cmp", "XMN2")
    assert diode.w == pytest.approx(input.w * loaded.diode_units)
    assert loaded.offset_ratio == loaded.mirror_units * loaded.diode_units


def test_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="not found"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[rectifier\nswitch_n = {")
    with pytest.raises(sizes.SizesError, match="not valid TOML"):
        sizes.load(path)


def test_missing_key():
    broken = data()
    del broken["rectifier"]["switch_n"]
    with pytest.raises(sizes.SizesError, match="missing key rectifier.switch_n"):
        sizes.Sizes(broken)


def test_missing_source():
    broken = data()
    del broken["source"]
    with pytest.raises(sizes.SizesError, match="missing key source"):
        sizes.Sizes(broken)


def test_garbled_value():
    broken = data()
    broken["rectifier"]["switch_n"]["w"] = "fifty"
    with pytest.raises(sizes.SizesError, match="not a number"):
        sizes.Sizes(broken)


def test_fractional_finger_count():
    broken = data()
    broken["rectifier"]["switch_n"]["ng"] = 2.5
    with pytest.raises(sizes.SizesError, match="not a whole number"):
        sizes.Sizes(broken)


@pytest.mark.parametrize("device, length, good", [
    ("sg13_hv_nmos", 0.45, True), ("sg13_hv_nmos", 0.44, False),
    ("sg13_hv_nmos", 10.0, True), ("sg13_hv_nmos", 10.01, False),
    ("sg13_hv_pmos", 0.40, True), ("sg13_hv_pmos", 0.39, False),
])
def test_length_limits(device, length, good):
    changed = data()
    changed["rectifier"]["hold"] = {"device": device, "w": 1.0, "l": length, "ng": 1}
    if good:
        assert sizes.Sizes(changed).device("rectifier", "XMH1").l == length
    else:
        with pytest.raises(sizes.SizesError, match="outside the .* model range"):
            sizes.Sizes(changed)


@pytest.mark.parametrize("width, fingers, good", [
    (0.3, 1, True), (0.29, 1, False), (10.0, 1, True), (10.1, 1, False), (20.0, 2, True), (20.4, 2, False),
])
def test_finger_width_limits(width, fingers, good):
    changed = data()
    changed["rectifier"]["hold"] = {"device": "sg13_hv_nmos", "w": width, "l": 0.5, "ng": fingers}
    if good:
        sizes.Sizes(changed)
    else:
        with pytest.raises(sizes.SizesError, match="finger width"):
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


def test_resistor_width_limit():
    changed = data()
    changed["rect_bias"]["resistor"]["w"] = 0.49
    with pytest.raises(sizes.SizesError, match="below the rppd minimum"):
        sizes.Sizes(changed)
