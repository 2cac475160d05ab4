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


def test_channel_lists_match_their_pins():
    rules = layout.Rules()
    pins = [layout.Pin("hx", 0, 0, "down", 300), layout.Pin("nr", 1000, 0, "down", 300)]
    channel = layout.Channel(rules, pins, [])
    layout.check_channels("rect_cmp", [channel], [["hx", "nr"]], ["nr"])
    with pytest.raises(layout.LayoutError, match="channel 0 lists"):
        layout.check_channels("rect_cmp", [channel], [["hx"]], [])
    with pytest.raises(layout.LayoutError, match="channel 0 lists"):
        layout.check_channels("rect_cmp", [channel], [["hx", "nr", "out"]], [])
    with pytest.raises(layout.LayoutError, match="port gate has no channel"):
        layout.check_channels("rect_cmp", [channel], [["hx", "nr"]], ["gate"])


# Tracks one pitch apart couple most. The bias pb and the references nr and nh may lie there only beside
# nets that hold still in steady operation, and a neighbour counts only where the two tracks overlap.
STILL = {"vss", "vcmp", "pb", "nb", "nr", "nh"}


def swinging_neighbours(tracks, nets=("pb", "nr", "nh")):
    found = []
    for k, (net, start, end) in enumerate(tracks):
        if net in nets:
            for other, other_start, other_end in tracks[max(k - 1, 0):k] + tracks[k + 1:k + 2]:
                if other not in STILL and other_start < end and start < other_end:
                    found.append((net, other))
    return found


@pytest.mark.parametrize("tracks, found", [
    ([("ac1", 0, 1000), ("pb", 999, 2000)], [("pb", "ac1")]),
    ([("ac1", 0, 1000), ("pb", 1000, 2000)], []),
    ([("nh", 0, 2000), ("in", 1500, 3000), ("vss", 0, 3000)], [("nh", "in")]),
    ([("nh", 0, 2000), ("o1", 2500, 3000), ("out", 0, 3000)], []),
    ([("vss", 0, 3000), ("nr", 0, 3000), ("vcmp", 0, 3000), ("pb", 0, 3000), ("nb", 0, 3000)], []),
])
def test_swinging_neighbours(tracks, found):
    assert swinging_neighbours(tracks) == found


# the comparator's rows and its input pair

def base_name(mos):
    return mos.name.split("_")[0]


def test_cmp_rows_hold_the_devices_of_the_sizes_file():
    loaded = sizes.load(SIZES)
    drawn = [mos for row in layout.cmp_rows(loaded) for mos in row.devices]
    names = [base_name(mos) for mos in drawn]
    assert set(names) == {device.name for device in loaded.cell("rect_cmp")} | {"XDUM1", "XDUM2"}
    assert names.count("XDUM1") == names.count("XDUM2") == 1
    widths = defaultdict(float)
    for mos in drawn:
        if base_name(mos).startswith("XDUM"):
            continue
        device = loaded.device("rect_cmp", base_name(mos))
        assert (mos.device, mos.l) == (device.device, device.l), mos.name
        widths[device.name] += mos.w * mos.nf
    for device in loaded.cell("rect_cmp"):
        assert widths[device.name] == pytest.approx(device.w), device.name


def pair_sizes(diode_units, input_units, width):
    data = design_data()
    data["rect_cmp"] |= {"diode_units": diode_units, "input_units": input_units}
    data["rect_cmp"]["pair"] = dict(data["rect_cmp"]["pair"], w=width, ng=1)
    return sizes.Sizes(data)


def centroids(units):
    """The mean place, in units, of XMN1 and of XMN2 in the pair's row."""
    places = defaultdict(list)
    for k, mos in enumerate(units):
        places[base_name(mos)].append(k)
    return {name: sum(ks) / len(ks) for name, ks in places.items()}


@pytest.mark.parametrize("diode_units, input_units, width, order", [
    (1, 2, 2.0, "ABBBBA"),      # the design: fingers halved, the diode on both sides
    (2, 1, 2.0, "ABA"),
    (1, 1, 0.6, "ABBA"),        # halves of 0.3 um, the narrowest finger
    (1, 2, 0.59, "BAB"),        # halves would be under 0.3 um, so the input goes on both sides
    (1, 2, 0.605, "BAB"),       # halves would be off the 5 nm grid
    (3, 2, 2.0, "AAABBBBAAA"),
])
def test_pair_is_common_centroid_with_dummies(diode_units, input_units, width, order):
    units = layout.pair_units(pair_sizes(diode_units, input_units, width))
    assert [base_name(mos) for mos in (units[0], units[-1])] == ["XDUM1", "XDUM2"]
    letters = "".join("A" if base_name(mos) == "XMN1" else "B" for mos in units[1:-1])
    assert letters == order
    found = centroids(units)
    assert found["XMN1"] == found["XMN2"]
    assert len({mos.w for mos in units}) == 1


def test_pair_with_odd_unit_counts_that_cannot_be_halved_fails():
    with pytest.raises(layout.LayoutError, match="cannot be common-centroid"):
        layout.pair_units(pair_sizes(1, 1, 0.59))
    with pytest.raises(layout.LayoutError, match="cannot be common-centroid"):
        layout.pair_units(pair_sizes(3, 1, 0.5))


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


def drawn_places(tcl, cell):
    """{instance: (x, y)} of the devices of one cell in the written Tcl."""
    places, current = {}, None
    for line in tcl.splitlines():
        if line.startswith("start_cell "):
            current = line.split()[1]
        elif line.startswith("draw_device ") and current == cell:
            words = line.split()
            places[words[1]] = (float(words[4]), float(words[5]))
    return places


needs_magic = pytest.mark.skipif(
    not shutil.which("magic") or not Path(os.environ.get("PDK_ROOT", "/opt/pdk"), layout.MAGICRC).is_file(),
    reason="needs Magic and the kit")


def drawn_tracks(channel, ports):
    """[(net, x1, x2)] of a channel's metal4 tracks, bottom to top, as Channel.draw paints them."""
    xs = defaultdict(list)
    for pin in channel.above + channel.below:
        xs[pin.net].append(pin.x)
    for net, x in (ports or {}).items():
        xs[net].append(x)
    return [(net, min(xs[net]) - layout.PAD, max(xs[net]) + layout.PAD) for net in channel.nets]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    lines, channels, switches = [], [], {}
    draw = layout.Channel.draw
    build_block = layout.build_block

    def recording_draw(channel, cell, y0, ports=None):
        channels.append((cell.name, drawn_tracks(channel, ports)))
        return draw(channel, cell, y0, ports)

    # the extent and the ring of each switch, in the block's coordinates
    def recording_build_block(sizes, rules, geometry, devices):
        found = build_block(sizes, rules, geometry, devices)
        for name, key, place in found[0].devices:
            switches[name] = (place.box(geometry[key].extent), place.box(geometry[key].ring_outer))
        return found

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(layout.Channel, "draw", recording_draw)
        patch.setattr(layout, "build_block", recording_build_block)
        area = layout.generate(SIZES, folder, log=lines.append)
    return folder, lines, area, channels, switches


@needs_magic
def test_layout_holds_the_sizes_of_the_file(built):
    folder, lines, area, *_rest = built
    loaded = sizes.load(SIZES)
    drawn = drawn_devices((folder / "rectifier.tcl").read_text())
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
    gds.read(str(folder / "rectifier.gds"))
    top = gds.cell("rectifier")
    texts = {shape.text.string for layer in gds.layer_indexes() for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert set(layout.PORTS) <= texts
    flat = lambda number: db.Region(top.begin_shapes_rec(gds.layer(number, 0)))
    assert (flat(128) - flat(111)).is_empty()
    assert (folder / "rect_cmp.mag").is_file() and (folder / "rect_bias.mag").is_file()
    assert any("drain strap (ac1): metal3 4 um wide" in line for line in lines)
    assert 0 < area <= 50000


@needs_magic
def test_drawn_pair_is_common_centroid(built):
    folder, lines, *_rest = built
    places = drawn_places((folder / "rectifier.tcl").read_text(), "rect_cmp")
    y = places["XDUM1"][1]
    row = [name for name, (x, y_name) in sorted(places.items(), key=lambda item: item[1][0]) if y_name == y]
    pair = row[row.index("XDUM1"):row.index("XDUM2") + 1]
    units = [name for name in places if name.startswith(("XMN1_", "XMN2_"))]
    assert sorted(pair[1:-1]) == sorted(units)
    centre = {base: sum(places[name][0] for name in units if name.startswith(base + "_")) /
              sum(name.startswith(base + "_") for name in units) for base in ("XMN1", "XMN2")}
    assert centre["XMN1"] == pytest.approx(centre["XMN2"], abs=0.001)
    assert any(line.startswith("rect_cmp input pair: XDUM1 ") for line in lines)


@needs_magic
def test_bias_and_references_lie_beside_still_nets(built):
    *_rest, channels, _switches = built
    assert {name for name, _ in channels} == {"rect_cmp", "rect_bias", "rectifier"}
    nets = {(name, net) for name, tracks in channels for net, _start, _end in tracks}
    assert {("rect_cmp", "nr"), ("rect_cmp", "nh"), ("rect_cmp", "pb"), ("rectifier", "pb")} <= nets
    for name, tracks in channels:
        assert swinging_neighbours(tracks) == [], (name, [net for net, _start, _end in tracks])


@needs_magic
def test_switch_columns_lie_apart_by_the_column_gap(built):
    *_rest, switches = built
    gap = layout.Rules().length("switch", "column_gap")
    left = [switches[name] for name in ("XMN1", "XMP1")]
    right = [switches[name] for name in ("XMN2", "XMP2")]
    assert max(extent.x2 for extent, _ring in left) < min(extent.x1 for extent, _ring in right)
    assert max(ring.x2 for _extent, ring in left) + gap <= min(ring.x1 for _extent, ring in right)
