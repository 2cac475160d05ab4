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

needs_xschem = pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not installed on this machine")


def with_device(sizes, name, cell, **changes):
    sizes.devices = [dataclasses.replace(device, **changes) if (device.cell, device.name) == (cell, name) else device
                     for device in sizes.devices]
    return sizes


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.skip("xschem is not installed on this machine")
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


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_a_drifted_schematic_is_reported(factor):
    sizes = load(SIZES)
    device = sizes.device("rectifier", "XMN1")
    with_device(sizes, "XMN1", "rectifier", w=device.w * factor)
    assert [line for line in schematic.stale_schematics(sizes) if "XMN1 w =" in line]


def test_garbled_schematic_or_netlist_fails():
    text = (ROOT / "xschem" / "rect_cmp.sch").read_text().replace("name=MN5 l=", "name=MN5 ng=two l=")
    with pytest.raises(SchematicError, match="MN5.ng: not a whole number"):
        schematic.drawn_sizes(text, "rect_cmp.sch")
    with pytest.raises(SchematicError, match="has no .ends"):
        schematic.read_netlist(CASES / "unterminated.spice")
    with pytest.raises(SchematicError, match="netlist not found"):
        schematic.read_netlist(CASES / "missing.spice")


@needs_xschem
def test_netlist_holds_the_sizes_file(netlist):
    assert schematic.netlist_differences(netlist, load(SIZES), "xschem") == []
    for factor in (1.01, 0.99):
        sizes = load(SIZES)
        with_device(sizes, "XR3", "rect_bias", l=sizes.device("rect_bias", "XR3").l * factor)
        assert schematic.netlist_differences(netlist, sizes, "xschem")


@needs_xschem
def test_netlist_topology_equals_the_reference(netlist):
    reference = schematic.read_netlist(REFERENCE)
    assert schematic.topology_differences(netlist, reference) == []
    assert schematic.netlist_differences(reference, load(SIZES), "reference") == []

    swapped = schematic.read_netlist(REFERENCE)
    swapped["rect_cmp"].elements["xmn2"].nodes[2] = "vss"
    assert schematic.topology_differences(netlist, swapped) == ["rect_cmp: xmn2 on out nr in vss, reference out nr vss vss"]


@needs_xschem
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


@needs_xschem
@pytest.mark.parametrize("bench", ["steady", "startup"])
def test_bench_drawing_shows_every_element_of_its_deck(tmp_path, bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split(".control")[0].splitlines()
    for name in ("xschemrc", "rectifier.sym", "rectifier.sch", "rect_cmp.sym", "rect_cmp.sch",
                 "rect_bias.sym", "rect_bias.sch", f"{bench}_tb.sch"):
        shutil.copyfile(ROOT / "xschem" / name, tmp_path / name)
    drawn = schematic.run_xschem(tmp_path, f"{bench}_tb").read_text().split(".ends")[0].splitlines()

    wanted, shown = elements(deck[1:]), elements(drawn)
    assert {name: wanted[name] for name in wanted if shown.get(name) != wanted[name]} == {}
