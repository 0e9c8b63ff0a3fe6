import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tailcheck  # noqa: E402


def test_header_names_the_corner_libraries(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = tailcheck.header_text(tailcheck.CORNER)
    lines = text.splitlines()
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in lines
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs" in lines
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs" in lines
    assert ".temp 105" in lines
    assert ".param vdd=1.14" in lines
    assert ".param coil_q=10" in lines


def test_header_follows_another_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    corner = dict(tailcheck.CORNER, mos="mos_ff", temp=-40, vdd=1.26)
    lines = tailcheck.header_text(corner).splitlines()
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" in lines
    assert ".temp -40" in lines and ".param vdd=1.26" in lines


def test_header_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tailcheck.CheckError):
        tailcheck.header_text(tailcheck.CORNER)


def test_header_of_an_incomplete_corner_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    corner = {key: value for key, value in tailcheck.CORNER.items() if key != "temp"}
    with pytest.raises(tailcheck.CheckError):
        tailcheck.header_text(corner)


def test_cells_are_read_in_order(tmp_path):
    (tmp_path / "first.sp").write_text(".subckt first a\n.ends first\n")
    (tmp_path / "second.sp").write_text(".subckt second a\n.ends second\n")
    text = tailcheck.cells_text(("second", "first"), tmp_path)
    assert text.index("second") < text.index("first")


def test_a_missing_schematic_fails(tmp_path):
    (tmp_path / "first.sp").write_text(".subckt first a\n.ends first\n")
    with pytest.raises(tailcheck.CheckError):
        tailcheck.cells_text(("first", "absent"), tmp_path)


def test_the_check_reads_the_product_schematics():
    text = tailcheck.cells_text()
    assert ".subckt vco_core tankp tankn ib en preset vdd vss" in text
    assert ".subckt bias " in text
