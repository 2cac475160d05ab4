import copy
import dataclasses
import os
import re
import shutil
import tomllib
from collections import defaultdict
from pathlib import Path

import pytest

from ottsize import layout, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "rectifier.sizes.toml"


def design_data():
    return tomllib.loads(SIZES.read_text())


def with_device(loaded, cell, name, **change):
    """The Sizes object with one device changed behind the reader's back."""
    changed = copy.copy(loaded)
    changed.devices = [dataclasses.replace(d, **change) if (d.cell, d.name) == (cell, name) else d for d in loaded.devices]
    return changed


# the writer's own hold on the model ranges

@pytest.mark.parametrize("cell, name, change, fails", [
    ("rectifier", "XMN1", {"l": 0.449}, True),
    ("rectifier", "XMN1", {"l": 0.45}, False),
    ("rectifier", "XMP1", {"l": 0.399}, True),
    ("rectifier", "XMP1", {"l": 10.001}, True),
    ("rect_cmp", "XMN3", {"w": 0.299}, True),
    ("rect_cmp", "XMN3", {"w": 0.3}, False),
    ("rect_cmp", "XMN5", {"w": 10.01}, True),
    ("rect_bias", "XR1", {"w": 0.49}, True),
    ("rect_bias", "XR1", {"b": 1}, True),
])
def test_writer_holds_model_ranges(cell, name, change, fails):
    loaded = sizes.Sizes(design_data())
    changed = with_device(loaded, cell, name, **change)
    if fails:
        with pytest.raises(layout.LayoutError, match=name):
            layout.check_sizes(changed)
    else:
        layout.check_sizes(changed)


def test_writer_refuses_a_finger_off_the_grid():
    data = design_data()
    data["rect_cmp"]["inverter2_n"] = {"device": "sg13_hv_nmos", "w": 1.0, "l": 0.45, "ng": 3}
    loaded = sizes.Sizes(data)  # the reader takes 0.333 um fingers
    with pytest.raises(layout.LayoutError, match="off the 5 nm grid"):
        layout.check_sizes(loaded)


def test_generate_refuses_a_bad_size_before_magic_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    bad = with_device(sizes.Sizes(design_data()), "rectifier", "XMN2", l=0.3)
    with pytest.raises(layout.LayoutError, match="XMN2: l = 0.3 um is outside"):
        layout.generate(bad, tmp_path / "out", log=lambda line: None)


# inputs that are missing or garbled

def test_missing_sizes_file(tmp_path, capsys):
    assert layout.main([str(tmp_path / "none.toml"), str(tmp_path / "out")]) == 1
    assert "sizes file not found" in capsys.readouterr().err


def test_garbled_sizes_file(tmp_path, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text("[rectifier\nswitch_p = {")
    assert layout.main([str(path), str(tmp_path / "out")]) == 1
    assert "not valid TOML" in capsys.readouterr().err


def test_missing_and_garbled_rules(tmp_path):
    with pytest.raises(layout.LayoutError, match="layout rules"):
        layout.Rules(tmp_path / "none.toml")
    path = tmp_path / "rules.toml"
    path.write_text("grid = ")
    with pytest.raises(layout.LayoutError, match="layout rules"):
        layout.Rules(path)


# Magic missing or failing

def fake_pdk(tmp_path):
    rcfile = tmp_path / "pdk" / layout.MAGICRC
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")
    return tmp_path / "pdk"


def fake_magic(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return folder


def test_missing_magic_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(fake_pdk(tmp_path)))
    assert layout.main([str(SIZES), str(tmp_path / "out")]) == 1
    assert "magic was not found on PATH" in capsys.readouterr().err


def test_missing_kit_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path, "exit 0")))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert layout.main([str(SIZES), str(tmp_path / "out")]) == 1
    assert "start-up file" in capsys.readouterr().err


@pytest.mark.parametrize("body, said", [
    ("echo crashed; exit 3", "stopped before its end (exit 3)"),
    ("echo 'LAYOUT ERROR: the kit refused'; exit 0", "LAYOUT ERROR: the kit refused"),
])
def test_failing_magic_exits_nonzero(tmp_path, monkeypatch, capsys, body, said):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path, body)) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("PDK_ROOT", str(fake_pdk(tmp_path)))
    assert layout.main([str(SIZES), str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "Magic failed" in error and said in error
    assert (tmp_path / "out" / "probe" / "probe.log").read_text().strip()


# widths for the switch current

def rules_with(tmp_path, peak, rms):
    text = layout.RULES.read_text()
    text = re.sub(r"(?m)^peak = .*$", f"peak = {peak}", text)
    text = re.sub(r"(?m)^rms = .*$", f"rms = {rms}", text)
    path = tmp_path / f"rules_{peak}_{rms}.toml"
    path.write_text(text)
    return layout.Rules(path)


def test_strap_width_at_the_density():
    rules = layout.Rules()
    assert rules.width_for("metal3", 8.0) == 4000
    assert rules.width_for("metal3", 0.6) == 200
    assert rules.width_for("metal3", 0.61) > 300
    assert rules.carries("metal1", 360) == pytest.approx(0.36)
    assert rules.carries("metal1", 365) == pytest.approx(0.365)


def test_the_larger_of_peak_and_rms_sets_the_width(tmp_path):
    peak_first, rms_first = rules_with(tmp_path, 8.0, 3.0), rules_with(tmp_path, 3.0, 8.0)
    assert layout.column_current(peak_first, 10) == layout.column_current(rms_first, 10) == pytest.approx(1.6)
    assert layout.column_current(peak_first, 1) == pytest.approx(8.0)
    assert rules_with(tmp_path, 9.0, 2.0).width_for("metal3", 9.0) == 4500


def column_geometry(pitch):
    columns = [layout.Box(k * pitch - 80, -2430, k * pitch + 80, 2430) for k in range(3)]
    return layout.MosGeometry(
        extent=layout.Box(-1000, -3000, 3 * pitch, 3000), diffusion=layout.Box(-150, -2500, 2 * pitch + 150, 2500),
        columns=columns, column_metal=[c.grow(70, 0) for c in columns],
        kit_vias=[layout.Box(c.cx - 100, -2425, c.cx + 100, 2425) for c in columns],
        fingers=[], gate_row=layout.Box(0, 2640, 2 * pitch, 2800), gate_y=2720,
        gate_row_bottom=layout.Box(0, -2800, 2 * pitch, -2640))


def test_column_width_fits_the_pitch_or_fails(tmp_path):
    mos = layout.Mos.transistor("XMN1", "sg13_hv_nmos", 5.0, 0.5, 10, "ac1", "gn1", "vss")
    width, line = layout.column_width(layout.Rules(), mos, column_geometry(880))
    assert 300 <= width <= 880 - 240 and line.startswith("XMN1 columns")
    with pytest.raises(layout.LayoutError, match="XMN1: a column carries"):
        layout.column_width(rules_with(tmp_path, 20.0, 3.0), mos, column_geometry(880))


def test_too_few_cuts_in_a_column_is_reported():
    mos = layout.Mos.transistor("XMN1", "sg13_hv_nmos", 1.25, 0.5, 10, "ac1", "gn1", "vss")
    short = column_geometry(880)
    short.columns = [dataclasses.replace(c, y1=-480, y2=480) for c in short.columns]
    short.kit_vias = [dataclasses.replace(v, y1=-475, y2=475) for v in short.kit_vias]
    assert layout.column_width(layout.Rules(), mos, short)[1].startswith("warning: XMN1 columns")
    assert not layout.column_width(layout.Rules(), mos, column_geometry(880))[1].startswith("warning")


def test_via_stacks_from_below_need_room():
    rules = layout.Rules()
    close = [layout.Pin("pb", 0, 0, "up", 300), layout.Pin("vcmp", 500, 0, "up", 300)]
    with pytest.raises(layout.LayoutError, match="too close"):
        layout.Channel(rules, [], close)
    layout.Channel(rules, [], [close[0], layout.Pin("vcmp", 510, 0, "up", 300)])


def test_read_mag(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text("magic\ntech ihp-sg13g2\nmagscale 1 2\n<< checkpaint >>\nrect -9 -9 9 9\n"
                    "<< metal1 >>\nrect -10 0 10 40\n<< labels >>\n<< end >>\n")
    assert layout.read_mag(path) == {"metal1": [layout.Box(-50, 0, 50, 200)]}


# the whole layout, drawn by Magic

def drawn_devices(tcl):
    """{cell: {instance: params}} from the written Tcl."""
    cells, cell = defaultdict(dict), None
    for line in tcl.splitlines():
        if line.startswith("start_cell "):
            cell = line.split()[1]
        elif line.startswith("draw_device "):
            words = line.split(None, 6)
            values = words[6].strip("{}").split()
            cells[cell][words[1]] = dict(zip(values[::2], values[1::2]))
    return cells


@pytest.mark.skipif(not shutil.which("magic") or not Path(os.environ.get("PDK_ROOT", "/opt/pdk"), layout.MAGICRC).is_file(),
                    reason="needs Magic and the kit")
def test_layout_holds_the_sizes_of_the_file(tmp_path):
    lines = []
    area = layout.generate(SIZES, tmp_path, log=lines.append)
    loaded = sizes.load(SIZES)
    drawn = drawn_devices((tmp_path / "rectifier.tcl").read_text())
    totals = defaultdict(float)
    for cell, devices in drawn.items():
        for name, params in devices.items():
            if name.startswith("XDUM"):
                assert params["l"] == layout.fmt(loaded.device("rect_cmp", "XMN1").l)
                continue
            base = name.split("_")[0]
            if cell == "rect_bias" and base == "XMS3" and params["l"] == layout.fmt(loaded.device("rect_bias", "XMS3").l):
                # the start-up stack: one finger for each device
                for k in range(int(params["nf"])):
                    totals[cell, f"XMS{3 + k}"] += float(params["w"])
                    assert params["l"] == layout.fmt(loaded.device(cell, f"XMS{3 + k}").l)
                continue
            device = loaded.device(cell, base)
            assert params["l"] == layout.fmt(device.l), name
            if device.device == "rppd":
                assert params["bar"] == "0", name
                totals[cell, base] += float(params["w"])
                continue
            totals[cell, base] += float(params["w"]) * int(params["nf"])
            if base == name:
                assert int(params["nf"]) == device.ng, name
                assert float(params["w"]) == pytest.approx(device.w / device.ng), name
    for device in loaded.devices:
        assert totals[device.cell, device.name] == pytest.approx(device.w), (device.cell, device.name)
    assert drawn["rectifier"]["XMN1"]["guard"] == "1" and drawn["rectifier"]["XMP1"]["guard"] == "1"

    import klayout.db as db
    gds = db.Layout()
    gds.read(str(tmp_path / "rectifier.gds"))
    top = gds.cell("rectifier")
    texts = {shape.text.string for layer in gds.layer_indexes() for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert set(layout.PORTS) <= texts
    flat = lambda number: db.Region(top.begin_shapes_rec(gds.layer(number, 0)))
    assert (flat(128) - flat(111)).is_empty()
    assert (tmp_path / "rect_cmp.mag").is_file() and (tmp_path / "rect_bias.mag").is_file()
    assert any("drain strap (ac1): metal3 4 um wide" in line for line in lines)
    assert 0 < area <= 50000
