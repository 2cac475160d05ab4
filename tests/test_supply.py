import pytest

from ottsize import supply

ROOT = supply.ROOT

SMALL = """.subckt rect_cmp in vcmp pb gate vss
XMP1 nh pb vcmp vcmp sg13_hv_pmos w=1u l=1u ng=1
XMP2 out pb vcmp vcmp sg13_hv_pmos w=1u l=1u ng=1
XMP5 gate o2 vcmp vcmp sg13_hv_pmos w=1u l=0.45u ng=1
XMN5 gate o2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends
.subckt rectifier ac1 ac2 vrec vcmp vss
xc1 ac1 vcmp pb gn1 vss rect_cmp
xc2 ac2 vcmp pb gn2 vss rect_cmp
.ends
"""


def test_small_netlist_is_metered_per_branch():
    text, meters = supply.metered(SMALL)
    assert [name for _subckt, _meter, name in meters] == ["reference", "load", "driver"]
    assert "vsupply0 vcmp supply0 0" in text
    assert "XMP1 nh pb supply0 vcmp sg13_hv_pmos" in text
    probes = supply.probes(SMALL, meters)
    assert ("i(v.xdut.xc2.vsupply2)", "driver") in probes
    assert len(probes) == 6


def test_flat_extracted_names_are_classified():
    flat = """.subckt rectifier ac1 ac2 vrec vcmp vss
X1 vcmp__label4xt1 pb__a_1 pb__a_2 vcmp__label4xt1 sg13_hv_pmos w=2u l=2u
X2 vcmp__label4xt2 pb__a_1 xc1_out__a_9t3 vcmp__label4xt1 sg13_hv_pmos w=0.7u l=1u
X3 gn1__a_5t2 xc1_o2__a_7t1 vcmp__label4xt3 vcmp__label4xt1 sg13_hv_pmos w=4u l=0.45u
X4 vcmp__label4xt4 xc1_o2__a_7t2 xc1_d__a_3 vcmp__label4xt1 sg13_hv_pmos w=0.3u l=2.5u
X5 vcmp__label4xt5 vss__label3xt1 xb_s3 vcmp__label4xt1 sg13_hv_pmos w=0.3u l=10u
.ends
"""
    _text, meters = supply.metered(flat)
    assert [name for _subckt, _meter, name in meters] == ["bias", "load", "driver", "timer", "bias"]
    assert supply.probes(flat, meters)[0] == ("i(v.xdut.vsupply0)", "bias")


# the turn-off stage of Rectifier v2, with XMP41, XMP44 and XMP12 drawn with source and drain swapped
def test_stage_branches_are_classified():
    flat = """.subckt rectifier ac1 ac2 vrec vcmp vss
X1 xc1_hx__a_1t2 pb__a_1 vcmp__label4xt1 vcmp__label4xt1 sg13_hv_pmos w=14u l=1u
X2 xc1_k pb__a_1 vcmp__label4xt2 vcmp__label4xt1 sg13_hv_pmos w=8.4u l=1u
X3 vcmp__label4xt3 pb__a_1 xc1_s vcmp__label4xt1 sg13_hv_pmos w=0.7u l=1u
X4 vcmp__label4xt4 xc1_armb__a_3 xc1_s vcmp__label4xt1 sg13_hv_pmos w=2u l=0.45u
X5 vcmp__label4xt5 xc1_hxb__a_2 xc1_rp vcmp__label4xt1 sg13_hv_pmos w=2u l=0.45u
X6 xc1_arm xc1_armb__a_3 vcmp__label4xt6 vcmp__label4xt1 sg13_hv_pmos w=0.3u l=2u
X7 xc1_hxb xc1_hx__a_1t2 xc1_s vcmp__label4xt1 sg13_hv_pmos w=1u l=0.45u
.ends
"""
    _text, meters = supply.metered(flat)
    assert [name for _subckt, _meter, name in meters] == ["load", "clamp", "starve", "boost", "release", "latch"]
    branches = {"load": 3.0, "clamp": 1.0, "starve": 0.5, "boost": 0.25, "release": 2.0, "latch": 1.0}
    probes = [(f"i({name})", name) for name in branches]
    figures = {f"supply{k}": 1e-6 * value for k, value in enumerate(branches.values())} | {"ibias_ua": 7.75}
    _branches, lines = supply.split(figures, probes)
    assert lines["input above the trip"] == pytest.approx(1.0)
    assert lines["gain stage rest"] == pytest.approx(0.75)
    assert lines["inverters and logic"] == pytest.approx(3.0)


def test_unknown_branch_fails():
    with pytest.raises(supply.SupplyError, match="no branch"):
        supply.metered(SMALL.replace("XMP5 gate o2", "XMP5 gate stray"))


def test_netlist_without_supply_devices_fails():
    with pytest.raises(supply.SupplyError, match="no PMOS on vcmp"):
        supply.metered(SMALL.replace("vcmp vcmp sg13_hv_pmos", "vrec vrec sg13_hv_pmos"))


def test_pmos_with_both_ends_on_vcmp_fails():
    with pytest.raises(supply.SupplyError, match="both ends"):
        supply.metered(SMALL.replace("XMP2 out pb", "XMP2 vcmp pb"))


def test_netlist_without_rectifier_fails():
    text = SMALL.replace("rectifier", "other")
    _netlist, meters = supply.metered(text)
    with pytest.raises(supply.SupplyError, match="no subcircuit named rectifier"):
        supply.probes(text, meters)


PROBES = [("i(a)", "reference"), ("i(b)", "driver")]


def test_branches_within_two_percent_pass():
    figures = {"ibias_ua": 10.0, "supply0": 4.0e-6, "supply1": 5.81e-6}
    _branches, lines = supply.split(figures, PROBES)
    assert lines["static comparator"] == pytest.approx(4.0)
    assert lines["drivers and gate charge"] == pytest.approx(5.81)


@pytest.mark.parametrize("driver", [5.79e-6, 6.21e-6])
def test_branches_just_past_two_percent_fail(driver):
    figures = {"ibias_ua": 10.0, "supply0": 4.0e-6, "supply1": driver}
    with pytest.raises(supply.SupplyError, match="branches sum"):
        supply.split(figures, PROBES)


def test_missing_meter_figure_fails():
    with pytest.raises(supply.SupplyError, match="no supply1"):
        supply.split({"ibias_ua": 4.0, "supply0": 4.0e-6}, PROBES)


def test_missing_total_fails():
    with pytest.raises(supply.SupplyError, match="no ibias_ua"):
        supply.split({"supply0": 4.0e-6, "supply1": 1e-6}, PROBES)


def test_meters_are_saved_before_the_script():
    text = supply.deck(PROBES)
    control = text.index("\n.control")
    for probe, _name in PROBES:
        assert 0 <= text.index(f".save {probe}\n") < control
        assert f"avg {probe} from" in text[control:]


def test_deck_without_control_fails(tmp_path, monkeypatch):
    deck = tmp_path / "steady.sp"
    deck.write_text(supply.STEADY.read_text().replace("\n.control", "\n*control"))
    monkeypatch.setattr(supply, "STEADY", deck)
    with pytest.raises(supply.SupplyError, match="no .control"):
        supply.deck(PROBES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        supply.measure(tmp_path / "none.spice", "typ_85", 3.0, tmp_path / "run")


# The plan gives the first block's vcmp current at fast_85 and 3.3 V on the schematic in four
# lines, from the review's own runs: 6.6, 14, 9.8 and 18.8 uA.
def test_first_block_against_the_plan(tmp_path):
    figures, _branches, lines = supply.measure(ROOT / "tests/cases/first_block.spice", "fast_85", 3.3, tmp_path)
    print(lines)
    assert lines["bias"] == pytest.approx(6.6, rel=0.05)
    assert lines["static comparator"] == pytest.approx(14.0, rel=0.05)
    assert lines["inverters and logic"] == pytest.approx(9.8, rel=0.05)
    assert lines["drivers and gate charge"] == pytest.approx(18.8, rel=0.05)
    assert figures["turn_ons"] == 2
