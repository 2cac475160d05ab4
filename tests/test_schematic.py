import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from ottsize import schematic
from ottsize.schematic import SchematicError
from ottsize.sizes import load

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "rectifier.sizes.toml"
CASES = ROOT / "tests" / "cases"
REFERENCE = CASES / "rectifier.reference.spice"


def with_device(sizes, name, cell, **changes):
    sizes.devices = [dataclasses.replace(device, **changes) if (device.cell, device.name) == (cell, name) else device
                     for device in sizes.devices]
    return sizes


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path, _ = schematic.build(SIZES, tmp_path_factory.mktemp("xschem"))
    return schematic.read_netlist(path)


@pytest.mark.parametrize("model, changes, accepted", [
    ("sg13_hv_nmos", {"l": 0.45}, True),
    ("sg13_hv_nmos", {"l": 0.44}, False),
    ("sg13_hv_pmos", {"l": 0.40}, True),
    ("sg13_hv_pmos", {"l": 0.39}, False),
    ("sg13_hv_nmos", {"l": 10.01}, False),
    ("sg13_hv_nmos", {"w": 0.29, "ng": 1}, False),
    ("sg13_hv_nmos", {"w": 10.01, "ng": 1}, False),
    ("sg13_hv_nmos", {"w": 20.02, "ng": 2}, False),
    ("rppd", {"w": 0.49}, False),
])
def test_writer_checks_the_model_range(model, changes, accepted):
    base = load(SIZES).devices
    device = dataclasses.replace(next(d for d in base if d.device == model), **changes)
    if accepted:
        schematic.check_device(device)
    else:
        with pytest.raises(SchematicError, match="outside the|below the"):
            schematic.check_device(device)


def test_writer_refuses_a_short_device_and_writes_nothing(tmp_path):
    sizes = with_device(load(SIZES), "XMN5", "rect_cmp", l=0.44)
    with pytest.raises(SchematicError, match="rect_cmp.XMN5: l = 0.44 um is outside"):
        schematic.write(sizes, tmp_path)
    assert not list(tmp_path.iterdir())


def test_reader_refuses_a_short_device(tmp_path, capsys):
    assert schematic.main([str(CASES / "short_switch.sizes.toml"), str(tmp_path)]) == 1
    assert "switch_n.l = 0.44 um is outside" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["missing.sizes.toml", "garbled.sizes.toml"])
def test_missing_or_garbled_sizes_file_fails(tmp_path, capsys, name):
    assert schematic.main([str(CASES / name), str(tmp_path)]) == 1
    assert re.search("not found|not valid TOML", capsys.readouterr().err)


def test_committed_schematics_agree_with_the_sizes_file():
    assert schematic.stale_schematics(load(SIZES)) == []


@pytest.mark.parametrize("cell, name", [("rectifier", "XMN1"), ("rect_cmp", "XMN2"), ("rect_cmp", "XMP2"),
                                        ("rect_cmp", "XMN17"), ("rect_bias", "XR12")])
@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_a_drifted_schematic_is_reported(cell, name, factor):
    sizes = load(SIZES)
    device = sizes.device(cell, name)
    with_device(sizes, name, cell, w=device.w * factor)
    assert [line for line in schematic.stale_schematics(sizes) if f"{cell}.sch: {name} w =" in line]


def test_fill_writes_every_size_of_a_cell():
    sizes = load(SIZES)
    for cell in schematic.CELLS:
        text = (ROOT / "xschem" / f"{cell}.sch").read_text()
        bare = re.sub(r" (w|l|ng)=[0-9.e-]+u?(?= |\})", "", text)
        assert schematic.kit_devices(bare, cell).keys() == schematic.kit_devices(text, cell).keys()
        with pytest.raises(SchematicError, match="has no"):
            schematic.drawn_sizes(bare, cell)
        filled = schematic.fill(bare, cell, sizes.devices, cell)
        drawn = schematic.drawn_sizes(filled, cell)
        assert len(drawn) == len(sizes.cell(cell))
        assert schematic.size_differences(drawn, sizes.cell(cell), cell) == []


def rect_cmp_text():
    return (ROOT / "xschem" / "rect_cmp.sch").read_text()


def test_fill_refuses_a_wrong_device_type():
    text = rect_cmp_text()
    line = next(line for line in text.splitlines() if "{name=MN7 " in line)
    text = text.replace(line, line.replace("nmos", "pmos"))
    with pytest.raises(SchematicError, match="XMN7 is drawn as sg13_hv_pmos, the sizes file says sg13_hv_nmos"):
        schematic.fill(text, "rect_cmp", load(SIZES).devices, "rect_cmp.sch")


@pytest.mark.parametrize("multiplier, accepted", [("1", True), ("2", False)])
def test_fill_refuses_m(multiplier, accepted):
    text = rect_cmp_text().replace("{name=MN9 ", f"{{name=MN9 m={multiplier} ")
    if accepted:
        schematic.fill(text, "rect_cmp", load(SIZES).devices, "rect_cmp.sch")
    else:
        with pytest.raises(SchematicError, match="XMN9 has m=2; draw the devices one by one"):
            schematic.fill(text, "rect_cmp", load(SIZES).devices, "rect_cmp.sch")


@pytest.mark.parametrize("cell, name", [("rect_cmp", "MN17"), ("rect_cmp", "MP8"), ("rect_bias", "R12")])
def test_fill_refuses_a_missing_instance(cell, name):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    text = "\n".join(line for line in text.splitlines() if f"{{name={name} " not in line)
    with pytest.raises(SchematicError, match=f"no instance for X{name} of the sizes file"):
        schematic.fill(text, cell, load(SIZES).devices, f"{cell}.sch")


def test_fill_refuses_an_extra_or_repeated_instance():
    text = (ROOT / "xschem" / "rect_bias.sch").read_text()
    line = next(line for line in text.splitlines() if "{name=R12 " in line)
    extra = text + line.replace("name=R12 ", "name=R13 ").replace(" 320 1100 ", " 320 1200 ") + "\n"
    with pytest.raises(SchematicError, match="XR13 is drawn but has no size in the sizes file"):
        schematic.fill(extra, "rect_bias", load(SIZES).devices, "rect_bias.sch")
    with pytest.raises(SchematicError, match="XR12 is drawn twice"):
        schematic.fill(text + line + "\n", "rect_bias", load(SIZES).devices, "rect_bias.sch")


def test_garbled_schematic_or_netlist_fails():
    text = (ROOT / "xschem" / "rect_cmp.sch").read_text().replace("name=MN5 l=", "name=MN5 ng=two l=")
    with pytest.raises(SchematicError, match="MN5.ng: not a whole number"):
        schematic.drawn_sizes(text, "rect_cmp.sch")
    with pytest.raises(SchematicError, match="has no .ends"):
        schematic.read_netlist(CASES / "unterminated.spice")
    with pytest.raises(SchematicError, match="netlist not found"):
        schematic.read_netlist(CASES / "missing.spice")


def test_netlist_holds_the_sizes_file(netlist):
    assert schematic.netlist_differences(netlist, load(SIZES), "xschem") == []
    for factor in (1.01, 0.99):
        sizes = load(SIZES)
        with_device(sizes, "XR3", "rect_bias", l=sizes.device("rect_bias", "XR3").l * factor)
        assert schematic.netlist_differences(netlist, sizes, "xschem")


def test_netlist_topology_equals_the_reference(netlist):
    reference = schematic.read_netlist(REFERENCE)
    assert schematic.topology_differences(netlist, reference) == []
    assert schematic.netlist_differences(reference, load(SIZES), "reference") == []

    swapped = schematic.read_netlist(REFERENCE)
    swapped["rect_cmp"].elements["xmn2"].nodes[2] = "vss"
    assert schematic.topology_differences(netlist, swapped) == ["rect_cmp: xmn2 on hx nr in vss, reference hx nr vss vss"]

    crossed = schematic.read_netlist(REFERENCE)
    crossed["rect_cmp"].elements["xmp8"].nodes[1] = "armb"
    assert schematic.topology_differences(netlist, crossed) == [
        "rect_cmp: xmp8 on armb arm vcmp vcmp, reference armb armb vcmp vcmp"]

    retyped = schematic.read_netlist(REFERENCE)
    retyped["rect_cmp"].elements["xmn17"].model = "sg13_hv_pmos"
    assert schematic.topology_differences(netlist, retyped) == ["rect_cmp: xmn17 is sg13_hv_nmos, reference sg13_hv_pmos"]

    shorter = schematic.read_netlist(REFERENCE)
    del shorter["rect_bias"].elements["xr12"]
    shorter["rect_bias"].elements["xr11"].nodes[1] = "vss"
    assert schematic.topology_differences(netlist, shorter) == [
        "rect_bias: xr12 is not in the reference", "rect_bias: xr11 on r10 r11 vss, reference r10 vss vss"]


def test_netlist_holds_every_device_of_each_cell(netlist):
    assert {cell: len(netlist[cell].elements) for cell in schematic.CELLS} == {
        "rectifier": 9, "rect_cmp": 25, "rect_bias": 22}


def test_netlist_check_refuses_m():
    reference = schematic.read_netlist(REFERENCE)
    reference["rectifier"].elements["xc2"].params["m"] = "1"
    reference["rect_cmp"].elements["xmn12"].params["m"] = "2"
    assert schematic.netlist_differences(reference, load(SIZES), "reference") == [
        "reference: rectifier.xc2 carries m= on an own subcircuit", "reference: rect_cmp.xmn12 has m=2"]


def test_netlist_check_reports_a_missing_device():
    reference = schematic.read_netlist(REFERENCE)
    del reference["rect_cmp"].elements["xmn13"]
    assert schematic.netlist_differences(reference, load(SIZES), "reference") == [
        "reference: rect_cmp: XMN13 of the sizes file is missing"]


def test_xschem_failure_is_reported(tmp_path, monkeypatch):
    schematic.write(load(SIZES), tmp_path)
    (tmp_path / "rect_cmp.sym").unlink()
    with pytest.raises(SchematicError, match="could not find every symbol"):
        schematic.run_xschem(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SchematicError, match="xschem is not on PATH"):
        schematic.run_xschem(tmp_path)


def elements(lines):
    found = {}
    for line in lines:
        tokens = line.lower().replace(" = ", "=").split()
        if not tokens or not tokens[0][0].isalpha():
            continue
        if tokens[0].startswith("x"):
            plain = [token for token in tokens[1:] if "=" not in token]
            nodes, rest = plain[:-1], [plain[-1]] + sorted(t for t in tokens if "=" in t and t != "m=1")
        else:
            nodes, rest = tokens[1:3], [token for token in tokens[3:] if token != "m=1"]
        found[tokens[0]] = (nodes, rest)
    return found


@pytest.mark.parametrize("bench", ["steady", "startup"])
def test_bench_drawing_shows_every_element_of_its_deck(tmp_path, bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split(".control")[0].splitlines()
    for name in ("xschemrc", "rectifier.sym", "rectifier.sch", "rect_cmp.sym", "rect_cmp.sch",
                 "rect_bias.sym", "rect_bias.sch", f"{bench}_tb.sch"):
        shutil.copyfile(ROOT / "xschem" / name, tmp_path / name)
    drawn = schematic.run_xschem(tmp_path, f"{bench}_tb").read_text().split(".ends")[0].splitlines()

    wanted, shown = elements(deck[1:]), elements(drawn)
    assert {name: wanted[name] for name in wanted if shown.get(name) != wanted[name]} == {}
