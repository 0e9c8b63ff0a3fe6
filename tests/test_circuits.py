from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"

# Independent (V, I), controlled (E, F, G, H) and behavioural (B) sources, switches (S, W) and
# XSPICE code models (A). The IP's blocks are built from kit devices and subcircuits alone.
IDEAL = frozenset("VIEFGHBSWA")


class NetlistError(ValueError):
    pass


def ideal_elements(text):
    """(subcircuit, line) of every ideal element in text, which must hold subcircuits alone.

    A line outside a subcircuit, an include, a nested or unterminated subcircuit, or a text with no
    subcircuit raises, since its elements could not all be read.
    """
    found = []
    cell = None
    cells = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if cell is not None or len(fields) < 2:
                raise NetlistError(f"unexpected line {line.strip()!r}")
            cell = fields[1].lower()
            cells += 1
        elif word == ".ends":
            if cell is None:
                raise NetlistError(".ends outside a subcircuit")
            cell = None
        elif word in (".include", ".inc", ".lib"):
            raise NetlistError(f"{line.strip()!r}: an included file is not read")
        elif cell is None:
            raise NetlistError(f"{line.strip()!r} outside a subcircuit")
        elif word[0].upper() in IDEAL:
            found.append((cell, line.strip()))
    if cell is not None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if cells == 0:
        raise NetlistError("no subcircuit")
    return found


# KNOWN ANSWERS
BLOCK = """.subckt block a b vdd vss
* vsense: a comment names a source
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.1p ad=0.1p
xr1 a vdd rppd w=0.5u l=2u
.ends block
"""


def test_a_block_of_kit_devices_has_no_ideal_element():
    assert ideal_elements(BLOCK) == []


@pytest.mark.parametrize("element", ["vpump pump cp 0", "Iref vdd a 10u", "e1 a 0 b 0 1",
                                     "F1 a 0 vx 2", "g1 a 0 b 0 1m", "H1 a 0 vx 1k",
                                     "bdelay a 0 v=v(b)", "s1 a b c 0 sw", "W1 a b vx sw",
                                     "a1 [a] [b] inv"])
def test_every_kind_of_ideal_element_is_found(element):
    text = BLOCK.replace(".ends block", f"{element}\n.ends block")
    assert ideal_elements(text) == [("block", element)]


def test_each_ideal_element_is_named_with_its_own_subcircuit():
    text = (BLOCK.replace(".ends block", "vmeter a c 0\n.ends block")
            + ".subckt other x vdd vss\nXM2 x x vss vss sg13_lv_nmos w=1u l=1u\n"
              "Eamp x 0 vdd 0 0.5\n.ends other\n")
    assert ideal_elements(text) == [("block", "vmeter a c 0"), ("other", "Eamp x 0 vdd 0 0.5")]


@pytest.mark.parametrize("case", ["outside", "include", "nested", "no ends", "stray ends", "empty"])
def test_a_netlist_that_cannot_be_read_whole_fails(case):
    text = {"outside": BLOCK + "vdd vdd 0 1.2\n",
            "include": BLOCK.replace("xr1", ".include other.sp\nxr1"),
            "nested": BLOCK.replace("xr1", ".subckt inner a\nxr1"),
            "no ends": BLOCK.replace(".ends block\n", ""),
            "stray ends": BLOCK + ".ends block\n",
            "empty": "* nothing here\n"}[case]
    with pytest.raises(NetlistError):
        ideal_elements(text)


# THE IP'S CIRCUITS
def test_the_circuits_are_spice_subcircuits_alone():
    names = sorted(path.name for path in CIRCUITS.iterdir())
    assert "pll.sp" in names and "pllfront.sp" in names
    assert [name for name in names if not name.endswith(".sp")] == []


@pytest.mark.parametrize("path", sorted(CIRCUITS.glob("*.sp")), ids=lambda path: path.stem)
def test_no_ideal_source_or_switch_stands_in_or_between_the_blocks(path):
    assert ideal_elements(path.read_text()) == []
