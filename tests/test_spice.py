from pathlib import Path

import pytest

from ottsize import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/rectifier.limits.toml"


def test_figures_read():
    text = "vin_pk = 3.0012\nnoise line\nt90_us = 1000\n"
    assert spice.figures(text) == {"vin_pk": 3.0012, "t90_us": 1000.0}


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures("pce_pct = 8x.1\n")


def test_corner_found():
    assert spice.corner(LIMITS, "slow_0")["process"] == "ss"


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="no corner"):
        spice.corner(LIMITS, "tepid_40")


def test_wrong_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.corner(limits, "typ_85")


def test_header_names_corner_models():
    text = spice.header(spice.corner(LIMITS, "fast_85"), 2.5)
    assert "cornerMOShv.lib mos_ff" in text and "res_bcs" in text and "cap_bcs" in text
    assert ".param vdd=2.5" in text and ".temp 85" in text and ".param kc=0.15" in text


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="unknown process"):
        spice.header({"name": "odd", "process": "sf", "res": "typ", "cap": "typ", "temp": 27}, 3.0)
