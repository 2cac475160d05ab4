from pathlib import Path

import pytest

from ottsize import wiring
from ottsize.wiring import WiringError, comparator, read

CASE = Path(__file__).parent / "cases/wiring.spice"


def rows(path=CASE):
    return {net: (value, other, share) for net, value, other, share in comparator(*read(path), "xc1")}


def test_pieces_of_a_net_add_up():
    found = rows()
    # hx: 4 fF to vss, 6 fF to vcmp and 1 fF to hxb, in two pieces
    assert found["hx"][0] == pytest.approx(11.0)
    assert found["hx"][1:] == ("vcmp", pytest.approx(6.0))
    # the gate takes its name from the switch
    assert found["gate"][0] == pytest.approx(70.0)
    assert found["gate"][1] == "ac1"
    # a capacitor between two nets counts on both
    assert found["nh"][0] == pytest.approx(10.0)
    assert found["nr"][0] == pytest.approx(30.0)


def test_largest_share_in_both_orders(tmp_path):
    text = CASE.read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("vss__label3xn1 4e-15", "vss__label3xn1 7e-15"))
    assert rows(swapped)["hx"][1:] == ("vss", pytest.approx(7.0))
    assert rows()["hx"][1:] == ("vcmp", pytest.approx(6.0))


@pytest.mark.parametrize("line, message", [("Cw5 xc1_k vss 1e-1x5", "not a number"),
                                           ("Cw5 xc1_k 1e-15", "two nodes and a value"),
                                           ("Cw5 xc1_k vss -1e-15", "finite value")])
def test_garbled_capacitor_fails(tmp_path, line, message):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("Cw5 xc1_k vss 1e-15", line))
    with pytest.raises(WiringError, match=message):
        read(bad)


def test_netlist_without_capacitors_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(line + "\n" for line in CASE.read_text().splitlines() if not line.startswith("C")))
    with pytest.raises(WiringError, match="not an RC-extracted"):
        read(bare)


def test_missing_net_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("Cw6 xc1_s vcmp 1e-15\n", ""))
    with pytest.raises(WiringError, match="xc1_s is not in the netlist"):
        comparator(*read(bad), "xc1")


def test_missing_file_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "netlist not found" in capsys.readouterr().err


def test_table(capsys):
    assert wiring.main([str(CASE)]) == 0
    out = capsys.readouterr().out
    lines = {line.split()[0]: line.split()[1:] for line in out.splitlines()}
    assert lines["hx"] == ["11.0", "vcmp", "6.0"]
    assert lines["gate"] == ["70.0", "ac1", "40.0"]


def test_chosen_nets(capsys):
    assert wiring.main([str(CASE), "--nets", "out", "gate"]) == 0
    assert [line.split()[0] for line in capsys.readouterr().out.splitlines()] == ["net", "out", "gate"]
