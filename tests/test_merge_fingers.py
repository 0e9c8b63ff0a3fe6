import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

HEAD = ".subckt bank a b g vdd vss\n"
TAIL = ".ends bank\n"


def netlist(*lines):
    return HEAD + "\n".join(lines) + "\n" + TAIL


def devices(text):
    """{name: (nodes, params)} of the MOS lines."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[5].startswith("sg13"):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], params)
    return found


def test_known_fingers_merge_with_summed_sizes():
    text = netlist(
        "X1 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0",
        "X2 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.13u pre_layout=0",
        "X3 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0",
        "Cw0 a vss 1.5e-15",
    )
    merged, before, after = merge(text)
    assert (before, after) == (3, 1)
    [(nodes, params)] = devices(merged).values()
    assert nodes == ["a", "g", "b", "vss"]
    assert params["w"] == "10u" and params["ng"] == "3" and params["l"] == "0.13u"
    assert params["ad"] == "1.9p" and params["as"] == "1.86p"
    assert params["pd"] == "11.14u" and params["ps"] == "11.68u"
    assert params["pre_layout"] == "0"
    assert "Cw0 a vss 1.5e-15" in merged


def test_finger_drawn_the_other_way_brings_its_areas_swapped():
    text = netlist(
        "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=3p ps=3u w=1u l=0.13u",
        "X2 b g a vss sg13_lv_nmos ad=2p pd=2u as=5p ps=5u w=1u l=0.13u",
    )
    [(nodes, params)] = devices(merge(text)[0]).values()
    assert nodes == ["a", "g", "b", "vss"]
    # the second finger's source (5p) sits on a, which is the first finger's drain
    assert params["ad"] == "6p" and params["as"] == "5p"
    assert params["pd"] == "6u" and params["ps"] == "5u"


@pytest.mark.parametrize("other", [
    "X2 a g b vss sg13_lv_nmos w=1u l=0.26u",        # length
    "X2 a g b vss sg13_lv_pmos w=1u l=0.13u",        # model
    "X2 a vdd b vss sg13_lv_nmos w=1u l=0.13u",      # gate
    "X2 a g b vdd sg13_lv_nmos w=1u l=0.13u",        # bulk
    "X2 a g vss vss sg13_lv_nmos w=1u l=0.13u",      # source
    "X2 vdd g b vss sg13_lv_nmos w=1u l=0.13u",      # drain
    "X2 a g b vss sg13_lv_nmos w=1u l=0.13u rfmode=1",  # another parameter
])
def test_devices_that_differ_never_merge(other):
    text = netlist("X1 a g b vss sg13_lv_nmos w=1u l=0.13u", other)
    merged, before, after = merge(text)
    assert (before, after) == (2, 2)
    assert {p["w"] for _, p in devices(merged).values()} == {"1u"}


def test_passives_and_wiring_kept():
    text = netlist("X1 a b cap_cmim l=6.6u w=6u", "X2 a b vss rppd l=19u w=0.5u b=0",
                   "Cw1 a b 2.5e-16", "Rfloat0 g 0 1e15")
    merged, _, _ = merge(text)
    for line in text.splitlines()[1:-1]:
        assert line in merged
    assert merge_fingers.capacitance(merged) == pytest.approx(2.5e-16)


@pytest.mark.parametrize("text", [
    "",
    netlist("X1 a g b vss sg13_lv_nmos w=1u l=0.13u").replace(".ends bank\n", ""),
    netlist("X1 a g b vss sg13_lv_nmos w=1u"),                 # no length
    netlist("X1 a g b sg13_lv_nmos w=1u l=0.13u"),             # three terminals
    netlist("X1 a g b vss sg13_lv_nmos w=1x l=0.13u"),         # garbled number
    netlist("X1 a g b vss nfet_mystery w=1u l=0.13u"),         # unknown model
    netlist("M1 a g b vss sg13_lv_nmos w=1u l=0.13u"),         # unknown element
    netlist("Cw1 a b"),                                         # capacitor without value
    netlist("Cw1 a b -1e-15"),
    netlist("X1 a b cap_cmim l=6.6u w=6u junk"),
])
def test_garbled_input_fails(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_script_fails_on_missing_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_script_writes_merged_netlist(tmp_path):
    source = tmp_path / "bank.spice"
    source.write_text(netlist("X1 a g b vss sg13_lv_nmos w=1u l=0.13u",
                              "X2 b g a vss sg13_lv_nmos w=1u l=0.13u", "Cw1 a b 1e-15"))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(source), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "2 MOS merged into 1" in result.stdout
    assert len(devices((tmp_path / "out.spice").read_text())) == 1
